* tap_sampler: eight tracking latches on the taps T0..T7, closed by R1's tap (konvernier architecture,
* section 4; finding O1). CKI is R1's tap: R1 and its tap buffer are the same cell and buffer that
* carry every sampled tap, so the latches see the taps against the START path's own reference.
* Each latch tracks its tap while CKB is high, from START's rise (X = NOT tap, one clocked inverter
* behind it), and closes when CKB falls, three gates after CKI. The latch's feedback engages as CKB falls, so a tap is
* seen when its edge has passed the input inverter and the output inverter (Q) by then: delta_s =
* d(three clock gates) - d(input and output inverters), gate delays that scale together over the
* corners (one clock inverter gave delta_s = -40 ps at tt). The feedback then regenerates a latch
* caught mid-rail.
* Outputs: CT[k] = tap k high at the close (the latch's Q), CN[k] = its complement (the storage node);
* both follow the taps from START's rise to the close and hold until the next START.
* TD is a dummy latch input that gives R6's tap the sampler load every tap carries; like the others
* it is closed whenever R6's tap moves (R6 rises ~5 cells after the close).
.subckt tap_sampler T0 T1 T2 T3 T4 T5 T6 T7 TD CKI START CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 VDD VSS
* clock: CKB falls three gates after R1's tap (the closing edge); CK enables the latches' feedback.
* The first inverter loads R1's tap as a sampled tap is loaded (latch, mux and buffer inputs, ~6 um).
* The second stage is a NAND with START: the latches open only from START until R1's tap closes
* them (CKB = START and not R1), so between events they hold and neither they nor the decoder
* and select latches behind them follow the taps at 1 GHz (before, the sampler and the phase
* selector drew 0.24 + 0.28 mW at tt in a power split by block).
* CK1 on A; the closing edge is CK1 falling through one PMOS of the NAND, as through the inverter
* it replaced (wp 2u as before); START on B, a 1u/2u load beside R1's input pair.
xc0a CKI CK1 VDD VSS gate_inv wn=2u wp=4u
xc0b CK1 START CK2 VDD VSS gate_nand2 wn=1u wp=2u
xc1 CK2 CKB VDD VSS gate_inv wn=5u wp=4u
xc2 CKB CK VDD VSS gate_inv wn=3u wp=6u
xl0 T0 CKB CK CT0 CN0 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl1 T1 CKB CK CT1 CN1 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl2 T2 CKB CK CT2 CN2 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl3 T3 CKB CK CT3 CN3 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl4 T4 CKB CK CT4 CN4 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl5 T5 CKB CK CT5 CN5 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl6 T6 CKB CK CT6 CN6 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xl7 T7 CKB CK CT7 CN7 VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
xld TD CKB CK CTD CND VDD VSS gate_latch wn=2u wp=3u wfn=1u wfp=1.5u won=1u wop=1.5u
.ends tap_sampler
