* konvernier_core: the whole TDC macro but its Vernier line (konvernier architecture, section 1):
* the DLLs and their lines (dlls), the event path (START latch, R1..R6, tap sampler, phase selector,
* sequencer) and the output buffers. The Vernier line (konvernier) takes STARTV and STOP and the biases'
* 10 kOhm copies, and returns the line ends SEND and FEND to the sequencer.
* TZ and TH are T0S and T4 through output buffers: the code's time origin and its half-period copy.
* The code-assembly logic (CODE, BORROW, ERR, VALID on VDDD) is not part of this netlist yet.
.subckt konvernier_core VDDA VSSA REF IBIAS RSTN EVENT VCF VCS TZ TH
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CAPTURE
+ STARTV STOP SEND FEND VBNSV VBPSV VBNFV VBPFV
xdl VDDA VSSA REF IBIAS RSTN VCF VCS T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 S8 VBNFV VBPFV VBNSV VBPSV dlls
* the event path's replica cells and the Vernier sit on the 10 kOhm copies of the DLLs' biases
xev EVENT RSTN T0S T1 T2 T3 T4 T5 T6 T7 VBNFV VBPFV SEND FEND STARTV STOP
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CAPTURE READY VDDA VSSA event_path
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
.ends konvernier_core
