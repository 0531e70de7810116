* vernier_stage: one slow cell (START side), one fast cell (STOP side) and their arbiter.
* The arbiter compares the two cells' tap outputs: Q=1 when START still leads after this stage.
* Bias ports are separate so the line's start dummy can put both cells on the fast bias.
.subckt vernier_stage SI SO FI FO ST FT Q VBNS VBPS VBNF VBPF VDD VSS
xslow SI SO ST VBNS VBPS VDD VSS delay_cell
xfast FI FO FT VBNF VBPF VDD VSS delay_cell
xarb ST FT Q QB VDD VSS arbiter
.ends vernier_stage
