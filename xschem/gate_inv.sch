v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_inv: static inverter, sizes from the instance (wn, wp, l)} -240 -330 0 0 0.25 0.25 {}
T {Y = NOT A. Parameters: wn, wp (widths), l (both lengths); defaults wn=0.5u wp=1u l=0.13u.} -240 -295 0 0 0.15 0.15 {}
C {code_shown.sym} 300 -330 0 0 {name=PARAMS only_toplevel=true
value=".param wn=0.5u wp=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP: pull-up, w=wp: about 2x wn for equal edges (P carries ~1/2 the N current per um)} 50 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN: pull-down, w=wn: the instance's drive; l > 0.13u makes a slow delay stage} 50 94 0 0 0.13 0.13 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=A}
C {opin.sym} 240 0 0 0 {name=p2 lab=Y}
N -240 0 -60 0 {lab=A}
N -60 -80 -60 0 {lab=A}
N -60 0 -60 80 {lab=A}
N -60 -80 -20 -80 {lab=A}
N -60 80 -20 80 {lab=A}
N 20 -50 20 0 {lab=Y}
N 20 0 20 50 {lab=Y}
N 20 0 240 0 {lab=Y}
N 20 -110 20 -220 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -220 {lab=VDD}
N 20 110 20 220 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 220 {lab=VSS}
C {iopin.sym} -240 -220 0 1 {name=p3 lab=VDD}
C {iopin.sym} -240 220 0 1 {name=p4 lab=VSS}
N -240 -220 20 -220 {lab=VDD}
N 20 -220 60 -220 {lab=VDD}
N -240 220 20 220 {lab=VSS}
N 20 220 60 220 {lab=VSS}
