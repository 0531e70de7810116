* event_path: the START latch, the replica fast cells R1..R6, the tap sampler, the phase selector
* with its START-side dummies, and the sequencer (konvernier architecture, sections 1 and 4).
* START enters R1 through a splitter (a gate_inv gives the complement the differential cell needs);
* R1 has no cell ahead of it. Its tap closes the sampler (the sampler's clock inverter loads it as
* a sampled tap is loaded). ARM = R5's tap; R6's tap enters the dummy mux and dummy gate and leaves
* as STARTV, the Vernier's START. R6 drives a dummy cell and its tap carries the loads every
* sampled tap carries: a sampler latch input (tap_sampler's TD), a mux input (the dummy mux) and
* an output buffer.
* The sampler is closed by R1's tap, and the taps it samples are cell outputs through equal tap
* buffers: its decision, referred to the cell edges the Vernier compares, is delta_s = its clock
* inverters' delay less its latches' input and output inverters' (finding O1). Sampled one cell
* after START, the last risen tap is c+1, and the selected tap is j = c + 7 = (c+1) + 6: ARM
* comes 4 Tf after the sampler closes, START enters the Vernier after R6 (6 Tf), and the residue
* P(c+7) - 6 Tf - t0 = P(c+1) - t0 is the plan's. (The plan's c + 6 with ARM after R4 left the
* sampler, decoder and select latch 260 ps at ss_cold against the 100 ps margin: docs/failures.md.)
.subckt event_path EVENT RSTN T0 T1 T2 T3 T4 T5 T6 T7 VBN VBP SEND FEND STARTV STOP
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAPTURE READY VDD VSS
xsl EVENT READY CLR START VDD VSS start_latch
* splitter for R1's input pair, sized as the lines' splitter
xsp START STARTN VDD VSS gate_inv wn=1u wp=2u
xr1 START STARTN Q1P Q1N RT1 VBN VBP VDD VSS delay_cell
xr2 Q1P Q1N Q2P Q2N RT2 VBN VBP VDD VSS delay_cell
xr3 Q2P Q2N Q3P Q3N RT3 VBN VBP VDD VSS delay_cell
xr4 Q3P Q3N Q4P Q4N RT4 VBN VBP VDD VSS delay_cell
xr5 Q4P Q4N Q5P Q5N ARM VBN VBP VDD VSS delay_cell
xr6 Q5P Q5N Q6P Q6N RT6 VBN VBP VDD VSS delay_cell
* dummy load cell after R6
xrdum Q6P Q6N QDP QDN RTDUM VBN VBP VDD VSS delay_cell
xrt6 RT6 RT6OB VDD VSS out_buffer
xts T0 T1 T2 T3 T4 T5 T6 T7 RT6 RT1 START CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7
+ CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 VDD VSS tap_sampler
xps CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CN0 CN1 CN2 CN3 CN4 CN5 CN6 CN7 T0 T1 T2 T3 T4 T5 T6 T7
+ ARM RT6 START CLR SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 STOP STARTV VDD VSS phase_select
xsq SEND FEND RSTN VBN VBP CAPTURE CLR READY VDD VSS sequencer
* estimated wire loads on each net pair between the replica cells (spice/dll_wire_loads.spice)
xwQ1 Q1P Q1N Q2P Q2N VSS dll_wire_load
xwQ2 Q2P Q2N Q3P Q3N VSS dll_wire_load
xwQ3 Q3P Q3N Q4P Q4N VSS dll_wire_load
xwQ4 Q4P Q4N Q5P Q5N VSS dll_wire_load
xwQ5 Q5P Q5N Q6P Q6N VSS dll_wire_load
xwQ6 Q6P Q6N QDP QDN VSS dll_wire_load
.ends event_path
