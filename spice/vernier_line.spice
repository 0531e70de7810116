* vernier_line: ten Vernier stages with a dummy stage at each end.
* The start dummy has both cells on the fast bias, so whatever stands ahead of stage 1 is the
* same on the START and STOP sides; it gives stage 1 a cell-driven edge. The end dummy loads
* stage 10 like every other stage; its taps are the line ends SEND (START side) and FEND (STOP side).
.subckt vernier_line STARTV STOP FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 SEND FEND VBNS VBPS VBNF VBPF VDD VSS
* start dummy stage: both cells on the fast bias; its arbiter output is unused
xdum0 STARTV SI1 STOP FI1 SD0 FD0 QD0 VBNF VBPF VBNF VBPF VDD VSS vernier_stage
xst1 SI1 SI2 FI1 FI2 ST1 FS1 FT0 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst2 SI2 SI3 FI2 FI3 ST2 FS2 FT1 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst3 SI3 SI4 FI3 FI4 ST3 FS3 FT2 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst4 SI4 SI5 FI4 FI5 ST4 FS4 FT3 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst5 SI5 SI6 FI5 FI6 ST5 FS5 FT4 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst6 SI6 SI7 FI6 FI7 ST6 FS6 FT5 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst7 SI7 SI8 FI7 FI8 ST7 FS7 FT6 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst8 SI8 SI9 FI8 FI9 ST8 FS8 FT7 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst9 SI9 SI10 FI9 FI10 ST9 FS9 FT8 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst10 SI10 SI11 FI10 FI11 ST10 FS10 FT9 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
* end dummy stage: its taps are the line ends; its outputs and arbiter are spare
xdum1 SI11 SIE FI11 FIE SEND FEND QD1 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
.ends vernier_line
