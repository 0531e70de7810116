cell: the DLL cell and the Vernier cell: delay at both control rails, scatter of each edge, energy, bias settling
* The fast DLL's bias (bias_mirror -> delay_bias) drives, on VBN/VBP, a line of twelve DLL cells
* (a splitter, a start cell, cells 1..10, a dummy) with the lines' estimated wire loads, each tap
* loaded as a line tap is (a 0.5u/1u gate
* for the sampler's or mux's input, an output buffer, 4 fF of wire: estimates as in the range bench);
* and, on the 10 kOhm copies VBNV/VBPV, a line of twelve Vernier cells (two delay_cell units in
* parallel each, as in vernier_stage), each joined tap loaded by an arbiter input, driven as it
* runs: an edge pair every 8 ns (the event rate), rising at 2, 10 and 18 ns.
* Cell 5 of the DLL line has its own supply: its charge per cycle at 1 GHz is the cell's energy.
* Three runs, each from its own operating point: VCTRL at 0 (run 0), at VDD (run 1), and at 0.4 VDD,
* near the typical lock point, with a 20 mV step at 8 ns for the bias nodes' settling (run 2). Cells'
* edges go to cellraw_0 .. cellraw_2; benches/cell_post.py prints
* each cell's delay at both rails, the scatter of cells 3..10 per edge, delta (the Vernier cell
* against the DLL cell), the energy per cycle and the bias settling time.
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}
ibias vdd ibias 20u
xbm ibias ibf ibs icpf icps ibuff ibufs vdd 0 bias_mirror
vcpf icpf vdd 0
vcps icps vdd 0
vbuff ibuff vdd 0
vbufs ibufs vdd 0
.param run=0
.param vcv={run == 1 ? vdd : (run == 2 ? 0.4*vdd : 0)}
.param dv={run == 2 ? 0.02 : 0}
vc vc 0 pwl(0 {vcv} 8n {vcv} 8.05n {vcv+dv})
xb vc ibf vbn vbp vbnv vbpv vdd 0 delay_bias
vin lg 0 pulse(0 {vdd} 0.2n 40p 40p 460p 1n)
xsp lg lgn vdd 0 gate_inv wn=2u wp=4u
xd0 lg lgn d0p d0n dt0 vbn vbp vdd 0 delay_cell
xd1 d0p d0n d1p d1n dt1 vbn vbp vdd 0 delay_cell
xd2 d1p d1n d2p d2n dt2 vbn vbp vdd 0 delay_cell
xd3 d2p d2n d3p d3n dt3 vbn vbp vdd 0 delay_cell
xd4 d3p d3n d4p d4n dt4 vbn vbp vdd 0 delay_cell
xd5 d4p d4n d5p d5n dt5 vbn vbp vddm 0 delay_cell
xd6 d5p d5n d6p d6n dt6 vbn vbp vdd 0 delay_cell
xd7 d6p d6n d7p d7n dt7 vbn vbp vdd 0 delay_cell
xd8 d7p d7n d8p d8n dt8 vbn vbp vdd 0 delay_cell
xd9 d8p d8n d9p d9n dt9 vbn vbp vdd 0 delay_cell
xd10 d9p d9n d10p d10n dt10 vbn vbp vdd 0 delay_cell
xd11 d10p d10n d11p d11n dt11 vbn vbp vdd 0 delay_cell
* the line cells' estimated wire loads, as fast_line carries them (spice/dll_wire_loads.spice)
.include $ROOT/spice/dll_wire_loads.spice
xwd0 d0p d0n d1p d1n 0 dll_wire_load
xwd1 d1p d1n d2p d2n 0 dll_wire_load
xwd2 d2p d2n d3p d3n 0 dll_wire_load
xwd3 d3p d3n d4p d4n 0 dll_wire_load
xwd4 d4p d4n d5p d5n 0 dll_wire_load
xwd5 d5p d5n d6p d6n 0 dll_wire_load
xwd6 d6p d6n d7p d7n 0 dll_wire_load
xwd7 d7p d7n d8p d8n 0 dll_wire_load
xwd8 d8p d8n d9p d9n 0 dll_wire_load
xwd9 d9p d9n d10p d10n 0 dll_wire_load
xwd10 d10p d10n d11p d11n 0 dll_wire_load
xgd0 dt0 gd0 vdd 0 gate_inv wn=0.5u wp=1u
xod0 dt0 od0 vdd 0 out_buffer
cwd0 dt0 0 4f
xgd1 dt1 gd1 vdd 0 gate_inv wn=0.5u wp=1u
xod1 dt1 od1 vdd 0 out_buffer
cwd1 dt1 0 4f
xgd2 dt2 gd2 vdd 0 gate_inv wn=0.5u wp=1u
xod2 dt2 od2 vdd 0 out_buffer
cwd2 dt2 0 4f
xgd3 dt3 gd3 vdd 0 gate_inv wn=0.5u wp=1u
xod3 dt3 od3 vdd 0 out_buffer
cwd3 dt3 0 4f
xgd4 dt4 gd4 vdd 0 gate_inv wn=0.5u wp=1u
xod4 dt4 od4 vdd 0 out_buffer
cwd4 dt4 0 4f
xgd5 dt5 gd5 vdd 0 gate_inv wn=0.5u wp=1u
xod5 dt5 od5 vddm 0 out_buffer
cwd5 dt5 0 4f
xgd6 dt6 gd6 vdd 0 gate_inv wn=0.5u wp=1u
xod6 dt6 od6 vdd 0 out_buffer
cwd6 dt6 0 4f
xgd7 dt7 gd7 vdd 0 gate_inv wn=0.5u wp=1u
xod7 dt7 od7 vdd 0 out_buffer
cwd7 dt7 0 4f
xgd8 dt8 gd8 vdd 0 gate_inv wn=0.5u wp=1u
xod8 dt8 od8 vdd 0 out_buffer
cwd8 dt8 0 4f
xgd9 dt9 gd9 vdd 0 gate_inv wn=0.5u wp=1u
xod9 dt9 od9 vdd 0 out_buffer
cwd9 dt9 0 4f
xgd10 dt10 gd10 vdd 0 gate_inv wn=0.5u wp=1u
xod10 dt10 od10 vdd 0 out_buffer
cwd10 dt10 0 4f
xgd11 dt11 gd11 vdd 0 gate_inv wn=0.5u wp=1u
xod11 dt11 od11 vdd 0 out_buffer
cwd11 dt11 0 4f
* the Vernier line: its splitter as in vernier_line, then twelve cells of two units
vev lv 0 pulse(0 {vdd} 2n 40p 40p 3.96n 8n)
xvsp lv lgv vdd 0 gate_inv wn=1u wp=2u
xv0u1 lv lgv v0p v0n vt0 vbnv vbpv vdd 0 delay_cell
xv0u2 lv lgv v0p v0n vt0 vbnv vbpv vdd 0 delay_cell
xva0 vt0 0 vq0 vqb0 vdd 0 arbiter
xv1u1 v0p v0n v1p v1n vt1 vbnv vbpv vdd 0 delay_cell
xv1u2 v0p v0n v1p v1n vt1 vbnv vbpv vdd 0 delay_cell
xva1 vt1 0 vq1 vqb1 vdd 0 arbiter
xv2u1 v1p v1n v2p v2n vt2 vbnv vbpv vdd 0 delay_cell
xv2u2 v1p v1n v2p v2n vt2 vbnv vbpv vdd 0 delay_cell
xva2 vt2 0 vq2 vqb2 vdd 0 arbiter
xv3u1 v2p v2n v3p v3n vt3 vbnv vbpv vdd 0 delay_cell
xv3u2 v2p v2n v3p v3n vt3 vbnv vbpv vdd 0 delay_cell
xva3 vt3 0 vq3 vqb3 vdd 0 arbiter
xv4u1 v3p v3n v4p v4n vt4 vbnv vbpv vdd 0 delay_cell
xv4u2 v3p v3n v4p v4n vt4 vbnv vbpv vdd 0 delay_cell
xva4 vt4 0 vq4 vqb4 vdd 0 arbiter
xv5u1 v4p v4n v5p v5n vt5 vbnv vbpv vdd 0 delay_cell
xv5u2 v4p v4n v5p v5n vt5 vbnv vbpv vdd 0 delay_cell
xva5 vt5 0 vq5 vqb5 vdd 0 arbiter
xv6u1 v5p v5n v6p v6n vt6 vbnv vbpv vdd 0 delay_cell
xv6u2 v5p v5n v6p v6n vt6 vbnv vbpv vdd 0 delay_cell
xva6 vt6 0 vq6 vqb6 vdd 0 arbiter
xv7u1 v6p v6n v7p v7n vt7 vbnv vbpv vdd 0 delay_cell
xv7u2 v6p v6n v7p v7n vt7 vbnv vbpv vdd 0 delay_cell
xva7 vt7 0 vq7 vqb7 vdd 0 arbiter
xv8u1 v7p v7n v8p v8n vt8 vbnv vbpv vdd 0 delay_cell
xv8u2 v7p v7n v8p v8n vt8 vbnv vbpv vdd 0 delay_cell
xva8 vt8 0 vq8 vqb8 vdd 0 arbiter
xv9u1 v8p v8n v9p v9n vt9 vbnv vbpv vdd 0 delay_cell
xv9u2 v8p v8n v9p v9n vt9 vbnv vbpv vdd 0 delay_cell
xva9 vt9 0 vq9 vqb9 vdd 0 arbiter
xv10u1 v9p v9n v10p v10n vt10 vbnv vbpv vdd 0 delay_cell
xv10u2 v9p v9n v10p v10n vt10 vbnv vbpv vdd 0 delay_cell
xva10 vt10 0 vq10 vqb10 vdd 0 arbiter
xv11u1 v10p v10n v11p v11n vt11 vbnv vbpv vdd 0 delay_cell
xv11u2 v10p v10n v11p v11n vt11 vbnv vbpv vdd 0 delay_cell
xva11 vt11 0 vq11 vqb11 vdd 0 arbiter
* each Vernier unit carries the same estimated wire load as a line cell (two a cell)
xwv0u1 v0p v0n v1p v1n 0 dll_wire_load
xwv0u2 v0p v0n v1p v1n 0 dll_wire_load
xwv1u1 v1p v1n v2p v2n 0 dll_wire_load
xwv1u2 v1p v1n v2p v2n 0 dll_wire_load
xwv2u1 v2p v2n v3p v3n 0 dll_wire_load
xwv2u2 v2p v2n v3p v3n 0 dll_wire_load
xwv3u1 v3p v3n v4p v4n 0 dll_wire_load
xwv3u2 v3p v3n v4p v4n 0 dll_wire_load
xwv4u1 v4p v4n v5p v5n 0 dll_wire_load
xwv4u2 v4p v4n v5p v5n 0 dll_wire_load
xwv5u1 v5p v5n v6p v6n 0 dll_wire_load
xwv5u2 v5p v5n v6p v6n 0 dll_wire_load
xwv6u1 v6p v6n v7p v7n 0 dll_wire_load
xwv6u2 v6p v6n v7p v7n 0 dll_wire_load
xwv7u1 v7p v7n v8p v8n 0 dll_wire_load
xwv7u2 v7p v7n v8p v8n 0 dll_wire_load
xwv8u1 v8p v8n v9p v9n 0 dll_wire_load
xwv8u2 v8p v8n v9p v9n 0 dll_wire_load
xwv9u1 v9p v9n v10p v10n 0 dll_wire_load
xwv9u2 v9p v9n v10p v10n 0 dll_wire_load
xwv10u1 v10p v10n v11p v11n 0 dll_wire_load
xwv10u2 v10p v10n v11p v11n 0 dll_wire_load
.save v(dt0) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dt6) v(dt7) v(dt8) v(dt9) v(dt10) v(dt11) v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vbn) v(vbp) v(vbnv) v(vc) i(vddm) v(vdd)
.options method=gear
.tran 10p 16n
.control
foreach r 0 1 2
  alterparam run = $r
  reset
  run
  write cellraw_$r v(dt0) v(dt1) v(dt2) v(dt3) v(dt4) v(dt5) v(dt6) v(dt7) v(dt8) v(dt9) v(dt10) v(dt11) v(vt0) v(vt1) v(vt2) v(vt3) v(vt4) v(vt5) v(vt6) v(vt7) v(vt8) v(vt9) v(vt10) v(vt11) v(vbn) v(vbp) v(vbnv) v(vc) i(vddm) v(vdd)
end
.endc
.end
