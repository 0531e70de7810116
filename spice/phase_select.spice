* phase_select: decoder, select latch, 8:1 tap mux, STOP gate and the START-side dummies
* (konvernier architecture, section 4; findings B4, L3, R4).
* Decoder: the sampler closes one cell after START (on R1), so its last risen tap is c+1 and the
* selected tap j = c + 7 = (c+1) + 6: SEL[j] = CT[j-6] AND CN[j-5] (CN = NOT CT). The sampler's
* latches track the taps until they close, so the decoder and SEL follow the taps between events and
* settle two gates after the close (ARM comes 4 Tf after the close). Select latch: transparent while ARM is low,
* holding from ARM (R5's tap) on: SEL drives the mux and is the raw word's SEL, so the tap used is the
* tap reported (L3). SEL is the latch's storage node (QB); its Q is unused.
* Mux: NAND2 (tap on the input next to the output) -> pin-symmetric NAND2 -> pin-symmetric NOR2 ->
* pin-symmetric NAND2, so every tap passes the same pins. The dummy path takes R6's tap through the
* same four gates, the other inputs tied to the idle level of an unselected branch.
* Vernier gates: an SR latch of NAND2s set by NAND3(mux, ARMD, START) and cleared by CLR. The set is
* qualified by START (finding R4): once CLR has cleared START, a tap still running through the mux
* cannot set STOP again, however short CLR was. STOP and STARTV are the two latches' buffered outputs,
* each driving the Vernier's start dummy (two delay-cell input pairs and a splitter).
.subckt phase_select CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7
+ T0 T1 T2 T3 T4 T5 T6 T7 ARM R5 START CLR SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 STOP STARTV VDD VSS
* ARM buffer: ARMB opens the select latches, ARMD closes them and arms the two Vernier gates
xa1 ARM ARMB VDD VSS gate_inv wn=2u wp=4u
xa2 ARMB ARMD VDD VSS gate_inv wn=4u wp=8u
xcl CLR CLRB VDD VSS gate_inv wn=0.5u wp=1u
xd0 CT2 CN3 DB0 VDD VSS gate_nand2 wn=1.5u wp=1u
xd1 CT3 CN4 DB1 VDD VSS gate_nand2 wn=1.5u wp=1u
xd2 CT4 CN5 DB2 VDD VSS gate_nand2 wn=1.5u wp=1u
xd3 CT5 CN6 DB3 VDD VSS gate_nand2 wn=1.5u wp=1u
xd4 CT6 CN7 DB4 VDD VSS gate_nand2 wn=1.5u wp=1u
xd5 CT7 CN0 DB5 VDD VSS gate_nand2 wn=1.5u wp=1u
xd6 CT0 CN1 DB6 VDD VSS gate_nand2 wn=1.5u wp=1u
xd7 CT1 CN2 DB7 VDD VSS gate_nand2 wn=1.5u wp=1u
xs0 DB0 ARMB ARMD SELQ0 SEL0 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs1 DB1 ARMB ARMD SELQ1 SEL1 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs2 DB2 ARMB ARMD SELQ2 SEL2 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs3 DB3 ARMB ARMD SELQ3 SEL3 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs4 DB4 ARMB ARMD SELQ4 SEL4 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs5 DB5 ARMB ARMD SELQ5 SEL5 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs6 DB6 ARMB ARMD SELQ6 SEL6 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xs7 DB7 ARMB ARMD SELQ7 SEL7 VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
* mux, level 1: tap on the input next to the output
xm1_0 T0 SEL0 N0 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_1 T1 SEL1 N1 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_2 T2 SEL2 N2 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_3 T3 SEL3 N3 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_4 T4 SEL4 N4 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_5 T5 SEL5 N5 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_6 T6 SEL6 N6 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm1_7 T7 SEL7 N7 VDD VSS gate_nand2 wn=1.5u wp=1.5u
xm2_0 N0 N1 P0 VDD VSS gate_nand2s wn=1u wp=1.5u
xm2_1 N2 N3 P1 VDD VSS gate_nand2s wn=1u wp=1.5u
xm2_2 N4 N5 P2 VDD VSS gate_nand2s wn=1u wp=1.5u
xm2_3 N6 N7 P3 VDD VSS gate_nand2s wn=1u wp=1.5u
xm3_0 P0 P1 M0 VDD VSS gate_nor2s wn=0.6u wp=2u
xm3_1 P2 P3 M1 VDD VSS gate_nor2s wn=0.6u wp=2u
xm4 M0 M1 MUX VDD VSS gate_nand2s wn=1u wp=1.5u
* dummy mux for R6's tap: the same four gates; each other input is driven as in the real tree, by
* the same gate holding an unselected branch's idle level (1, 0, 1), and the first gate's select by a
* select latch holding 1 (D low): a held SEL node that the tap's edge couples into, as the real one
* is (tied to the rails, the dummy path was 3.7 ps slower than the tap paths at tt)
xdsl VSS ARMB ARMD SELDQ SELD VDD VSS gate_latch wn=1.5u wp=3u wfn=0.6u wfp=0.8u won=0.3u wop=0.4u
xdt2 VSS VSS NDT VDD VSS gate_nand2 wn=1.5u wp=1.5u
xdt3 VDD VDD PDT VDD VSS gate_nand2s wn=1u wp=1.5u
xdt4 VSS VSS MDT VDD VSS gate_nor2s wn=0.6u wp=2u
xdm1 R5 SELD ND VDD VSS gate_nand2 wn=1.5u wp=1.5u
xdm2 ND NDT PD VDD VSS gate_nand2s wn=1u wp=1.5u
xdm3 PD PDT MD VDD VSS gate_nor2s wn=0.6u wp=2u
xdm4 MD MDT MUXD VDD VSS gate_nand2s wn=1u wp=1.5u
* STOP gate
xg1 MUX ARMD START SB VDD VSS gate_nand3 wn=1.5u wp=1u
xg2 SB GQB GQ VDD VSS gate_nand2 wn=1u wp=1u
xg3 GQ CLRB GQB VDD VSS gate_nand2 wn=0.5u wp=0.5u
xg4 GQ GQN VDD VSS gate_inv wn=0.6u wp=1.2u
xg5 GQN STOP VDD VSS gate_inv wn=2u wp=4u
* START-side dummy gate, the same
xh1 MUXD ARMD START HB VDD VSS gate_nand3 wn=1.5u wp=1u
xh2 HB HQB HQ VDD VSS gate_nand2 wn=1u wp=1u
xh3 HQ CLRB HQB VDD VSS gate_nand2 wn=0.5u wp=0.5u
xh4 HQ HQN VDD VSS gate_inv wn=0.6u wp=1.2u
xh5 HQN STARTV VDD VSS gate_inv wn=2u wp=4u
.ends phase_select
