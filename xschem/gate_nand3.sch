v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_nand3: static NAND3, sizes from the instance (wn, wp, l)} -240 -370 0 0 0.25 0.25 {}
T {Y = NOT (A AND B AND C). A drives the stack device next to Y (the fastest input), C the one at VSS.} -240 -335 0 0 0.15 0.15 {}
C {code_shown.sym} 420 -370 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1.5u wp=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPA l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: pull-up for A, w=wp (one device pulls Y up alone)} 50 -174 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -150 0 0 {name=MPB l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: pull-up for B, equal to MPA} 230 -174 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -150 0 0 {name=MPC l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPC: pull-up for C, equal to MPA} 410 -174 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -10 0 0 {name=MNA l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: stack top (A), w=wn: three in series, so wn ~ 3x an inverter's N} 50 4 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 90 0 0 {name=MNB l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: stack middle (B), equal to MNA} 50 104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MNC l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNC: stack bottom (C), equal to MNA} 50 204 0 0 0.13 0.13 {}
C {ipin.sym} -240 -80 0 0 {name=p1 lab=A}
C {ipin.sym} -240 90 0 0 {name=p2 lab=B}
C {ipin.sym} -240 190 0 0 {name=p3 lab=C}
C {opin.sym} 520 -80 0 0 {name=p4 lab=Y}
N -240 -80 -60 -80 {lab=A}
N -60 -150 -60 -80 {lab=A}
N -60 -80 -60 -10 {lab=A}
N -60 -150 -20 -150 {lab=A}
N -60 -10 -20 -10 {lab=A}
N -240 90 -20 90 {lab=B}
N -240 190 -20 190 {lab=C}
C {lab_pin.sym} 130 -150 0 0 {name=l8 sig_type=std_logic lab=B}
N 130 -150 160 -150 {lab=B}
C {lab_pin.sym} 310 -150 0 0 {name=l9 sig_type=std_logic lab=C}
N 310 -150 340 -150 {lab=C}
N 20 -120 20 -80 {lab=Y}
N 20 -80 20 -40 {lab=Y}
N 20 -80 200 -80 {lab=Y}
N 200 -80 380 -80 {lab=Y}
N 200 -120 200 -80 {lab=Y}
N 380 -120 380 -80 {lab=Y}
N 380 -80 520 -80 {lab=Y}
N 20 20 20 60 {lab=N1}
N 20 120 20 160 {lab=N2}
N 20 220 20 260 {lab=VSS}
N 20 -180 20 -260 {lab=VDD}
N 20 -150 60 -150 {lab=VDD}
N 60 -150 60 -260 {lab=VDD}
N 200 -180 200 -260 {lab=VDD}
N 200 -150 240 -150 {lab=VDD}
N 240 -150 240 -260 {lab=VDD}
N 380 -180 380 -260 {lab=VDD}
N 380 -150 420 -150 {lab=VDD}
N 420 -150 420 -260 {lab=VDD}
N 20 -10 60 -10 {lab=VSS}
N 60 -10 60 90 {lab=VSS}
N 20 90 60 90 {lab=VSS}
N 60 90 60 190 {lab=VSS}
N 20 190 60 190 {lab=VSS}
N 60 190 60 260 {lab=VSS}
C {iopin.sym} -240 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -240 260 0 1 {name=p6 lab=VSS}
N -240 -260 20 -260 {lab=VDD}
N 20 -260 60 -260 {lab=VDD}
N 60 -260 200 -260 {lab=VDD}
N 200 -260 240 -260 {lab=VDD}
N 240 -260 380 -260 {lab=VDD}
N 380 -260 420 -260 {lab=VDD}
N -240 260 20 260 {lab=VSS}
N 20 260 60 260 {lab=VSS}
