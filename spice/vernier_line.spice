* vernier_line: ten Vernier stages with a dummy stage at each end.
* STARTV and STOP arrive single-ended; each enters through the same splitter (a gate_inv giving
* the complement; the true signal goes straight on), so the start dummy's cells see the pair
* they need and both sides carry the same splitter delay. The start dummy has both cells on the
* fast bias, so whatever stands ahead of stage 1 is the same on the START and STOP sides; it
* gives stage 1 a cell-driven edge pair. The end dummy loads stage 10 like every other stage;
* its taps are the line ends SEND (START side) and FEND (STOP side).
.subckt vernier_line STARTV STOP FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 SEND FEND VBNS VBPS VBNF VBPF VDD VSS
* splitters: a 1u/0.5u inverter each (drives the two start-dummy units' INN)
xisp STARTV STARTN VDD VSS gate_inv wn=1u wp=2u
xifp STOP STOPN VDD VSS gate_inv wn=1u wp=2u
* start dummy stage: both cells on the fast bias; its arbiter output is unused
xdum0 STARTV STARTN SP1 SN1 STOP STOPN FP1 FN1 SD0 FD0 QD0 VBNF VBPF VBNF VBPF VDD VSS vernier_stage
xst1 SP1 SN1 SP2 SN2 FP1 FN1 FP2 FN2 ST1 FS1 FT0 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst2 SP2 SN2 SP3 SN3 FP2 FN2 FP3 FN3 ST2 FS2 FT1 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst3 SP3 SN3 SP4 SN4 FP3 FN3 FP4 FN4 ST3 FS3 FT2 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst4 SP4 SN4 SP5 SN5 FP4 FN4 FP5 FN5 ST4 FS4 FT3 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst5 SP5 SN5 SP6 SN6 FP5 FN5 FP6 FN6 ST5 FS5 FT4 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst6 SP6 SN6 SP7 SN7 FP6 FN6 FP7 FN7 ST6 FS6 FT5 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst7 SP7 SN7 SP8 SN8 FP7 FN7 FP8 FN8 ST7 FS7 FT6 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst8 SP8 SN8 SP9 SN9 FP8 FN8 FP9 FN9 ST8 FS8 FT7 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst9 SP9 SN9 SP10 SN10 FP9 FN9 FP10 FN10 ST9 FS9 FT8 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
xst10 SP10 SN10 SP11 SN11 FP10 FN10 FP11 FN11 ST10 FS10 FT9 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
* end dummy stage: its taps are the line ends; its outputs and arbiter are spare
xdum1 SP11 SN11 SPE SNE FP11 FN11 FPE FNE SEND FEND QD1 VBNS VBPS VBNF VBPF VDD VSS vernier_stage
.ends vernier_line
