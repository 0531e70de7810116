v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=A}
C {opin.sym} 400 60 0 0 {name=p2 lab=Y}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=VDD}
C {iopin.sym} -300 200 0 0 {name=p4 lab=VSS}
T {gate_tg: always-on transmission gate, sizes from the instance (wn, wp, l)} -300 -330 0 0 0.25 0.25 {}
T {Y follows A through MN (gate at VDD) and MP (gate at VSS) in parallel: a non-inverting stage with about one} -300 -295 0 0 0.15 0.15 {}
T {inverter's delay, so a TG-INV path and an INV-INV path give a complementary pair that switches together.} -300 -275 0 0 0.15 0.15 {}
C {code_shown.sym} 320 -330 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1u wp=1.5u l=0.13u"}
N -300 -200 400 -200 {}
N -300 200 400 200 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: passes the rising edge; wider
than MN so both edges see the same
resistance} 45 -24 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: passes the falling edge} 245 -24 0 0 0.11 0.11 {}
N 20 -30 20 -60 {}
N 20 -60 220 -60 {}
N 220 -60 220 -30 {}
N -300 -60 20 -60 {}
N 20 30 20 60 {}
N 20 60 220 60 {}
N 220 60 220 30 {}
N 220 60 400 60 {}
N -20 0 -20 200 {}
N 180 0 160 0 {}
N 160 0 160 -30 {}
C {lab_pin.sym} 160 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
N 20 0 50 0 {}
C {lab_pin.sym} 50 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 220 0 250 0 {}
C {lab_pin.sym} 250 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
