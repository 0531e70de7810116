* event_path: the START latch, the replica fast cells R1..R5 (R1 driven by the latch, no cell
* ahead of it), the tap sampler, the phase selector with its START-side dummies, and the sequencer.
* ARM = R4's tap; R5's tap enters the dummy mux and dummy gate and leaves as STARTV, the Vernier's
* START. R5 drives a dummy cell.
* The sampler is clocked by R1's tap (t0 + Tf + tap buffer), not by the latch itself: the taps it
* samples are tap-buffer outputs, and the START path to the Vernier runs through R1..R5 and R5's tap
* buffer, so R1 and its tap buffer are exactly the delay that refers the sampler's decision to the
* Vernier. The sampler's own clock buffer then adds delta_s (~15.6 ps). Sampled one cell later, the
* last risen tap is c+1 and the selected tap j = c+6 = (c+1)+5; its next edge comes >= Tf + delta_s
* after ARM. (A sampler clocked by the latch saw the taps 81 ps late against the Vernier: the tap
* buffer and R1's latch-driven edge; docs/failures.md.)
.subckt event_path EVENT RSTN T0 T1 T2 T3 T4 T5 T6 T7 VBN VBP SEND FEND STARTV STOP
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAPTURE READY VDD VSS
xsl EVENT READY CLR START VDD VSS start_latch
xr1 START Q1 RT1 VBN VBP VDD VSS delay_cell
xr2 Q1 Q2 RT2 VBN VBP VDD VSS delay_cell
xr3 Q2 Q3 RT3 VBN VBP VDD VSS delay_cell
xr4 Q3 Q4 ARM VBN VBP VDD VSS delay_cell
xr5 Q4 Q5 RT5 VBN VBP VDD VSS delay_cell
* dummy load cell after R5
xrdum Q5 QDUM RTDUM VBN VBP VDD VSS delay_cell
xts T0 T1 T2 T3 T4 T5 T6 T7 RT1 CLR CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 VDD VSS tap_sampler
* the selector's decoder takes the thermometer one place on (its input k is tap k+1): the sampler,
* clocked one cell late, finds c+1, and the decoder's j = (input c) + 6 is then the plan's c + 6
xps CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT0 T0 T1 T2 T3 T4 T5 T6 T7 ARM RT5 CLR
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 STOP STARTV VDD VSS phase_select
xsq SEND FEND RSTN CAPTURE CLR READY VDD VSS sequencer
.ends event_path
