v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_latch: transparent latch, sizes from the instance} -240 -410 0 0 0.25 0.25 {}
T {Q follows D while E=1 (EB=0) and holds while E=0 (EB=1). QB is the storage node (NOT Q): the clocked input} -240 -375 0 0 0.15 0.15 {}
T {inverter drives it while transparent, the clocked feedback inverter from Q while holding.} -240 -355 0 0 0.15 0.15 {}
T {Parameters: wn, wp the input inverter, wfn, wfp the feedback, won, wop the output inverter, l all lengths.} -240 -335 0 0 0.15 0.15 {}
C {code_shown.sym} 420 -410 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1u wp=1u wfn=0.5u wfp=0.5u won=0.5u wop=1u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -170 0 0 {name=MPD l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPD: input P (D), w=wp: with MPE it drives QB while transparent} 50 -194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MPE l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPE: clock P (EB), next to QB; equal to MPD} 50 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MNE l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNE: clock N (E), next to QB; its turn-off closes the latch} 50 94 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MND l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MND: input N (D), w=wn, equal to MNE} 50 184 0 0 0.13 0.13 {}
C {ipin.sym} -240 0 0 0 {name=p1 lab=D}
C {ipin.sym} -240 80 0 0 {name=p2 lab=E}
C {ipin.sym} -240 -80 0 0 {name=p3 lab=EB}
N -240 0 -80 0 {lab=D}
N -80 -170 -80 0 {lab=D}
N -80 0 -80 170 {lab=D}
N -80 -170 -20 -170 {lab=D}
N -80 170 -20 170 {lab=D}
N -240 80 -20 80 {lab=E}
N -240 -80 -20 -80 {lab=EB}
N 20 -140 20 -110 {lab=NP}
N 20 110 20 140 {lab=NN}
N 20 -50 20 0 {lab=QB}
N 20 0 20 50 {lab=QB}
N 20 0 240 0 {lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -80 0 0 {name=MPO l=l w=wop ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPO: output P, w=wop: drives Q's load and the feedback} 350 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 80 0 0 {name=MNO l=l w=won ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNO: output N, w=won} 350 94 0 0 0.13 0.13 {}
N 240 -80 240 0 {lab=QB}
N 240 0 240 80 {lab=QB}
N 240 -80 280 -80 {lab=QB}
N 240 80 280 80 {lab=QB}
N 320 -50 320 0 {lab=Q}
N 320 0 320 50 {lab=Q}
N 320 0 500 0 {lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -170 0 0 {name=MPF1 l=l w=wfp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPF1: feedback P (Q), w=wfp: strong enough to regenerate a mid-rail QB} 650 -194 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MPF2 l=l w=wfp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPF2: feedback clock P (E), on while holding; equal to MPF1} 650 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 80 0 0 {name=MNF2 l=l w=wfn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNF2: feedback clock N (EB), on while holding} 650 94 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 170 0 0 {name=MNF1 l=l w=wfn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNF1: feedback N (Q), w=wfn, equal to MNF2} 650 184 0 0 0.13 0.13 {}
N 500 -170 500 0 {lab=Q}
N 500 0 500 170 {lab=Q}
N 500 -170 580 -170 {lab=Q}
N 500 170 580 170 {lab=Q}
C {lab_pin.sym} 550 -80 0 0 {name=l11 sig_type=std_logic lab=E}
N 550 -80 580 -80 {lab=E}
C {lab_pin.sym} 550 80 0 0 {name=l12 sig_type=std_logic lab=EB}
N 550 80 580 80 {lab=EB}
N 620 -140 620 -110 {lab=NF1}
N 620 110 620 140 {lab=NF2}
N 620 -50 620 0 {lab=QB}
N 620 0 620 50 {lab=QB}
C {lab_pin.sym} 700 0 0 1 {name=l13 sig_type=std_logic lab=QB}
N 620 0 700 0 {lab=QB}
C {opin.sym} 500 300 0 0 {name=p4 lab=Q}
N 500 170 500 300 {lab=Q}
C {opin.sym} 240 300 0 0 {name=p7 lab=QB}
N 240 80 240 300 {lab=QB}
N 20 -200 20 -260 {lab=VDD}
N 20 200 20 260 {lab=VSS}
N 320 -110 320 -260 {lab=VDD}
N 320 110 320 260 {lab=VSS}
N 620 -200 620 -260 {lab=VDD}
N 620 200 620 260 {lab=VSS}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -170 {lab=VDD}
N 20 -170 60 -170 {lab=VDD}
N 60 -170 60 -260 {lab=VDD}
N 20 80 60 80 {lab=VSS}
N 60 80 60 170 {lab=VSS}
N 20 170 60 170 {lab=VSS}
N 60 170 60 260 {lab=VSS}
N 620 -80 660 -80 {lab=VDD}
N 660 -80 660 -170 {lab=VDD}
N 620 -170 660 -170 {lab=VDD}
N 660 -170 660 -260 {lab=VDD}
N 620 80 660 80 {lab=VSS}
N 660 80 660 170 {lab=VSS}
N 620 170 660 170 {lab=VSS}
N 660 170 660 260 {lab=VSS}
N 320 -80 360 -80 {lab=VDD}
N 360 -80 360 -260 {lab=VDD}
N 320 80 360 80 {lab=VSS}
N 360 80 360 260 {lab=VSS}
C {iopin.sym} -240 -260 0 1 {name=p5 lab=VDD}
C {iopin.sym} -240 260 0 1 {name=p6 lab=VSS}
N -240 -260 20 -260 {lab=VDD}
N 20 -260 60 -260 {lab=VDD}
N 60 -260 320 -260 {lab=VDD}
N 320 -260 360 -260 {lab=VDD}
N 360 -260 620 -260 {lab=VDD}
N 620 -260 660 -260 {lab=VDD}
N -240 260 20 260 {lab=VSS}
N 20 260 60 260 {lab=VSS}
N 60 260 320 260 {lab=VSS}
N 320 260 360 260 {lab=VSS}
N 360 260 620 260 {lab=VSS}
N 620 260 660 260 {lab=VSS}
