* vernier_stage: one slow cell (START side), one fast cell (STOP side) and their arbiter.
* Each Vernier cell is two delay_cell units in parallel (their INP, INN, OUTP, OUTN and TAP
* joined): every unit drives the next cell's two units through the joined inputs, so each unit
* sees the load of a line cell (one cell input pair and its own tap buffer), and the Vernier cell's
* delay equals the line cell's by construction; two independent draws divide the cell's delay
* scatter and the tap buffers' offset at the arbiter by sqrt(2). Two units, not four: the analog
* power row (tt) had no room for four units' supply current.
* The arbiter compares the two cells' joined taps: Q = 1 when START still leads after this stage.
* Bias ports are separate so that the line's start dummy can put both cells on the fast bias.
.subckt vernier_stage SP SN SOP SON FP FN FOP FON ST FT Q VBNS VBPS VBNF VBPF VDD VSS
xs1 SP SN SOP SON ST VBNS VBPS VDD VSS delay_cell
xs2 SP SN SOP SON ST VBNS VBPS VDD VSS delay_cell
xf1 FP FN FOP FON FT VBNF VBPF VDD VSS delay_cell
xf2 FP FN FOP FON FT VBNF VBPF VDD VSS delay_cell
xarb ST FT Q QB VDD VSS arbiter
.ends vernier_stage
