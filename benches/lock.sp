lock: the whole circuit idle, VCF and VCS starting at rail {rail}, 170 reference cycles
* The operating point is solved with RSTN low (every latch of the start-up control and the event
* path cleared) and VCF, VCS held at the rail by .ic. RSTN is low for the first 2 ns; the start-up control then opens the line gate on a REF falling
* edge. EVENT stays low. The tap-buffer outputs T0, T8, T9 and S8 go to lock.raw, and
* benches/lock_post.py prints the four locked figures as the plan defines them.
.include $ROOT/spice/konvernier.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/fast_line.spice
.include $ROOT/spice/slow_line.spice
.include $ROOT/spice/event_path.spice
.include $ROOT/spice/vernier_stage.spice
.include $ROOT/spice/vernier_line.spice
.param vstart={rail*vdd}
vdda vdda 0 {vdd}
vref ref 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
vrstn rstn 0 pwl(0 0 2n 0 2.05n {vdd})
vevent event 0 0
ibias vdda ibias 20u
xdut vdda 0 ref ibias rstn event vcf vcs tz th
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 capture konvernier
.ic v(vcf)={vstart} v(vcs)={vstart}
.save v(xdut.t0) v(xdut.t8) v(xdut.t9) v(xdut.s8) v(vcf) v(vcs)
.tran 20p 175n
.control
run
write lock.raw v(xdut.t0) v(xdut.t8) v(xdut.t9) v(xdut.s8) v(vcf) v(vcs)
.endc
.end
