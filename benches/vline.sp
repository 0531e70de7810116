vline: the drawn Vernier line alone, extracted, at ideal biases; its cells against the DLL lines' cell
* The error budget's delta (docs/error-budget.md, sections 2 and 6): the common delay offset of the
* Vernier cells against the DLL cells, at most 0.3 %; 8*delta LSB lands on every coarse seam. Both
* sides are extracted layout (signoff/vernier_line.toml lists delay_cell and vernier_line): the line
* with its two units a cell and the wiring between them, the DLL cell as one drawn unit in the line
* context the DLL lines give it (it drives one cell's input pair and its own tap buffer, whose output
* carries 2 fF; 0 to 16 fF moved the cell delay by under 0.01 ps at tt), with the wire loads that the
* DLL lines' SPICE carries on every net pair (dll_wire_load, generated into spice/dll_wire_loads.spice
* by tools/wire_loads.py from this line's extraction): those chains are the row's reference. A second
* pair of chains, the bare drawn unit, shows what the line's wiring adds.
* Ideal biases: a current I into an N diode and a P diode sized as the starving sources (MANS
* 4u/0.26u ng=2, MAS 8u/0.26u ng=4), so each starving source of a cell mirrors I.
* Run 1 finds the biases for the fast DLL's cell delay (125 ps) and the slow DLL's (140.625 ps): nine
* chains of six drawn cells at I = 50 ... 170 uA; 1/delay is interpolated linearly in I between the
* two chains that bracket the target, and VBN, VBP linearly in I between their diodes (none
* bracketing leaves the bias unset and run 2 without a figure). Run 2 holds VBNF, VBPF and VBNS, VBPS
* there (ideal sources; the search chains keep their currents, since diodes left without one made the
* operating point fail at ss_cold) and sends START, then STOP 5.5 LSB later,
* into the line, beside four chains of eight drawn cells on the same biases (slow and fast, loaded
* and bare). The search chains carry the wire loads too, as a DLL line's cells do when it locks.
* Cell delays: the mean of the true rail's rise and the complement's fall at half supply, over
* stages 2 to 8 of the line (SP2..SP9, FP2..FP9) and cells 4 to 7 of a chain.
* Figures: delta_pct, the larger of the slow and fast cells' offsets (line over loaded chain, less
* one); delta_slow_pct, delta_fast_pct; bare_slow_pct, bare_fast_pct, the same against the bare
* chains; dslow_ps, dfast_ps (the line's cells), iset_fast_ua, iset_slow_ua,
* vbnf_v, vbpf_v, vbns_v, vbps_v; lsb_ps, the mean step of the START lead at the arbiter inputs (ST
* against FS) over stages 1 to 10, step_min_ps, step_max_ps, its extremes; ft_ones, the arbiters that
* saw START lead (5 if the line's LSB were 15.625 ps).
vdd vdd 0 {vdd}
vin inp 0 pwl(0 0 0.2n 0 0.23n {vdd})
vinn inn 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
* the line: START at 0.2 ns, STOP 5.5 LSB (85.9 ps) later; biases idle at a middle value in run 1
vstart startv 0 pwl(0 0 0.2n 0 0.23n {vdd})
vstop stop 0 pwl(0 0 0.2859n 0 0.3159n {vdd})
vbns vbns 0 0.55
vbps vbps 0 0.55
vbnf vbnf 0 0.55
vbpf vbpf 0 0.55
xdut startv stop ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 send fend vbns vbps vbnf vbpf vdd 0 vernier_line
* bare chains on the line's biases: the drawn unit without wire loads (taps sbt, fbt: the line's
* outputs are ft0 .. ft9)
xs1 inp inn sp1 sn1 sbt1 vbns vbps vdd 0 delay_cell
csbt1 sbt1 0 2f
xs2 sp1 sn1 sp2 sn2 sbt2 vbns vbps vdd 0 delay_cell
csbt2 sbt2 0 2f
xs3 sp2 sn2 sp3 sn3 sbt3 vbns vbps vdd 0 delay_cell
csbt3 sbt3 0 2f
xs4 sp3 sn3 sp4 sn4 sbt4 vbns vbps vdd 0 delay_cell
csbt4 sbt4 0 2f
xs5 sp4 sn4 sp5 sn5 sbt5 vbns vbps vdd 0 delay_cell
csbt5 sbt5 0 2f
xs6 sp5 sn5 sp6 sn6 sbt6 vbns vbps vdd 0 delay_cell
csbt6 sbt6 0 2f
xs7 sp6 sn6 sp7 sn7 sbt7 vbns vbps vdd 0 delay_cell
csbt7 sbt7 0 2f
xs8 sp7 sn7 sp8 sn8 sbt8 vbns vbps vdd 0 delay_cell
csbt8 sbt8 0 2f
xf1 inp inn fp1 fn1 fbt1 vbnf vbpf vdd 0 delay_cell
cfbt1 fbt1 0 2f
xf2 fp1 fn1 fp2 fn2 fbt2 vbnf vbpf vdd 0 delay_cell
cfbt2 fbt2 0 2f
xf3 fp2 fn2 fp3 fn3 fbt3 vbnf vbpf vdd 0 delay_cell
cfbt3 fbt3 0 2f
xf4 fp3 fn3 fp4 fn4 fbt4 vbnf vbpf vdd 0 delay_cell
cfbt4 fbt4 0 2f
xf5 fp4 fn4 fp5 fn5 fbt5 vbnf vbpf vdd 0 delay_cell
cfbt5 fbt5 0 2f
xf6 fp5 fn5 fp6 fn6 fbt6 vbnf vbpf vdd 0 delay_cell
cfbt6 fbt6 0 2f
xf7 fp6 fn6 fp7 fn7 fbt7 vbnf vbpf vdd 0 delay_cell
cfbt7 fbt7 0 2f
xf8 fp7 fn7 fp8 fn8 fbt8 vbnf vbpf vdd 0 delay_cell
cfbt8 fbt8 0 2f
* the row's reference: the same chains carrying the DLL lines' wire loads (dll_wire_load on each net
* pair, as spice/fast_line.spice and spice/slow_line.spice carry it)
.include $ROOT/spice/dll_wire_loads.spice
xws1 inp inn wsp1 wsn1 wst1 vbns vbps vdd 0 delay_cell
cwst1 wst1 0 2f
xws2 wsp1 wsn1 wsp2 wsn2 wst2 vbns vbps vdd 0 delay_cell
cwst2 wst2 0 2f
xws3 wsp2 wsn2 wsp3 wsn3 wst3 vbns vbps vdd 0 delay_cell
cwst3 wst3 0 2f
xws4 wsp3 wsn3 wsp4 wsn4 wst4 vbns vbps vdd 0 delay_cell
cwst4 wst4 0 2f
xws5 wsp4 wsn4 wsp5 wsn5 wst5 vbns vbps vdd 0 delay_cell
cwst5 wst5 0 2f
xws6 wsp5 wsn5 wsp6 wsn6 wst6 vbns vbps vdd 0 delay_cell
cwst6 wst6 0 2f
xws7 wsp6 wsn6 wsp7 wsn7 wst7 vbns vbps vdd 0 delay_cell
cwst7 wst7 0 2f
xws8 wsp7 wsn7 wsp8 wsn8 wst8 vbns vbps vdd 0 delay_cell
cwst8 wst8 0 2f
xwls1 wsp1 wsn1 wsp2 wsn2 0 dll_wire_load
xwls2 wsp2 wsn2 wsp3 wsn3 0 dll_wire_load
xwls3 wsp3 wsn3 wsp4 wsn4 0 dll_wire_load
xwls4 wsp4 wsn4 wsp5 wsn5 0 dll_wire_load
xwls5 wsp5 wsn5 wsp6 wsn6 0 dll_wire_load
xwls6 wsp6 wsn6 wsp7 wsn7 0 dll_wire_load
xwls7 wsp7 wsn7 wsp8 wsn8 0 dll_wire_load
xwls8 wsp8 wsn8 0 0 0 dll_wire_load
xwf1 inp inn wfp1 wfn1 wft1 vbnf vbpf vdd 0 delay_cell
cwft1 wft1 0 2f
xwf2 wfp1 wfn1 wfp2 wfn2 wft2 vbnf vbpf vdd 0 delay_cell
cwft2 wft2 0 2f
xwf3 wfp2 wfn2 wfp3 wfn3 wft3 vbnf vbpf vdd 0 delay_cell
cwft3 wft3 0 2f
xwf4 wfp3 wfn3 wfp4 wfn4 wft4 vbnf vbpf vdd 0 delay_cell
cwft4 wft4 0 2f
xwf5 wfp4 wfn4 wfp5 wfn5 wft5 vbnf vbpf vdd 0 delay_cell
cwft5 wft5 0 2f
xwf6 wfp5 wfn5 wfp6 wfn6 wft6 vbnf vbpf vdd 0 delay_cell
cwft6 wft6 0 2f
xwf7 wfp6 wfn6 wfp7 wfn7 wft7 vbnf vbpf vdd 0 delay_cell
cwft7 wft7 0 2f
xwf8 wfp7 wfn7 wfp8 wfn8 wft8 vbnf vbpf vdd 0 delay_cell
cwft8 wft8 0 2f
xwlf1 wfp1 wfn1 wfp2 wfn2 0 dll_wire_load
xwlf2 wfp2 wfn2 wfp3 wfn3 0 dll_wire_load
xwlf3 wfp3 wfn3 wfp4 wfn4 0 dll_wire_load
xwlf4 wfp4 wfn4 wfp5 wfn5 0 dll_wire_load
xwlf5 wfp5 wfn5 wfp6 wfn6 0 dll_wire_load
xwlf6 wfp6 wfn6 wfp7 wfn7 0 dll_wire_load
xwlf7 wfp7 wfn7 wfp8 wfn8 0 dll_wire_load
xwlf8 wfp8 wfn8 0 0 0 dll_wire_load
* bias search: six drawn cells a chain with the DLL lines' wire loads, I = 50 + 15 k uA (k = 0 ... 8)
ib0 vdd bn0 50u
xdn0 bn0 bn0 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip0 bp0 0 50u
xdp0 bp0 bp0 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k0 inp inn p1k0 n1k0 t1k0 bn0 bp0 vdd 0 delay_cell
ct1k0 t1k0 0 2f
xc2k0 p1k0 n1k0 p2k0 n2k0 t2k0 bn0 bp0 vdd 0 delay_cell
ct2k0 t2k0 0 2f
xc3k0 p2k0 n2k0 p3k0 n3k0 t3k0 bn0 bp0 vdd 0 delay_cell
ct3k0 t3k0 0 2f
xc4k0 p3k0 n3k0 p4k0 n4k0 t4k0 bn0 bp0 vdd 0 delay_cell
ct4k0 t4k0 0 2f
xc5k0 p4k0 n4k0 p5k0 n5k0 t5k0 bn0 bp0 vdd 0 delay_cell
ct5k0 t5k0 0 2f
xc6k0 p5k0 n5k0 p6k0 n6k0 t6k0 bn0 bp0 vdd 0 delay_cell
ct6k0 t6k0 0 2f
xwl1k0 p1k0 n1k0 p2k0 n2k0 0 dll_wire_load
xwl2k0 p2k0 n2k0 p3k0 n3k0 0 dll_wire_load
xwl3k0 p3k0 n3k0 p4k0 n4k0 0 dll_wire_load
xwl4k0 p4k0 n4k0 p5k0 n5k0 0 dll_wire_load
xwl5k0 p5k0 n5k0 p6k0 n6k0 0 dll_wire_load
xwl6k0 p6k0 n6k0 0 0 0 dll_wire_load
ib1 vdd bn1 65u
xdn1 bn1 bn1 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip1 bp1 0 65u
xdp1 bp1 bp1 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k1 inp inn p1k1 n1k1 t1k1 bn1 bp1 vdd 0 delay_cell
ct1k1 t1k1 0 2f
xc2k1 p1k1 n1k1 p2k1 n2k1 t2k1 bn1 bp1 vdd 0 delay_cell
ct2k1 t2k1 0 2f
xc3k1 p2k1 n2k1 p3k1 n3k1 t3k1 bn1 bp1 vdd 0 delay_cell
ct3k1 t3k1 0 2f
xc4k1 p3k1 n3k1 p4k1 n4k1 t4k1 bn1 bp1 vdd 0 delay_cell
ct4k1 t4k1 0 2f
xc5k1 p4k1 n4k1 p5k1 n5k1 t5k1 bn1 bp1 vdd 0 delay_cell
ct5k1 t5k1 0 2f
xc6k1 p5k1 n5k1 p6k1 n6k1 t6k1 bn1 bp1 vdd 0 delay_cell
ct6k1 t6k1 0 2f
xwl1k1 p1k1 n1k1 p2k1 n2k1 0 dll_wire_load
xwl2k1 p2k1 n2k1 p3k1 n3k1 0 dll_wire_load
xwl3k1 p3k1 n3k1 p4k1 n4k1 0 dll_wire_load
xwl4k1 p4k1 n4k1 p5k1 n5k1 0 dll_wire_load
xwl5k1 p5k1 n5k1 p6k1 n6k1 0 dll_wire_load
xwl6k1 p6k1 n6k1 0 0 0 dll_wire_load
ib2 vdd bn2 80u
xdn2 bn2 bn2 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip2 bp2 0 80u
xdp2 bp2 bp2 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k2 inp inn p1k2 n1k2 t1k2 bn2 bp2 vdd 0 delay_cell
ct1k2 t1k2 0 2f
xc2k2 p1k2 n1k2 p2k2 n2k2 t2k2 bn2 bp2 vdd 0 delay_cell
ct2k2 t2k2 0 2f
xc3k2 p2k2 n2k2 p3k2 n3k2 t3k2 bn2 bp2 vdd 0 delay_cell
ct3k2 t3k2 0 2f
xc4k2 p3k2 n3k2 p4k2 n4k2 t4k2 bn2 bp2 vdd 0 delay_cell
ct4k2 t4k2 0 2f
xc5k2 p4k2 n4k2 p5k2 n5k2 t5k2 bn2 bp2 vdd 0 delay_cell
ct5k2 t5k2 0 2f
xc6k2 p5k2 n5k2 p6k2 n6k2 t6k2 bn2 bp2 vdd 0 delay_cell
ct6k2 t6k2 0 2f
xwl1k2 p1k2 n1k2 p2k2 n2k2 0 dll_wire_load
xwl2k2 p2k2 n2k2 p3k2 n3k2 0 dll_wire_load
xwl3k2 p3k2 n3k2 p4k2 n4k2 0 dll_wire_load
xwl4k2 p4k2 n4k2 p5k2 n5k2 0 dll_wire_load
xwl5k2 p5k2 n5k2 p6k2 n6k2 0 dll_wire_load
xwl6k2 p6k2 n6k2 0 0 0 dll_wire_load
ib3 vdd bn3 95u
xdn3 bn3 bn3 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip3 bp3 0 95u
xdp3 bp3 bp3 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k3 inp inn p1k3 n1k3 t1k3 bn3 bp3 vdd 0 delay_cell
ct1k3 t1k3 0 2f
xc2k3 p1k3 n1k3 p2k3 n2k3 t2k3 bn3 bp3 vdd 0 delay_cell
ct2k3 t2k3 0 2f
xc3k3 p2k3 n2k3 p3k3 n3k3 t3k3 bn3 bp3 vdd 0 delay_cell
ct3k3 t3k3 0 2f
xc4k3 p3k3 n3k3 p4k3 n4k3 t4k3 bn3 bp3 vdd 0 delay_cell
ct4k3 t4k3 0 2f
xc5k3 p4k3 n4k3 p5k3 n5k3 t5k3 bn3 bp3 vdd 0 delay_cell
ct5k3 t5k3 0 2f
xc6k3 p5k3 n5k3 p6k3 n6k3 t6k3 bn3 bp3 vdd 0 delay_cell
ct6k3 t6k3 0 2f
xwl1k3 p1k3 n1k3 p2k3 n2k3 0 dll_wire_load
xwl2k3 p2k3 n2k3 p3k3 n3k3 0 dll_wire_load
xwl3k3 p3k3 n3k3 p4k3 n4k3 0 dll_wire_load
xwl4k3 p4k3 n4k3 p5k3 n5k3 0 dll_wire_load
xwl5k3 p5k3 n5k3 p6k3 n6k3 0 dll_wire_load
xwl6k3 p6k3 n6k3 0 0 0 dll_wire_load
ib4 vdd bn4 110u
xdn4 bn4 bn4 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip4 bp4 0 110u
xdp4 bp4 bp4 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k4 inp inn p1k4 n1k4 t1k4 bn4 bp4 vdd 0 delay_cell
ct1k4 t1k4 0 2f
xc2k4 p1k4 n1k4 p2k4 n2k4 t2k4 bn4 bp4 vdd 0 delay_cell
ct2k4 t2k4 0 2f
xc3k4 p2k4 n2k4 p3k4 n3k4 t3k4 bn4 bp4 vdd 0 delay_cell
ct3k4 t3k4 0 2f
xc4k4 p3k4 n3k4 p4k4 n4k4 t4k4 bn4 bp4 vdd 0 delay_cell
ct4k4 t4k4 0 2f
xc5k4 p4k4 n4k4 p5k4 n5k4 t5k4 bn4 bp4 vdd 0 delay_cell
ct5k4 t5k4 0 2f
xc6k4 p5k4 n5k4 p6k4 n6k4 t6k4 bn4 bp4 vdd 0 delay_cell
ct6k4 t6k4 0 2f
xwl1k4 p1k4 n1k4 p2k4 n2k4 0 dll_wire_load
xwl2k4 p2k4 n2k4 p3k4 n3k4 0 dll_wire_load
xwl3k4 p3k4 n3k4 p4k4 n4k4 0 dll_wire_load
xwl4k4 p4k4 n4k4 p5k4 n5k4 0 dll_wire_load
xwl5k4 p5k4 n5k4 p6k4 n6k4 0 dll_wire_load
xwl6k4 p6k4 n6k4 0 0 0 dll_wire_load
ib5 vdd bn5 125u
xdn5 bn5 bn5 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip5 bp5 0 125u
xdp5 bp5 bp5 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k5 inp inn p1k5 n1k5 t1k5 bn5 bp5 vdd 0 delay_cell
ct1k5 t1k5 0 2f
xc2k5 p1k5 n1k5 p2k5 n2k5 t2k5 bn5 bp5 vdd 0 delay_cell
ct2k5 t2k5 0 2f
xc3k5 p2k5 n2k5 p3k5 n3k5 t3k5 bn5 bp5 vdd 0 delay_cell
ct3k5 t3k5 0 2f
xc4k5 p3k5 n3k5 p4k5 n4k5 t4k5 bn5 bp5 vdd 0 delay_cell
ct4k5 t4k5 0 2f
xc5k5 p4k5 n4k5 p5k5 n5k5 t5k5 bn5 bp5 vdd 0 delay_cell
ct5k5 t5k5 0 2f
xc6k5 p5k5 n5k5 p6k5 n6k5 t6k5 bn5 bp5 vdd 0 delay_cell
ct6k5 t6k5 0 2f
xwl1k5 p1k5 n1k5 p2k5 n2k5 0 dll_wire_load
xwl2k5 p2k5 n2k5 p3k5 n3k5 0 dll_wire_load
xwl3k5 p3k5 n3k5 p4k5 n4k5 0 dll_wire_load
xwl4k5 p4k5 n4k5 p5k5 n5k5 0 dll_wire_load
xwl5k5 p5k5 n5k5 p6k5 n6k5 0 dll_wire_load
xwl6k5 p6k5 n6k5 0 0 0 dll_wire_load
ib6 vdd bn6 140u
xdn6 bn6 bn6 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip6 bp6 0 140u
xdp6 bp6 bp6 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k6 inp inn p1k6 n1k6 t1k6 bn6 bp6 vdd 0 delay_cell
ct1k6 t1k6 0 2f
xc2k6 p1k6 n1k6 p2k6 n2k6 t2k6 bn6 bp6 vdd 0 delay_cell
ct2k6 t2k6 0 2f
xc3k6 p2k6 n2k6 p3k6 n3k6 t3k6 bn6 bp6 vdd 0 delay_cell
ct3k6 t3k6 0 2f
xc4k6 p3k6 n3k6 p4k6 n4k6 t4k6 bn6 bp6 vdd 0 delay_cell
ct4k6 t4k6 0 2f
xc5k6 p4k6 n4k6 p5k6 n5k6 t5k6 bn6 bp6 vdd 0 delay_cell
ct5k6 t5k6 0 2f
xc6k6 p5k6 n5k6 p6k6 n6k6 t6k6 bn6 bp6 vdd 0 delay_cell
ct6k6 t6k6 0 2f
xwl1k6 p1k6 n1k6 p2k6 n2k6 0 dll_wire_load
xwl2k6 p2k6 n2k6 p3k6 n3k6 0 dll_wire_load
xwl3k6 p3k6 n3k6 p4k6 n4k6 0 dll_wire_load
xwl4k6 p4k6 n4k6 p5k6 n5k6 0 dll_wire_load
xwl5k6 p5k6 n5k6 p6k6 n6k6 0 dll_wire_load
xwl6k6 p6k6 n6k6 0 0 0 dll_wire_load
ib7 vdd bn7 155u
xdn7 bn7 bn7 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip7 bp7 0 155u
xdp7 bp7 bp7 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k7 inp inn p1k7 n1k7 t1k7 bn7 bp7 vdd 0 delay_cell
ct1k7 t1k7 0 2f
xc2k7 p1k7 n1k7 p2k7 n2k7 t2k7 bn7 bp7 vdd 0 delay_cell
ct2k7 t2k7 0 2f
xc3k7 p2k7 n2k7 p3k7 n3k7 t3k7 bn7 bp7 vdd 0 delay_cell
ct3k7 t3k7 0 2f
xc4k7 p3k7 n3k7 p4k7 n4k7 t4k7 bn7 bp7 vdd 0 delay_cell
ct4k7 t4k7 0 2f
xc5k7 p4k7 n4k7 p5k7 n5k7 t5k7 bn7 bp7 vdd 0 delay_cell
ct5k7 t5k7 0 2f
xc6k7 p5k7 n5k7 p6k7 n6k7 t6k7 bn7 bp7 vdd 0 delay_cell
ct6k7 t6k7 0 2f
xwl1k7 p1k7 n1k7 p2k7 n2k7 0 dll_wire_load
xwl2k7 p2k7 n2k7 p3k7 n3k7 0 dll_wire_load
xwl3k7 p3k7 n3k7 p4k7 n4k7 0 dll_wire_load
xwl4k7 p4k7 n4k7 p5k7 n5k7 0 dll_wire_load
xwl5k7 p5k7 n5k7 p6k7 n6k7 0 dll_wire_load
xwl6k7 p6k7 n6k7 0 0 0 dll_wire_load
ib8 vdd bn8 170u
xdn8 bn8 bn8 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
ip8 bp8 0 170u
xdp8 bp8 bp8 vdd vdd sg13_lv_pmos w=8u l=0.26u ng=4
xc1k8 inp inn p1k8 n1k8 t1k8 bn8 bp8 vdd 0 delay_cell
ct1k8 t1k8 0 2f
xc2k8 p1k8 n1k8 p2k8 n2k8 t2k8 bn8 bp8 vdd 0 delay_cell
ct2k8 t2k8 0 2f
xc3k8 p2k8 n2k8 p3k8 n3k8 t3k8 bn8 bp8 vdd 0 delay_cell
ct3k8 t3k8 0 2f
xc4k8 p3k8 n3k8 p4k8 n4k8 t4k8 bn8 bp8 vdd 0 delay_cell
ct4k8 t4k8 0 2f
xc5k8 p4k8 n4k8 p5k8 n5k8 t5k8 bn8 bp8 vdd 0 delay_cell
ct5k8 t5k8 0 2f
xc6k8 p5k8 n5k8 p6k8 n6k8 t6k8 bn8 bp8 vdd 0 delay_cell
ct6k8 t6k8 0 2f
xwl1k8 p1k8 n1k8 p2k8 n2k8 0 dll_wire_load
xwl2k8 p2k8 n2k8 p3k8 n3k8 0 dll_wire_load
xwl3k8 p3k8 n3k8 p4k8 n4k8 0 dll_wire_load
xwl4k8 p4k8 n4k8 p5k8 n5k8 0 dll_wire_load
xwl5k8 p5k8 n5k8 p6k8 n6k8 0 dll_wire_load
xwl6k8 p6k8 n6k8 0 0 0 dll_wire_load
.control
* ---- run 1: cell delay against the starving current
tran 5p 2.4n
let h = v(vdd)[0] / 2
let d = vector(9)
let ib = 50u + 15u * vector(9)
let vn = vector(9)
let vp = vector(9)
* a chain too slow to reach its fifth cell in this run keeps its measures at 0 and counts as endlessly slow
foreach k 0 1 2 3 4 5 6 7 8
  let ca = 0
  let cb = 0
  let cc = 0
  let ce = 0
  meas tran ca when v(p2k$k)=$&h rise=1
  meas tran cb when v(p5k$k)=$&h rise=1
  meas tran cc when v(n2k$k)=$&h fall=1
  meas tran ce when v(n5k$k)=$&h fall=1
  let d[$k] = ((cb - ca) + (ce - cc)) / 6
  if cb * ce eq 0
    let d[$k] = 1
  end
  let vn[$k] = v(bn$k)[0]
  let vp[$k] = v(bp$k)[0]
end
let tgt = vector(2)
let tgt[0] = 125p
let tgt[1] = 140.625p
let iset = vector(2)
let vbn = vector(2)
let vbp = vector(2)
foreach j 0 1
  let i = 0
  while i lt 8
    if d[i] ge tgt[$j]
      if d[i+1] lt tgt[$j]
        let w = (1 / tgt[$j] - 1 / d[i]) / (1 / d[i+1] - 1 / d[i])
        let iset[$j] = ib[i] + w * (ib[i+1] - ib[i])
        let vbn[$j] = vn[i] + w * (vn[i+1] - vn[i])
        let vbp[$j] = vp[i] + w * (vp[i+1] - vp[i])
      end
    end
    let i = i + 1
  end
end
let vnf0 = vbn[0]
let vpf0 = vbp[0]
let vns0 = vbn[1]
let vps0 = vbp[1]
let isf0 = 1e6 * iset[0]
let iss0 = 1e6 * iset[1]
* run 1's vectors are gone after run 2: carry them as strings
set vnf = "$&vnf0"
set vpf = "$&vpf0"
set vns = "$&vns0"
set vps = "$&vps0"
set isf = "$&isf0"
set iss = "$&iss0"
alter vbnf dc = $vnf
alter vbpf dc = $vpf
alter vbns dc = $vns
alter vbps dc = $vps
* ---- run 2: the line and the reference chains at those biases
tran 5p 2.6n
let h = v(vdd)[0] / 2
let vbnf_v = $vnf
let vbpf_v = $vpf
let vbns_v = $vns
let vbps_v = $vps
let iset_fast_ua = $isf
let iset_slow_ua = $iss
meas tran l2r when v(xdut.sp2)=$&h rise=1
meas tran l2f when v(xdut.sn2)=$&h fall=1
meas tran l9r when v(xdut.sp9)=$&h rise=1
meas tran l9f when v(xdut.sn9)=$&h fall=1
meas tran r3r when v(sp3)=$&h rise=1
meas tran r3f when v(sn3)=$&h fall=1
meas tran r7r when v(sp7)=$&h rise=1
meas tran r7f when v(sn7)=$&h fall=1
let dslow = ((l9r - l2r) + (l9f - l2f)) / 14
let bare_slow_pct = 100 * (dslow / (((r7r - r3r) + (r7f - r3f)) / 8) - 1)
meas tran m2r when v(xdut.fp2)=$&h rise=1
meas tran m2f when v(xdut.fn2)=$&h fall=1
meas tran m9r when v(xdut.fp9)=$&h rise=1
meas tran m9f when v(xdut.fn9)=$&h fall=1
meas tran q3r when v(fp3)=$&h rise=1
meas tran q3f when v(fn3)=$&h fall=1
meas tran q7r when v(fp7)=$&h rise=1
meas tran q7f when v(fn7)=$&h fall=1
let dfast = ((m9r - m2r) + (m9f - m2f)) / 14
let bare_fast_pct = 100 * (dfast / (((q7r - q3r) + (q7f - q3f)) / 8) - 1)
meas tran w3r when v(wsp3)=$&h rise=1
meas tran w3f when v(wsn3)=$&h fall=1
meas tran w7r when v(wsp7)=$&h rise=1
meas tran w7f when v(wsn7)=$&h fall=1
meas tran u3r when v(wfp3)=$&h rise=1
meas tran u3f when v(wfn3)=$&h fall=1
meas tran u7r when v(wfp7)=$&h rise=1
meas tran u7f when v(wfn7)=$&h fall=1
let delta_slow_pct = 100 * (dslow / (((w7r - w3r) + (w7f - w3f)) / 8) - 1)
let delta_fast_pct = 100 * (dfast / (((u7r - u3r) + (u7f - u3f)) / 8) - 1)
let delta_pct = delta_slow_pct
if abs(delta_fast_pct) gt abs(delta_slow_pct)
  let delta_pct = delta_fast_pct
end
let dslow_ps = 1e12 * dslow
let dfast_ps = 1e12 * dfast
let lead = vector(10)
foreach k 1 2 3 4 5 6 7 8 9 10
  meas tran ts when v(xdut.st$k)=$&h rise=1
  meas tran tf when v(xdut.fs$k)=$&h rise=1
  let lead[$k - 1] = tf - ts
end
let step = 1e12 * (lead[0,8] - lead[1,9])
let lsb_ps = 1e12 * (lead[0] - lead[9]) / 9
let step_min_ps = vecmin(step)
let step_max_ps = vecmax(step)
let ft_ones = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  let ft_ones = ft_ones + (v(ft$k)[length(v(ft$k)) - 1] gt h)
end
print delta_pct delta_slow_pct delta_fast_pct bare_slow_pct bare_fast_pct dslow_ps dfast_ps iset_fast_ua iset_slow_ua vbnf_v vbpf_v vbns_v vbps_v lsb_ps step_min_ps step_max_ps ft_ones
.endc
.end
