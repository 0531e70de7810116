v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1u/0.13u: NAND1 P on input A; the
latch's regeneration strength sets the
resolution time} 30 -162 0 0 0.15 0.15 {}
T {1u/0.13u: NAND1 P on the cross-coupled
node} 410 -162 0 1 0.15 0.15 {}
T {1u/0.13u: NAND1 N stack, input A on top
(next to the output) so A and B see
equal stacks} 30 38 0 0 0.15 0.15 {}
T {1u/0.13u: NAND1 N stack, cross-coupled
device at the bottom} 10 158 0 1 0.15 0.15 {}
T {NAND2: mirror image of NAND1} 1050 -162 0 1 0.15 0.15 {}
T {as XMPX1} 670 -162 0 0 0.15 0.15 {}
T {as XMNA1} 1050 38 0 1 0.15 0.15 {}
T {as XMNX1} 1070 158 0 0 0.15 0.15 {}
T {0.6u/0.13u: output inverter, small so it
hardly loads the latch; Q = A won} 1430 -162 0 0 0.15 0.15 {}
T {as XMPQ} 1430 158 0 0 0.15 0.15 {}
T {identical inverter on N2 keeps the two
latch nodes equally loaded} 1730 -162 0 0 0.15 0.15 {}
T {as XMPQB} 1730 158 0 0 0.15 0.15 {}
T {arbiter: symmetric mutex of two cross-coupled NAND gates with identical output inverters.} -300 -560 0 0 0.3 0.3 {}
T {A (START side) and B (STOP side) rise; the first to rise wins and holds until both fall.} -300 -535 0 0 0.3 0.3 {}
T {Q=1: A led. Both halves are the same devices and loads, so the decision point is at zero skew.} -300 -510 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=A}
C {ipin.sym} -300 -40 0 0 {name=p2 lab=B}
C {opin.sym} 1520 -40 0 0 {name=p3 lab=Q}
C {opin.sym} 1820 -40 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -320 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 260 0 1 {name=p6 lab=VSS}
N 20 -320 20 -230 {}
N 20 -230 20 -200 {}
N 420 -320 420 -230 {}
N 420 -230 420 -200 {}
N 20 260 20 150 {}
N 20 150 20 120 {}
N 20 -170 20 -100 {}
N 20 -100 20 -30 {}
N 420 -170 420 -100 {}
N 420 -100 260 -100 {}
N 260 -100 20 -100 {}
N 20 30 20 90 {}
N 20 0 110 0 {}
N -20 -200 -20 -100 {}
N -20 -100 -20 0 {}
N 1060 -320 1060 -230 {}
N 1060 -230 1060 -200 {}
N 660 -320 660 -230 {}
N 660 -230 660 -200 {}
N 1060 260 1060 150 {}
N 1060 150 1060 120 {}
N 1060 -170 1060 -100 {}
N 1060 -100 1060 -30 {}
N 660 -170 660 -100 {}
N 660 -100 900 -100 {}
N 900 -100 1060 -100 {}
N 1060 30 1060 90 {}
N 1060 0 970 0 {}
N 1100 -200 1100 -100 {}
N 1100 -100 1100 0 {}
N 460 -200 500 -200 {}
N 500 -200 500 -20 {}
N 500 -20 500 120 {}
N 500 120 60 120 {}
N 620 -200 580 -200 {}
N 580 -200 580 -60 {}
N 580 -60 580 120 {}
N 580 120 1020 120 {}
N 420 -100 420 -60 {}
N 420 -60 580 -60 {}
N 660 -100 660 -20 {}
N 660 -20 500 -20 {}
N -300 -100 -20 -100 {}
N -300 -40 -240 -40 {}
N 1100 -100 1140 -100 {}
N 1420 -320 1420 -230 {}
N 1420 -230 1420 -200 {}
N 1420 260 1420 150 {}
N 1420 150 1420 120 {}
N 1420 -170 1420 -40 {}
N 1420 -40 1420 90 {}
N 1380 -200 1380 -40 {}
N 1380 -40 1380 120 {}
N 1380 -40 1340 -40 {}
N 1420 -40 1520 -40 {}
N 1720 -320 1720 -230 {}
N 1720 -230 1720 -200 {}
N 1720 260 1720 150 {}
N 1720 150 1720 120 {}
N 1720 -170 1720 -40 {}
N 1720 -40 1720 90 {}
N 1680 -200 1680 -40 {}
N 1680 -40 1680 120 {}
N 1680 -40 1640 -40 {}
N 1720 -40 1820 -40 {}
N -300 -320 20 -320 {}
N 20 -320 420 -320 {}
N 420 -320 660 -320 {}
N 660 -320 1060 -320 {}
N 1060 -320 1420 -320 {}
N 1420 -320 1720 -320 {}
N -300 260 20 260 {}
N 20 260 1060 260 {}
N 1060 260 1420 260 {}
N 1420 260 1720 260 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -200 0 1 {name=MPX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 120 0 1 {name=MNX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -200 0 1 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=MPX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 1 {name=MNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 120 0 0 {name=MNX2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPQ l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 120 0 0 {name=MNQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -200 0 0 {name=MPQB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 120 0 0 {name=MNQB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 110 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 260 -100 0 0 {name=l3 sig_type=std_logic lab=N1}
C {lab_wire.sym} 900 -100 0 0 {name=l4 sig_type=std_logic lab=N2}
C {lab_pin.sym} -240 -40 0 1 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 1140 -100 0 1 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 1340 -40 0 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1640 -40 0 0 {name=l8 sig_type=std_logic lab=N2}
