* konvernier: the whole TDC macro (konvernier architecture, section 1).
* Fast DLL: start cell + F1..F9 locked so that T8 edge k meets T0 edge k+1 (8 Tf = Tref).
* T0S is the start cell's second tap: the sampler's and TZ's tap 0 (see fast_line).
* Slow DLL: S1..S8 locked to T9 (8 Ts = 9 Tf). Event path: START latch, R1..R6, tap sampler,
* phase selector, sequencer. Vernier line: 10 stages, START on the slow cells, STOP on the fast.
* TZ and TH are T0 and T4 through output buffers: the code's time origin and its half-period copy.
* The code-assembly logic (CODE, BORROW, ERR, VALID on VDDD) is not part of this netlist yet.
.subckt konvernier VDDA VSSA REF IBIAS RSTN EVENT VCF VCS TZ TH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CAPTURE
xbm IBIAS IBF IBS ICPF ICPS IBUFF IBUFS VDDA VSSA bias_mirror
* fast DLL: PFD A = T0 (first reference edge masked), B = T8
xdf REF RSTN T0 T8 VDDA VSSA IBF ICPF IBUFF VCF VBNF VBPF VBNFV VBPFV EN LG VDDA VSSA dll
* slow DLL: PFD A = T9, B = S8 (first edge masked on both)
xds REF RSTN T9 S8 VDDA VDDA IBS ICPS IBUFS VCS VBNS VBPS VBNSV VBPSV ENS LGS VDDA VSSA dll
xfl LG O0P O0N T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 VBNF VBPF VDDA VSSA fast_line
xsl O0P O0N S1 S2 S3 S4 S5 S6 S7 S8 VBNS VBPS VDDA VSSA slow_line
* the event path's replica cells and the Vernier sit on the 100 kOhm copies of the DLLs' biases
xev EVENT RSTN T0S T1 T2 T3 T4 T5 T6 T7 VBNFV VBPFV SEND FEND STARTV STOP
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAPTURE READY VDDA VSSA event_path
xvl STARTV STOP FT0 FT1 FT2 FT3 FT4 FT5 FT6 FT7 FT8 FT9 SEND FEND VBNSV VBPSV VBNFV VBPFV VDDA VSSA vernier_line
xtz T0S TZ VDDA VSSA out_buffer
xth T4 TH VDDA VSSA out_buffer
* every other tap carries a dummy output buffer, as T0S and T4 carry TZ's and TH's: the sampled taps
* T0S..T7 see the same load (sampler, mux, buffer), and so do the fast PFD's T0 and T8 (PFD, buffer)
xt0d T0 T0DUM VDDA VSSA out_buffer
xt1d T1 T1DUM VDDA VSSA out_buffer
xt2d T2 T2DUM VDDA VSSA out_buffer
xt3d T3 T3DUM VDDA VSSA out_buffer
xt5d T5 T5DUM VDDA VSSA out_buffer
xt6d T6 T6DUM VDDA VSSA out_buffer
xt7d T7 T7DUM VDDA VSSA out_buffer
xt8d T8 T8DUM VDDA VSSA out_buffer
.ends konvernier
