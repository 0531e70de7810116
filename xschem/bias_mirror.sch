v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: IBIAS (20 uA into the macro) -> branch currents sunk from each block's reference pin.} -400 -200 0 0 0.3 0.3 {}
T {Unit: 2u/2u N, 5 uA. Every output is made of separate unit instances, so each draws its own mismatch.} -400 -175 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -400 70 0 0 {name=p2 lab=IBF}
C {ipin.sym} -400 100 0 0 {name=p3 lab=IBS}
C {ipin.sym} -400 130 0 0 {name=p4 lab=ICPF}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ICPS}
C {ipin.sym} -400 190 0 0 {name=p6 lab=IBUFF}
C {ipin.sym} -400 220 0 0 {name=p7 lab=IBUFS}
C {iopin.sym} -400 250 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 60 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 90 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {2u/2u diode unit 1 of 4: long L for matching and output resistance, 5 uA each} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {diode unit 2 of 4} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 90 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {diode unit 3 of 4} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MD4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {diode unit 4 of 4} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MIBF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 290 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {unit 1 of 3 for delay_bias of the fast DLL: 15 uA} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MIBF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {unit 2 of 3 for delay_bias of the fast DLL: 15 uA} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MIBF3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {unit 3 of 3 for delay_bias of the fast DLL: 15 uA} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MIBS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {unit 1 of 3 for delay_bias of the slow DLL: 15 uA} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MIBS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {unit 2 of 3 for delay_bias of the slow DLL: 15 uA} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MIBS3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l37 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {unit 3 of 3 for delay_bias of the slow DLL: 15 uA} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=MICPF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l41 sig_type=std_logic lab=ICPF}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 490 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit 1 of 2 for charge pump of the fast DLL: 10 uA} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MICPF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=ICPF}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {unit 2 of 2 for charge pump of the fast DLL: 10 uA} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MICPS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 sig_type=std_logic lab=ICPS}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {unit 1 of 2 for charge pump of the slow DLL: 10 uA} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MICPS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l53 sig_type=std_logic lab=ICPS}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {unit 2 of 2 for charge pump of the slow DLL: 10 uA} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MIBUFF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l57 sig_type=std_logic lab=IBUFF}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {unit 1 of 2 for pump buffer of the fast DLL: 10 uA} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=MIBUFF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l61 sig_type=std_logic lab=IBUFF}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {unit 2 of 2 for pump buffer of the fast DLL: 10 uA} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 860 0 0 {name=MIBUFS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l65 sig_type=std_logic lab=IBUFS}
C {lab_pin.sym} 180 860 0 1 {name=l66 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 890 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {unit 1 of 2 for pump buffer of the slow DLL: 10 uA} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MIBUFS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l69 sig_type=std_logic lab=IBUFS}
C {lab_pin.sym} 600 860 0 1 {name=l70 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 890 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 860 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {unit 2 of 2 for pump buffer of the slow DLL: 10 uA} 680 785 0 0 0.18 0.18 {}
