* start_latch: the edge-set, READY-qualified START latch (konvernier architecture, section 4).
* A one-shot sets an SR latch of two NAND2s: SB = NAND3(EVENT, EVD, READY) is low for the ~0.15 ns
* between EVENT rising and EVD (EVENT through three slow inverters) falling, so a long EVENT sets
* START once, and an EVENT while READY is low is ignored. CLR clears START and holds it clear.
* START drives R1 (three cells in parallel) and the two Vernier gates' qualifying inputs.
.subckt start_latch EVENT READY CLR START VDD VSS
* one-shot delay: three inverters with 0.4 um channels, ~0.15 ns at tt (sets the set pulse, >> set time)
xd1 EVENT E1 VDD VSS gate_inv wn=0.3u wp=0.6u l=0.4u
xd2 E1 E2 VDD VSS gate_inv wn=0.3u wp=0.6u l=0.4u
xd3 E2 EVD VDD VSS gate_inv wn=0.3u wp=0.6u l=0.4u
* set pulse: EVENT on the input next to the output (it arrives last)
xs EVENT EVD READY SB VDD VSS gate_nand3 wn=3u wp=1.5u
* SR latch; the set side drives START (R1's 12 um of gate and two NAND3 inputs): wide pull-up
xq SB QB START VDD VSS gate_nand2 wn=3u wp=6u
xqb START CLRB QB VDD VSS gate_nand2 wn=0.5u wp=0.5u
xc CLR CLRB VDD VSS gate_inv wn=0.5u wp=1u
.ends start_latch
