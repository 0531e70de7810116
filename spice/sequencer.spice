* sequencer: end of conversion (konvernier architecture, section 4; findings R4, R6).
*   TO      = SEND delayed by three delay cells (~0.375 ns, the timeout: a legal STOP reaches the
*             fast line's end at least 2 LSB before the START side reaches its end)
*   DONE    = SEND AND (FEND OR TO)
*   CAPTURE = DONE AND (DONE delayed three cells): rises ~0.375 ns after DONE, falls with it
*   CLR     = (CAPTURE AND (CAPTURE delayed two cells)) OR NOT RSTN: rises ~0.25 ns after CAPTURE
*             (the code-assembly register's hold) and falls when the START side has drained (SEND low)
*   READY   = NOT (SEND OR FEND OR CLR)
* The delays are delay cells (each chain entered through a gate_inv splitter) on the fast line's bias: locked, so the same at every corner, while
* the AND with the undelayed signal makes every reset fast. Nothing is stored: a short RSTN pulse or a
* lost STOP leaves no state behind (finding R4).
.subckt sequencer SEND FEND RSTN VBN VBP CAPTURE CLR READY VDD VSS
* timeout
xts SEND SENDN VDD VSS gate_inv wn=0.5u wp=1u
xt1 SEND SENDN T1P T1N TT1 VBN VBP VDD VSS delay_cell
xt2 T1P T1N T2P T2N TT2 VBN VBP VDD VSS delay_cell
xt3 T2P T2N T3P T3N TO VBN VBP VDD VSS delay_cell
xo1 FEND TO NO VDD VSS gate_nor2 wn=0.5u wp=2u
xo2 NO OR VDD VSS gate_inv wn=0.5u wp=1u
xd1 SEND OR DONEB VDD VSS gate_nand2 wn=1u wp=1u
xd2 DONEB DONE VDD VSS gate_inv wn=0.5u wp=1u
* CAPTURE
xcs DONE DONEN VDD VSS gate_inv wn=0.5u wp=1u
xc1 DONE DONEN C1P C1N TC1 VBN VBP VDD VSS delay_cell
xc2 C1P C1N C2P C2N TC2 VBN VBP VDD VSS delay_cell
xc3 C2P C2N C3P C3N DD VBN VBP VDD VSS delay_cell
xc4 DONE DD CB VDD VSS gate_nand2 wn=1u wp=1u
xc5 CB CAPTURE VDD VSS gate_inv wn=1u wp=2u
* CLR
xrs CAPTURE CAPN VDD VSS gate_inv wn=0.5u wp=1u
xr1 CAPTURE CAPN R1P R1N TR1 VBN VBP VDD VSS delay_cell
xr2 R1P R1N R2P R2N CD VBN VBP VDD VSS delay_cell
xr3 CAPTURE CD CLRP VDD VSS gate_nand2 wn=1u wp=1u
xr4 CLRP RSTN CLR VDD VSS gate_nand2 wn=1u wp=2u
* READY
xy1 SEND FEND NY VDD VSS gate_nor2 wn=0.5u wp=2u
xy2 CLR CLRB VDD VSS gate_inv wn=0.5u wp=1u
xy3 NY CLRB RB VDD VSS gate_nand2 wn=1u wp=1u
xy4 RB READY VDD VSS gate_inv wn=1u wp=2u
.ends sequencer
