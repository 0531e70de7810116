lock: both DLLs with their lines, VCF and VCS starting at rail {rail}, 170 reference cycles
* The circuit is dlls_loaded: the bias mirror, both DLLs and their lines with the loads the rest of
* the macro puts on the taps (spice/dlls_loaded.spice). The whole macro idles in this bench; the event
* path and the Vernier line only load the taps and hang on the biases' 10 kOhm copies.
* The operating point is solved with RSTN low (every latch of the start-up control cleared) and
* VCF, VCS held at the rail by .ic. RSTN is low for the first 2 ns; the start-up control then opens
* the line gate on a REF falling edge. REF and RSTN come through 50 Ohm with 30 ps edges (finding
* R7). The tap-buffer outputs T0, T8, T9 and S8 go to lock.raw, and benches/lock_post.py prints the
* four locked figures as the plan defines them.
.include $ROOT/spice/dlls_loaded.spice
.include $ROOT/spice/dlls.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/pfd.spice
.include $ROOT/spice/startup.spice
.include $ROOT/spice/dll_wire_loads.spice
.include $ROOT/spice/fast_line.spice
.include $ROOT/spice/slow_line.spice
.param vstart={rail*vdd}
vdda vdda 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rref refs ref 50
vrstns rstns 0 pwl(0 0 2n 0 2.03n {vdd})
rrstn rstns rstn 50
ibias vdda ibias 20u
xdut vdda 0 ref ibias rstn vcf vcs t0 t0s t8 t9 s8 dlls_loaded
.ic v(vcf)={vstart} v(vcs)={vstart}
.save v(t0) v(t8) v(t9) v(s8) v(vcf) v(vcs)
.tran 20p 175n
.control
run
write lock.raw v(t0) v(t8) v(t9) v(s8) v(vcf) v(vcs)
.endc
.end
