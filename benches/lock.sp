lock: both DLLs with their lines, VCF and VCS starting at rail {rail}, 170 reference cycles
* The circuit is dlls (the bias mirror, both DLLs and their lines): the whole macro idles in this
* bench, and the rest of it (event path, Vernier line) only loads the taps and hangs on the biases'
* 100 kOhm copies, outside the loops' dynamics. The taps carry the loads they carry in konvernier:
* T0S..T7 a sampler latch's input (as a 2u/3u gate), a mux NAND's input (as a 1.5u/1.5u gate) and
* an output buffer; T0 and T8 the PFD (inside dll) and an output buffer; each tap 4 fF of wire
* (estimate: 40 um of M2 at 0.1 fF/um to the sampler and mux rows).
* The operating point is solved with RSTN low (every latch of the start-up control cleared) and
* VCF, VCS held at the rail by .ic. RSTN is low for the first 2 ns; the start-up control then opens
* the line gate on a REF falling edge. REF and RSTN come through 50 Ohm with 30 ps edges (finding
* R7). The tap-buffer outputs T0, T8, T9 and S8 go to lock.raw, and benches/lock_post.py prints the
* four locked figures as the plan defines them.
.include $ROOT/spice/dlls.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/fast_line.spice
.include $ROOT/spice/slow_line.spice
.param vstart={rail*vdd}
vdda vdda 0 {vdd}
vrefs refs 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
rref refs ref 50
vrstns rstns 0 pwl(0 0 2n 0 2.03n {vdd})
rrstn rstns rstn 50
ibias vdda ibias 20u
xdut vdda 0 ref ibias rstn vcf vcs t0 t0s t1 t2 t3 t4 t5 t6 t7 t8 t9 s8 vbnfv vbpfv vbnsv vbpsv dlls
xlst0s t0s lst0s vdda 0 gate_inv wn=2u wp=3u
xlmt0s t0s lmt0s vdda 0 gate_inv wn=1.5u wp=1.5u
xlst1 t1 lst1 vdda 0 gate_inv wn=2u wp=3u
xlmt1 t1 lmt1 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst2 t2 lst2 vdda 0 gate_inv wn=2u wp=3u
xlmt2 t2 lmt2 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst3 t3 lst3 vdda 0 gate_inv wn=2u wp=3u
xlmt3 t3 lmt3 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst4 t4 lst4 vdda 0 gate_inv wn=2u wp=3u
xlmt4 t4 lmt4 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst5 t5 lst5 vdda 0 gate_inv wn=2u wp=3u
xlmt5 t5 lmt5 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst6 t6 lst6 vdda 0 gate_inv wn=2u wp=3u
xlmt6 t6 lmt6 vdda 0 gate_inv wn=1.5u wp=1.5u
xlst7 t7 lst7 vdda 0 gate_inv wn=2u wp=3u
xlmt7 t7 lmt7 vdda 0 gate_inv wn=1.5u wp=1.5u
xlbt0s t0s lbt0s vdda 0 out_buffer
xlbt0 t0 lbt0 vdda 0 out_buffer
xlbt1 t1 lbt1 vdda 0 out_buffer
xlbt2 t2 lbt2 vdda 0 out_buffer
xlbt3 t3 lbt3 vdda 0 out_buffer
xlbt4 t4 lbt4 vdda 0 out_buffer
xlbt5 t5 lbt5 vdda 0 out_buffer
xlbt6 t6 lbt6 vdda 0 out_buffer
xlbt7 t7 lbt7 vdda 0 out_buffer
xlbt8 t8 lbt8 vdda 0 out_buffer
cwt0s t0s 0 4f
cwt0 t0 0 4f
cwt1 t1 0 4f
cwt2 t2 0 4f
cwt3 t3 0 4f
cwt4 t4 0 4f
cwt5 t5 0 4f
cwt6 t6 0 4f
cwt7 t7 0 4f
cwt8 t8 0 4f
cwt9 t9 0 4f
cws8 s8 0 4f
.ic v(vcf)={vstart} v(vcs)={vstart}
.save v(t0) v(t8) v(t9) v(s8) v(vcf) v(vcs)
.tran 20p 175n
.control
run
write lock.raw v(t0) v(t8) v(t9) v(s8) v(vcf) v(vcs)
.endc
.end
