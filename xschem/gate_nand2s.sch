v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_nand2s: pin-symmetric NAND2, sizes from the instance (wn, wp, l)} -240 -370 0 0 0.25 0.25 {}
T {Y = NOT (A AND B). Two N stacks in parallel, A over B and B over A: either input sees the same} -240 -335 0 0 0.15 0.15 {}
T {devices and the same stack position, so a tap's delay through it does not depend on the pin (mux tree).} -240 -315 0 0 0.15 0.15 {}
C {code_shown.sym} 420 -370 0 0 {name=PARAMS only_toplevel=true
value=".param wn=0.5u wp=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPA l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: pull-up for A, w=wp} 50 -174 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -150 0 0 {name=MPB l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: pull-up for B, equal to MPA} 230 -174 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA1: stack 1 top (A), w=wn} 50 14 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MNB1 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB1: stack 1 bottom (B), equal} 50 124 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MNB2 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB2: stack 2 top (B), equal: the mirror of stack 1} 230 14 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 110 0 0 {name=MNA2 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA2: stack 2 bottom (A), equal} 230 124 0 0 0.13 0.13 {}
C {ipin.sym} -240 -70 0 0 {name=p1 lab=A}
C {ipin.sym} -240 110 0 0 {name=p2 lab=B}
C {opin.sym} 440 -70 0 0 {name=p3 lab=Y}
N -240 -70 -60 -70 {lab=A}
N -60 -150 -60 -70 {lab=A}
N -60 -70 -60 0 {lab=A}
N -60 -150 -20 -150 {lab=A}
N -60 0 -20 0 {lab=A}
N -240 110 -20 110 {lab=B}
C {lab_pin.sym} 130 -150 0 0 {name=l8 sig_type=std_logic lab=B}
N 130 -150 160 -150 {lab=B}
C {lab_pin.sym} 130 0 0 0 {name=l9 sig_type=std_logic lab=B}
N 130 0 160 0 {lab=B}
C {lab_pin.sym} 130 110 0 0 {name=l10 sig_type=std_logic lab=A}
N 130 110 160 110 {lab=A}
N 20 -120 20 -70 {lab=Y}
N 20 -70 20 -30 {lab=Y}
N 20 -70 200 -70 {lab=Y}
N 200 -120 200 -70 {lab=Y}
N 200 -70 200 -30 {lab=Y}
N 200 -70 440 -70 {lab=Y}
N 20 30 20 80 {lab=N1}
N 200 30 200 80 {lab=N2}
N 20 140 20 260 {lab=VSS}
N 200 140 200 260 {lab=VSS}
N 20 -180 20 -260 {lab=VDD}
N 20 -150 60 -150 {lab=VDD}
N 60 -150 60 -260 {lab=VDD}
N 20 0 60 0 {lab=VSS}
N 60 0 60 110 {lab=VSS}
N 20 110 60 110 {lab=VSS}
N 60 110 60 260 {lab=VSS}
N 200 -180 200 -260 {lab=VDD}
N 200 -150 240 -150 {lab=VDD}
N 240 -150 240 -260 {lab=VDD}
N 200 0 240 0 {lab=VSS}
N 240 0 240 110 {lab=VSS}
N 200 110 240 110 {lab=VSS}
N 240 110 240 260 {lab=VSS}
C {iopin.sym} -240 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -240 260 0 1 {name=p6 lab=VSS}
N -240 -260 20 -260 {lab=VDD}
N 20 -260 60 -260 {lab=VDD}
N 60 -260 200 -260 {lab=VDD}
N 200 -260 240 -260 {lab=VDD}
N -240 260 20 260 {lab=VSS}
N 20 260 60 260 {lab=VSS}
N 60 260 200 260 {lab=VSS}
N 200 260 240 260 {lab=VSS}
