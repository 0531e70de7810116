* konvernier: the whole TDC macro (konvernier architecture, section 1): konvernier_core (DLLs,
* lines, event path, bias, output buffers) and the Vernier line between STARTV/STOP and the arbiters'
* thermometer FT[9:0]; the line's ends SEND and FEND go back to the sequencer.
.subckt konvernier VDDA VSSA REF IBIAS RSTN EVENT VCF VCS TZ TH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CAPTURE
xcore VDDA VSSA REF IBIAS RSTN EVENT VCF VCS TZ TH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CAPTURE
+ STARTV STOP SEND FEND VBNSV VBPSV VBNFV VBPFV konvernier_core
xvl STARTV STOP FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 SEND FEND VBNSV VBPSV VBNFV VBPFV VDDA VSSA vernier_line
.ends konvernier
