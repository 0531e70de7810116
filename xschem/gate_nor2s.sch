v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_nor2s: pin-symmetric NOR2, sizes from the instance (wn, wp, l)} -240 -370 0 0 0.25 0.25 {}
T {Y = NOT (A OR B). Two P stacks in parallel, B over A and A over B: either input sees the same} -240 -335 0 0 0.15 0.15 {}
T {devices and the same stack position (mux tree).} -240 -315 0 0 0.15 0.15 {}
C {code_shown.sym} 420 -370 0 0 {name=PARAMS only_toplevel=true
value=".param wn=0.5u wp=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=MPB1 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB1: stack 1 top (B), w=wp} 50 -194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPA1 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA1: stack 1 bottom (A), equal} 50 -84 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -170 0 0 {name=MPA2 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA2: stack 2 top (A), equal: the mirror of stack 1} 230 -194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -60 0 0 {name=MPB2 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB2: stack 2 bottom (B), equal} 230 -84 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNA l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: pull-down for A, w=wn} 50 134 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 120 0 0 {name=MNB l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: pull-down for B, equal to MNA} 230 134 0 0 0.13 0.13 {}
C {ipin.sym} -240 40 0 0 {name=p1 lab=A}
C {ipin.sym} -240 -170 0 0 {name=p2 lab=B}
C {opin.sym} 440 40 0 0 {name=p3 lab=Y}
N -240 40 -60 40 {lab=A}
N -60 -60 -60 40 {lab=A}
N -60 40 -60 120 {lab=A}
N -60 -60 -20 -60 {lab=A}
N -60 120 -20 120 {lab=A}
N -240 -170 -20 -170 {lab=B}
C {lab_pin.sym} 130 -170 0 0 {name=l8 sig_type=std_logic lab=A}
N 130 -170 160 -170 {lab=A}
C {lab_pin.sym} 130 -60 0 0 {name=l9 sig_type=std_logic lab=B}
N 130 -60 160 -60 {lab=B}
C {lab_pin.sym} 130 120 0 0 {name=l10 sig_type=std_logic lab=B}
N 130 120 160 120 {lab=B}
N 20 -140 20 -90 {lab=P1}
N 200 -140 200 -90 {lab=P2}
N 20 -30 20 40 {lab=Y}
N 20 40 20 90 {lab=Y}
N 20 40 200 40 {lab=Y}
N 200 -30 200 40 {lab=Y}
N 200 40 200 90 {lab=Y}
N 200 40 440 40 {lab=Y}
N 20 -200 20 -260 {lab=VDD}
N 20 -60 60 -60 {lab=VDD}
N 60 -60 60 -170 {lab=VDD}
N 20 -170 60 -170 {lab=VDD}
N 60 -170 60 -260 {lab=VDD}
N 20 150 20 260 {lab=VSS}
N 20 120 60 120 {lab=VSS}
N 60 120 60 260 {lab=VSS}
N 200 -200 200 -260 {lab=VDD}
N 200 -60 240 -60 {lab=VDD}
N 240 -60 240 -170 {lab=VDD}
N 200 -170 240 -170 {lab=VDD}
N 240 -170 240 -260 {lab=VDD}
N 200 150 200 260 {lab=VSS}
N 200 120 240 120 {lab=VSS}
N 240 120 240 260 {lab=VSS}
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
