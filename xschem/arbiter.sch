v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {arbiter: symmetric mutex of two cross-coupled NAND gates with identical output inverters.} -400 -200 0 0 0.3 0.3 {}
T {A (START side) and B (STOP side) rise; the first to rise wins and holds until both fall.} -400 -175 0 0 0.3 0.3 {}
T {Q=1: A led. Both halves are the same devices and loads, so the decision point is at zero skew.} -400 -150 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=A}
C {ipin.sym} -400 70 0 0 {name=p2 lab=B}
C {opin.sym} -400 100 0 0 {name=p3 lab=Q}
C {opin.sym} -400 130 0 0 {name=p4 lab=QB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {1u/0.13u: NAND1 P on input A; the latch's regeneration strength sets the resolution time} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MPX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=N2}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1u/0.13u: NAND1 P on the cross-coupled node} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 1060 90 0 0 {name=l11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {1u/0.13u: NAND1 N stack, input A on top (next to the output) so A and B see equal stacks} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MNX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {1u/0.13u: NAND1 N stack, cross-coupled device at the bottom} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND2: mirror image of NAND1} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MPX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l21 sig_type=std_logic lab=N2}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 640 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {as XMPX1} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 1060 290 0 0 {name=l27 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as XMNA1} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MNX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as XMNX1} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.6u/0.13u: output inverter, small so it hardly loads the latch; Q = A won} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l37 sig_type=std_logic lab=Q}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=N1}
C {lab_pin.sym} 640 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as XMPQ} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {identical inverter on N2 keeps the two latch nodes equally loaded} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as XMPQB} 1520 385 0 0 0.18 0.18 {}
