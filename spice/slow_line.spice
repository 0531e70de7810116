* slow_line: S1..S8, driven by the fast line's start cell (O0), on the slow DLL's bias.
* S8 drives a dummy cell so it sees the same load as every counted cell.
.subckt slow_line O0 S1 S2 S3 S4 S5 S6 S7 S8 VBN VBP VDD VSS
xs1 O0 P1 S1 VBN VBP VDD VSS delay_cell
xs2 P1 P2 S2 VBN VBP VDD VSS delay_cell
xs3 P2 P3 S3 VBN VBP VDD VSS delay_cell
xs4 P3 P4 S4 VBN VBP VDD VSS delay_cell
xs5 P4 P5 S5 VBN VBP VDD VSS delay_cell
xs6 P5 P6 S6 VBN VBP VDD VSS delay_cell
xs7 P6 P7 S7 VBN VBP VDD VSS delay_cell
xs8 P7 P8 S8 VBN VBP VDD VSS delay_cell
* dummy load cell after S8
xsdum P8 PDUM SDUM VBN VBP VDD VSS delay_cell
.ends slow_line
