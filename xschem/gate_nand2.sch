v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_nand2: static NAND2, sizes from the instance (wn, wp, l)} -240 -330 0 0 0.25 0.25 {}
T {Y = NOT (A AND B). A drives the stack device next to Y (the faster input), B the one at VSS.} -240 -295 0 0 0.15 0.15 {}
C {code_shown.sym} 360 -330 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1u wp=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: pull-up for A, w=wp (one device pulls Y up alone)} 50 -124 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=MPB l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: pull-up for B, equal to MPA} 230 -124 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MNA l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: stack top (A), w=wn: two in series, so wn ~ 2x an inverter's N} 50 44 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MNB l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: stack bottom (B), equal to MNA} 50 144 0 0 0.13 0.13 {}
C {ipin.sym} -240 -30 0 0 {name=p1 lab=A}
C {ipin.sym} -240 130 0 0 {name=p2 lab=B}
C {opin.sym} 340 -30 0 0 {name=p3 lab=Y}
N -240 -30 -60 -30 {lab=A}
N -60 -100 -60 -30 {lab=A}
N -60 -30 -60 30 {lab=A}
N -60 -100 -20 -100 {lab=A}
N -60 30 -20 30 {lab=A}
N -240 130 -20 130 {lab=B}
C {lab_pin.sym} 130 -100 0 0 {name=l7 sig_type=std_logic lab=B}
N 130 -100 160 -100 {lab=B}
N 20 -70 20 -30 {lab=Y}
N 20 -30 20 0 {lab=Y}
N 20 -30 200 -30 {lab=Y}
N 200 -70 200 -30 {lab=Y}
N 200 -30 340 -30 {lab=Y}
N 20 60 20 100 {lab=NS}
N 20 -130 20 -220 {lab=VDD}
N 200 -130 200 -220 {lab=VDD}
N 20 -100 60 -100 {lab=VDD}
N 60 -100 60 -220 {lab=VDD}
N 200 -100 240 -100 {lab=VDD}
N 240 -100 240 -220 {lab=VDD}
N 20 160 20 220 {lab=VSS}
N 20 30 60 30 {lab=VSS}
N 60 30 60 130 {lab=VSS}
N 20 130 60 130 {lab=VSS}
N 60 130 60 220 {lab=VSS}
C {iopin.sym} -240 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -240 220 0 1 {name=p5 lab=VSS}
N -240 -220 20 -220 {lab=VDD}
N 20 -220 60 -220 {lab=VDD}
N 60 -220 200 -220 {lab=VDD}
N 200 -220 240 -220 {lab=VDD}
N -240 220 20 220 {lab=VSS}
N 20 220 60 220 {lab=VSS}
