v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_bias: VCTRL -> starving current I = I0 + In(VCTRL) - Ip(VCTRL) -> VBN, VBP.} -400 -200 0 0 0.3 0.3 {}
T {In rises above the N threshold, Ip falls to zero below VDD-|VTP|: together the} -400 -175 0 0 0.3 0.3 {}
T {current has gain over the whole control swing (no flat end). SLOW=1 adds a ninth} -400 -150 0 0 0.3 0.3 {}
T {unit to the VBN diode, scaling every cell current by 8/9 = 125/140.625.} -400 -125 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -400 70 0 0 {name=p2 lab=IB}
C {ipin.sym} -400 100 0 0 {name=p3 lab=SLOW}
C {opin.sym} -400 130 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 190 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2u/1u: diode for the 15 uA I0 reference sunk at IB by the bias mirror; long L for matching} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MP0A l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2u/1u x3 (separate instances: I0 = 3 x IB share)} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MP0B l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {as XMP0A} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 60 0 0 {name=MP0C l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1480 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {as XMP0A} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNC l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=NA}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 290 0 0 {name=l19 sig_type=std_logic lab=NS}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {1u/1u: N transconductor, gate VCTRL; near square law so the cell delay, ~1/I, falls near-linearly in VCTRL} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 260 0 0 {name=RN w=0.5e-6 l=2e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=NS}
C {lab_pin.sym} 620 290 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {RN ~1.2 kOhm: light degeneration, keeps In from running away at the top rail} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MPND l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l23 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1020 260 0 1 {name=l24 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {16u/0.5u: P diode that takes In and mirrors it 1:1 into VBN; wide so XMNC keeps headroom at the top rail} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MPNM l=0.5u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l27 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 260 0 1 {name=l28 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 260 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {as XMPND, mirror output} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPC l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l31 sig_type=std_logic lab=PA}
C {lab_pin.sym} 180 460 0 1 {name=l32 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=PS}
C {lab_pin.sym} 220 460 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {1u/2u: weak P transconductor, gate VCTRL: Ip ~13 uA at VCTRL=0, zero above ~0.8 V; gives gain at the bottom rail} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 620 460 0 0 {name=RP w=0.5e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 490 0 0 {name=l36 sig_type=std_logic lab=PS}
T {RP ~0.8 kOhm: light degeneration of XMPC} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=MNPD l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l37 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1020 460 0 1 {name=l38 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1060 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {2u/0.5u: N diode that takes Ip and mirrors it 1:1 out of VBN} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MNPM l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 460 0 1 {name=l42 sig_type=std_logic lab=PA}
C {lab_pin.sym} 1480 490 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as XMNPD, mirror output} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MND1 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l45 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 660 0 1 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 690 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {VBN diode: 8 units of 0.5u/0.26u = one cell's 4u/0.26u starving device (1:1)} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MND2 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l49 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 660 0 1 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit 2} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MND3 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l53 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 660 0 1 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit 3} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=MND4 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l57 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 660 0 1 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 4} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MND5 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 860 0 1 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 890 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 860 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 5} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MND6 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 860 0 1 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 890 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 860 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit 6} 680 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=MND7 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l69 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 860 0 1 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 890 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 860 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {unit 7} 1100 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 860 0 0 {name=MND8 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l73 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 860 0 1 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 890 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 860 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {unit 8} 1520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=MND9 l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l77 sig_type=std_logic lab=ND9}
C {lab_pin.sym} 180 1060 0 1 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 220 1090 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1060 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {ninth unit, switched in by SLOW: the slow line's currents are 8/9 of the fast line's} 260 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1060 0 0 {name=MSW l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l81 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 1060 0 1 {name=l82 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 640 1090 0 0 {name=l83 sig_type=std_logic lab=ND9}
C {lab_pin.sym} 640 1060 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {2u/0.13u: switch for the ninth unit, on-resistance far below the diode's 1/gm} 680 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1060 0 0 {name=MNB l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1030 0 0 {name=l85 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1020 1060 0 1 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1060 1090 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1060 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {4u/0.26u: copy of one cell's N starving device; its current feeds the VBP diode} 1100 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1060 0 0 {name=MPB l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 0 {name=l89 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1440 1060 0 1 {name=l90 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 1030 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1060 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {8u/0.26u: VBP diode = one cell's P starving device, so P and N currents match} 1520 985 0 0 0.18 0.18 {}
