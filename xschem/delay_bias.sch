v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_bias: VCTRL -> VBN, VBP. The N diode's current is a share of the reference current IB, I_ref x (1 + 0.6 s_p + 0.6 s_n):} -260 -640 0 0 0.2 0.2 {}
T {a fixed share plus two differential pairs that each steer 0.6 I_ref, the P pair over the lower half of the control swing} -260 -615 0 0 0.2 0.2 {}
T {(VCTRL against VREFL = 0.3 VDD), the N pair over the upper half (against VREFH = 0.62 VDD). At either rail every pair is} -260 -590 0 0 0.2 0.2 {}
T {fully steered, so the line's delay range is a fixed current ratio (2.2) at every corner (R2). VBP is a P diode carrying} -260 -565 0 0 0.2 0.2 {}
T {a copy of the N diode's current; both diodes are a quarter of the cell's starving sources, so the cell runs at 4x.} -260 -540 0 0 0.2 0.2 {}
C {ipin.sym} -260 -250 0 0 {name=p_IB lab=IB}
C {ipin.sym} -260 20 0 0 {name=p_VCTRL lab=VCTRL}
C {opin.sym} 1700 -160 0 0 {name=p_VBN lab=VBN}
C {opin.sym} 1700 -230 0 0 {name=p_VBP lab=VBP}
C {opin.sym} 1700 150 0 0 {name=p_VBNV lab=VBNV}
C {opin.sym} 1700 290 0 0 {name=p_VBPV lab=VBPV}
C {iopin.sym} -260 -420 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -260 420 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPR l=1u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5u/1u ng=5: reference diode, I_ref in 5 fingers} 45 -310 0 0 0.12 0.12 {}
N 20 -330 20 -420 {lab=VDD}
N 20 -300 45 -300 {lab=VDD}
N 45 -300 45 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -300 0 0 {name=MPA l=1u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5u/1u ng=5: fixed share, 1 x I_ref} 205 -310 0 0 0.12 0.12 {}
N 180 -330 180 -420 {lab=VDD}
N 180 -300 205 -300 {lab=VDD}
N 205 -300 205 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=MPT l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3u/1u: P pair tail, 0.6 I_ref} 365 -310 0 0 0.12 0.12 {}
N 340 -330 340 -420 {lab=VDD}
N 340 -300 365 -300 {lab=VDD}
N 365 -300 365 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MPN l=1u w=3u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3u/1u: N pair tail copy, 0.6 I_ref} 605 -310 0 0 0.12 0.12 {}
N 580 -330 580 -420 {lab=VDD}
N 580 -300 605 -300 {lab=VDD}
N 605 -300 605 -420 {lab=VDD}
N 20 -270 20 -250 {lab=IB}
N -260 -250 -40 -250 {lab=IB}
N -40 -250 20 -250 {lab=IB}
N -20 -300 -40 -300 {lab=IB}
N -40 -300 -40 -360 {lab=IB}
N -40 -360 -40 -250 {lab=IB}
N 140 -300 140 -360 {lab=IB}
N 300 -300 300 -360 {lab=IB}
N 540 -300 540 -360 {lab=IB}
N -40 -360 140 -360 {lab=IB}
N 140 -360 300 -360 {lab=IB}
N 300 -360 540 -360 {lab=IB}
C {lab_pin.sym} 180 -270 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -80 0 0 {name=M1P l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/0.5u ng=4: P pair, VCTRL side; moderate inversion for a +-0.2 V span} -200 -40 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -80 0 1 {name=M2P l=0.5u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M1P, VREFL side: its current goes to VBN} 430 -40 0 0 0.12 0.12 {}
N 340 -270 340 -160 {lab=TP}
N 280 -160 340 -160 {lab=TP}
N 340 -160 380 -160 {lab=TP}
N 280 -160 280 -110 {lab=TP}
N 380 -160 380 -110 {lab=TP}
N 280 -80 305 -80 {lab=TP}
N 305 -80 305 -160 {lab=TP}
N 380 -80 355 -80 {lab=TP}
N 355 -80 355 -160 {lab=TP}
N 280 -160 305 -160 {lab=TP}
N 355 -160 380 -160 {lab=TP}
N 240 -80 200 20 {lab=VCTRL}
N -260 20 200 20 {lab=VCTRL}
N 280 -50 280 420 {lab=VSS}
C {lab_pin.sym} 420 -80 0 0 {name=l2 sig_type=std_logic lab=VREFL}
C {lab_pin.sym} 380 -40 0 0 {name=l3 sig_type=std_logic lab=VBN}
N 380 -50 380 -40 {lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 300 0 0 {name=MND l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u ng=2: N diode for the N pair's tail} 585 340 0 0 0.12 0.12 {}
N 560 330 560 420 {lab=VSS}
N 560 300 585 300 {lab=VSS}
N 585 300 585 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=MNT l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u ng=2: N pair tail, 0.6 I_ref} 805 340 0 0 0.12 0.12 {}
N 780 330 780 420 {lab=VSS}
N 780 300 805 300 {lab=VSS}
N 805 300 805 420 {lab=VSS}
N 580 -270 580 200 {lab=ND}
N 580 200 560 200 {lab=ND}
N 560 200 560 270 {lab=ND}
N 560 270 560 200 {}
N 520 300 520 360 {lab=ND}
N 520 360 740 360 {lab=ND}
N 740 300 740 360 {lab=ND}
N 560 200 500 200 {lab=ND}
N 500 200 500 360 {lab=ND}
N 500 360 520 360 {lab=ND}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=M1N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/0.5u ng=2: N pair, VCTRL side: its current goes to VBN through MPA1/MPA2} 560 60 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 1 {name=M2N l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1N, VREFH side (to VDD)} 870 140 0 0 0.12 0.12 {}
N 780 270 780 170 {lab=TN}
N 720 170 780 170 {lab=TN}
N 780 170 820 170 {lab=TN}
N 720 170 720 130 {lab=TN}
N 820 170 820 130 {lab=TN}
N 720 100 745 100 {lab=VSS}
C {lab_pin.sym} 745 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 820 100 795 100 {lab=VSS}
N 795 100 795 130 {lab=VSS}
C {lab_pin.sym} 795 130 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 680 100 640 100 {lab=VCTRL}
N 640 100 640 20 {lab=VCTRL}
N 200 20 640 20 {lab=VCTRL}
C {lab_pin.sym} 860 100 0 0 {name=l6 sig_type=std_logic lab=VREFH}
N 820 70 820 30 {lab=VDD}
C {lab_pin.sym} 820 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=MPA1 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: P diode of the N pair's output} 1005 -310 0 0 0.12 0.12 {}
N 980 -330 980 -420 {lab=VDD}
N 980 -300 1005 -300 {lab=VDD}
N 1005 -300 1005 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -300 0 0 {name=MPA2 l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: its copy into VBN} 1165 -310 0 0 0.12 0.12 {}
N 1140 -330 1140 -420 {lab=VDD}
N 1140 -300 1165 -300 {lab=VDD}
N 1165 -300 1165 -420 {lab=VDD}
N 720 70 720 -200 {lab=PA}
N 720 -200 980 -200 {lab=PA}
N 980 -270 980 -200 {lab=PA}
N 940 -300 940 -360 {lab=PA}
N 1100 -300 1100 -360 {lab=PA}
N 940 -360 1100 -360 {lab=PA}
N 980 -200 1010 -200 {lab=PA}
N 1010 -200 1010 -360 {lab=PA}
N 1010 -360 1100 -360 {lab=PA}
C {lab_pin.sym} 1140 -270 0 0 {name=l8 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MDN l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.26u: VBN diode, a quarter of the cell's N source (4u): the cell runs at 4x} 1165 340 0 0 0.12 0.12 {}
N 1140 330 1140 420 {lab=VSS}
N 1140 300 1165 300 {lab=VSS}
N 1165 300 1165 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MCN l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.26u: copy of MDN into the VBP diode} 1325 340 0 0 0.12 0.12 {}
N 1300 330 1300 420 {lab=VSS}
N 1300 300 1325 300 {lab=VSS}
N 1325 300 1325 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MDP l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/0.26u: VBP diode, one 2u finger of the cell's P source (8u ng=4): 4x} 1325 -310 0 0 0.12 0.12 {}
N 1300 -330 1300 -420 {lab=VDD}
N 1300 -300 1325 -300 {lab=VDD}
N 1325 -300 1325 -420 {lab=VDD}
N 1140 270 1140 200 {lab=VBN}
N 1140 200 1080 200 {lab=VBN}
N 1080 200 1080 300 {lab=VBN}
N 1080 300 1100 300 {lab=VBN}
N 1260 300 1240 360 {lab=VBN}
N 1240 360 1080 360 {lab=VBN}
N 1080 360 1080 300 {lab=VBN}
N 1140 200 1140 -160 {lab=VBN}
N 1140 -160 1580 -160 {lab=VBN}
N 1580 -160 1700 -160 {lab=VBN}
C {lab_pin.sym} 1140 -100 0 0 {name=l9 sig_type=std_logic lab=VBN}
N 1300 270 1300 -230 {lab=VBP}
N 1300 -270 1300 -230 {lab=VBP}
N 1260 -300 1240 -300 {lab=VBP}
N 1240 -300 1240 -230 {lab=VBP}
N 1240 -230 1300 -230 {lab=VBP}
N 1300 -230 1640 -230 {lab=VBP}
N 1640 -230 1700 -230 {lab=VBP}
C {sg13g2_pr/rhigh.sym} 1440 -100 0 0 {name=R1 w=0.5u l=114u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5u/114u rhigh: VREFH = 0.62 VDD} 1470 -110 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1440 40 0 0 {name=R2 w=0.5u l=96u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5u/96u: VREFL = 0.30 VDD} 1470 30 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1440 180 0 0 {name=R3 w=0.5u l=90u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5u/90u; ~3 uA through the three} 1470 170 0 0 0.12 0.12 {}
N 1440 -130 1440 -420 {lab=VDD}
N 1440 -70 1440 10 {lab=VREFH}
N 1440 70 1440 150 {lab=VREFL}
N 1440 210 1440 420 {lab=VSS}
C {lab_pin.sym} 1440 -50 0 0 {name=l10 sig_type=std_logic lab=VREFH}
C {lab_pin.sym} 1440 90 0 0 {name=l11 sig_type=std_logic lab=VREFL}
N -260 -420 20 -420 {lab=VDD}
N 20 -420 45 -420 {lab=VDD}
N 45 -420 180 -420 {lab=VDD}
N 180 -420 205 -420 {lab=VDD}
N 205 -420 340 -420 {lab=VDD}
N 340 -420 365 -420 {lab=VDD}
N 365 -420 580 -420 {lab=VDD}
N 580 -420 605 -420 {lab=VDD}
N 605 -420 980 -420 {lab=VDD}
N 980 -420 1005 -420 {lab=VDD}
N 1005 -420 1140 -420 {lab=VDD}
N 1140 -420 1165 -420 {lab=VDD}
N 1165 -420 1300 -420 {lab=VDD}
N 1300 -420 1325 -420 {lab=VDD}
N 1325 -420 1440 -420 {lab=VDD}
N -260 420 280 420 {lab=VSS}
N 280 420 560 420 {lab=VSS}
N 560 420 585 420 {lab=VSS}
N 585 420 780 420 {lab=VSS}
N 780 420 805 420 {lab=VSS}
N 805 420 1140 420 {lab=VSS}
N 1140 420 1165 420 {lab=VSS}
N 1165 420 1300 420 {lab=VSS}
N 1300 420 1325 420 {lab=VSS}
N 1325 420 1440 420 {lab=VSS}
C {sg13g2_pr/rhigh.sym} 1580 60 0 0 {name=RFN w=0.5u l=3.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {0.5u/3.7u rhigh, ~10 kOhm: VBN to VBNV; with the Vernier's ~5 pF of gates, ~50 ns: outside the loop's ~7 ns, and small enough that the Vernier's switching leaves VBNV within ~1 mV of VBN} 1610 50 0 0 0.12 0.12 {}
C {sg13g2_pr/rhigh.sym} 1640 200 0 0 {name=RFP w=0.5u l=3.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as RFN: VBP to VBPV} 1670 190 0 0 0.12 0.12 {}
N 1580 -160 1580 30 {lab=VBN}
N 1580 90 1580 150 {lab=VBNV}
N 1580 150 1700 150 {lab=VBNV}
N 1640 -230 1640 170 {lab=VBP}
N 1640 170 1640 170 {lab=VBP}
N 1640 230 1640 290 {lab=VBPV}
N 1640 290 1700 290 {lab=VBPV}
T {RFN, RFP: the Vernier's and the event path's cells switch at the event rate and sit on these copies.} 1160 480 0 0 0.15 0.15 {}
