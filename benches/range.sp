range: each line open loop, VCTRL swept rail to rail; delay ratios at the rails, lock point, least gain
* The fast line (start cell, F1..F9) and the slow line (S1..S8) run from an ideal 1 GHz REF at the
* line gate, each on its own delay_bias fed by the bias mirror, with the control voltage held by a
* source. Delays are taken at tap-buffer outputs, T0 to T8 (fast) and T0 to S8 (slow).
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
xbf vcf ibf 0 vbnf vbpf vdd 0 delay_bias
xbs vcs ibs vdd vbns vbps vdd 0 delay_bias
vref lg 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
xfl lg o0 t0 t0s t1 t2 t3 t4 t5 t6 t7 t8 t9 vbnf vbpf vdd 0 fast_line
xsl o0 s1 s2 s3 s4 s5 s6 s7 s8 vbns vbps vdd 0 slow_line
.options method=gear
.save v(t0) v(t8) v(s8) v(vdd)
.tran 20p 6.5n
.control
* VCTRL = frac * VDD for 13 fractions, 0 to 1; the fifth rising edge is measured (the biases have
* settled by then) at half the supply. Each point is echoed as 'sweep frac fast_ps slow_ps';
* benches/range_post.py takes the figures.
foreach f 0.000000 0.083333 0.166667 0.250000 0.333333 0.416667 0.500000 0.583333 0.666667 0.750000 0.833333 0.916667 1.000000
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
