range: each line open loop, VCTRL swept rail to rail; delay ratios at the rails, lock point, least gain
* The fast line (splitter, start cell, F1..F9) and the slow line (S1..S8) run from an ideal 1 GHz
* line-gate signal (40 ps edges), each on its own delay_bias fed by the bias mirror, with VCTRL
* held by a source. Delays are taken at tap-buffer outputs, T0 to T8 (fast) and T0 to S8 (slow).
* Tap loads (finding R7): T0..T7 and T0S carry an output buffer and a 0.5u/1u gate (the sampler's
* and the mux's inputs, an estimate: a gate_inv of their input size); T8, T9, S8 the PFD input (a
* 0.5u/1u gate) and T8 an output buffer; each tap 4 fF of wire (estimate: 40 um of M2 at
* 0.1 fF/um to the sampler and mux rows).
.include $ROOT/spice/dll_wire_loads.spice
.include $ROOT/spice/fast_line.spice
.include $ROOT/spice/slow_line.spice
vdd vdd 0 {vdd}
ibias vdd ibias 20u
xbm ibias ibf ibs icpf icps ibuff ibufs vdd 0 bias_mirror
vcpf icpf vdd 0
vcps icps vdd 0
vbuff ibuff vdd 0
vbufs ibufs vdd 0
.param frac=0
vcf vcf 0 {frac*vdd}
vcs vcs 0 {frac*vdd}
xbf vcf ibf vbnf vbpf vbnfv vbpfv vdd 0 delay_bias
xbs vcs ibs vbns vbps vbnsv vbpsv vdd 0 delay_bias
vref lg 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
xfl lg o0p o0n t0 t0s t1 t2 t3 t4 t5 t6 t7 t8 t9 vbnf vbpf vdd 0 fast_line
xsl o0p o0n s1 s2 s3 s4 s5 s6 s7 s8 vbns vbps vdd 0 slow_line
xg0 t0s g0 vdd 0 gate_inv wn=0.5u wp=1u
xg1 t1 g1 vdd 0 gate_inv wn=0.5u wp=1u
xg2 t2 g2 vdd 0 gate_inv wn=0.5u wp=1u
xg3 t3 g3 vdd 0 gate_inv wn=0.5u wp=1u
xg4 t4 g4 vdd 0 gate_inv wn=0.5u wp=1u
xg5 t5 g5 vdd 0 gate_inv wn=0.5u wp=1u
xg6 t6 g6 vdd 0 gate_inv wn=0.5u wp=1u
xg7 t7 g7 vdd 0 gate_inv wn=0.5u wp=1u
xg8 t8 g8 vdd 0 gate_inv wn=0.5u wp=1u
xg9 t9 g9 vdd 0 gate_inv wn=0.5u wp=1u
xgs s8 gs vdd 0 gate_inv wn=0.5u wp=1u
xgt0 t0 gt0 vdd 0 gate_inv wn=0.5u wp=1u
xb0 t0s b0 vdd 0 out_buffer
xb1 t1 b1 vdd 0 out_buffer
xb2 t2 b2 vdd 0 out_buffer
xb3 t3 b3 vdd 0 out_buffer
xb4 t4 b4 vdd 0 out_buffer
xb5 t5 b5 vdd 0 out_buffer
xb6 t6 b6 vdd 0 out_buffer
xb7 t7 b7 vdd 0 out_buffer
xb8 t8 b8 vdd 0 out_buffer
xbt0 t0 bt0 vdd 0 out_buffer
cw0 t0 0 4f
cw0s t0s 0 4f
cw1 t1 0 4f
cw2 t2 0 4f
cw3 t3 0 4f
cw4 t4 0 4f
cw5 t5 0 4f
cw6 t6 0 4f
cw7 t7 0 4f
cw8 t8 0 4f
cw9 t9 0 4f
cws8 s8 0 4f
.save v(t0) v(t8) v(s8) v(vdd)
.tran 20p 6.5n
.control
* VCTRL = frac * VDD for 9 fractions, 0 to 1; the fifth rising edge is measured (the biases have
* settled by then) at half the supply. Each point is echoed as 'sweep frac fast_ps slow_ps';
* benches/range_post.py takes the figures.
foreach f 0.000 0.125 0.250 0.375 0.500 0.625 0.750 0.875 1.000
  alterparam frac=$f
  reset
  run
  let vh = v(vdd)[0]/2
  meas tran ta when v(t0)=$&vh rise=5
  meas tran tb when v(t8)=$&vh rise=5
  meas tran tc when v(s8)=$&vh rise=5
  let dfk = (tb - ta)*1e12
  let dsk = (tc - ta)*1e12
  echo "sweep $f $&dfk $&dsk"
end
.endc
.end
