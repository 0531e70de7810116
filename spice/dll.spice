* dll: one delay-locked loop's control: start-up control, PFD, current-steering charge pump with
* its unity-gain dump buffer, loop capacitor and delay_bias. The delay line it controls is outside
* (fast_line or slow_line); A is the PFD's reference input, B the line's end.
* MASKA, MASKB: first-edge masks, tied per instance (fast DLL: 1, 0; slow DLL: 1, 1).
* IBDB: the delay bias's reference (bias_mirror's IBF or IBS: the slow DLL's is 0.92 of the fast's).
* VBN, VBP bias the line's cells; VBNV, VBPV are their 10 kOhm copies for the Vernier and the
* event path (equal at DC, outside the loop's dynamics).
.subckt dll REF RSTN A B MASKA MASKB IBDB ICP IBUF VCTRL VBN VBP VBNV VBPV EN LG VDD VSS
xsu RSTN REF A B MASKA MASKB EN LG AM BM PRST VDD VSS startup
xpfd AM BM PRST UP UPB DN DNB VDD VSS pfd
xcp UP UPB DN DNB VCTRL VDUMP ICP VDD VSS charge_pump
* the buffer holds the pump's dump node at VCTRL (unity gain: OUT tied to INN)
xbuf VCTRL VDUMP VDUMP IBUF VDD VSS cp_buffer
* loop capacitor: 13 x 13 um cap_cmim, about 0.25 pF; I_cp/C_loop = 50 uA / 0.25 pF = 200 V/us
xcl VCTRL VSS cap_cmim w=13u l=13u m=1
xdb VCTRL IBDB VBN VBP VBNV VBPV VDD VSS delay_bias
.ends dll
