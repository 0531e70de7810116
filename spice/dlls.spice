* dlls: the bias mirror, both delay-locked loops and their lines (konvernier architecture, section 4).
* Fast DLL: start cell + F1..F9 locked so that T8 edge k meets T0 edge k+1 (8 Tf = Tref); PFD A = T0
* (first reference edge masked), B = T8. Slow DLL: S1..S8 locked to T9 (8 Ts = 9 Tf); PFD A = T9,
* B = S8 (first edge masked on both). T0S is the start cell's second tap, the sampler's and TZ's
* tap 0 (see fast_line). VBNFV..VBPSV are the biases' 10 kOhm copies for the event path and the
* Vernier line.
.subckt dlls VDDA VSSA REF IBIAS RSTN VCF VCS T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 S8
+ VBNFV VBPFV VBNSV VBPSV
xbm IBIAS IBF IBS ICPF ICPS IBUFF IBUFS VDDA VSSA bias_mirror
xdf REF RSTN T0 T8 VDDA VSSA IBF ICPF IBUFF VCF VBNF VBPF VBNFV VBPFV EN LG VDDA VSSA dll
xds REF RSTN T9 S8 VDDA VDDA IBS ICPS IBUFS VCS VBNS VBPS VBNSV VBPSV ENS LGS VDDA VSSA dll
xfl LG O0P O0N T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 VBNF VBPF VDDA VSSA fast_line
xsl O0P O0N S1 S2 S3 S4 S5 S6 S7 S8 VBNS VBPS VDDA VSSA slow_line
.ends dlls
