v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_nor2: static NOR2, sizes from the instance (wn, wp, l)} -240 -330 0 0 0.25 0.25 {}
T {Y = NOT (A OR B). A drives the stack device next to Y (the faster input), B the one at VDD.} -240 -295 0 0 0.15 0.15 {}
C {code_shown.sym} 360 -330 0 0 {name=PARAMS only_toplevel=true
value=".param wn=0.5u wp=2u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPB l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: stack top (B), w=wp: two P in series, so wp ~ 4x wn} 50 -164 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -50 0 0 {name=MPA l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: stack bottom (A), equal to MPB} 50 -74 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNA l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: pull-down for A, w=wn (one device pulls Y down alone)} 50 114 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=MNB l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: pull-down for B, equal to MNA} 230 114 0 0 0.13 0.13 {}
C {ipin.sym} -240 20 0 0 {name=p1 lab=A}
C {ipin.sym} -240 -140 0 0 {name=p2 lab=B}
C {opin.sym} 340 40 0 0 {name=p3 lab=Y}
N -240 20 -60 20 {lab=A}
N -60 -50 -60 20 {lab=A}
N -60 20 -60 100 {lab=A}
N -60 -50 -20 -50 {lab=A}
N -60 100 -20 100 {lab=A}
N -240 -140 -20 -140 {lab=B}
C {lab_pin.sym} 130 100 0 0 {name=l7 sig_type=std_logic lab=B}
N 130 100 160 100 {lab=B}
N 20 -110 20 -80 {lab=NP}
N 20 -20 20 40 {lab=Y}
N 20 40 20 70 {lab=Y}
N 20 40 200 40 {lab=Y}
N 200 40 200 70 {lab=Y}
N 200 40 340 40 {lab=Y}
N 20 -170 20 -220 {lab=VDD}
N 20 -50 60 -50 {lab=VDD}
N 60 -50 60 -140 {lab=VDD}
N 20 -140 60 -140 {lab=VDD}
N 60 -140 60 -220 {lab=VDD}
N 20 130 20 220 {lab=VSS}
N 200 130 200 220 {lab=VSS}
N 20 100 60 100 {lab=VSS}
N 60 100 60 220 {lab=VSS}
N 200 100 240 100 {lab=VSS}
N 240 100 240 220 {lab=VSS}
C {iopin.sym} -240 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} -240 220 0 1 {name=p5 lab=VSS}
N -240 -220 20 -220 {lab=VDD}
N 20 -220 60 -220 {lab=VDD}
N -240 220 20 220 {lab=VSS}
N 20 220 60 220 {lab=VSS}
N 60 220 200 220 {lab=VSS}
N 200 220 240 220 {lab=VSS}
