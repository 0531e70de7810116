v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state phase-frequency detector for the konvernier DLLs (IHP SG13G2, sg13_lv).} -400 -200 0 0 0.3 0.3 {}
T {Two static D=1 flip-flops, clocked by A (UP side) and by B (DN side). RB = not(QU and QD)} -400 -175 0 0 0.3 0.3 {}
T {clears both. Master: MB = not((CKB or M) and RB and RSTB), M = not MB.} -400 -150 0 0 0.3 0.3 {}
T {Slave: Q = not((CKB and QN) or MB), QN = not Q. The reset loop RB -> RBD -> MB -> Q -> RB has} -400 -125 0 0 0.3 0.3 {}
T {one single-device transition per gate (P, N, P); two inverters RB -> RBD add the short} -400 -100 0 0 0.3 0.3 {}
T {delay that keeps the lagging pulse full-swing (pulse width ~ loop delay).} -400 -75 0 0 0.3 0.3 {}
T {Outputs from QN: TG-INV to UP and INV-INV to UPB (equal delay), tied by weak} -400 -50 0 0 0.3 0.3 {}
T {cross-coupled inverters so each pair crosses together. UP and DN sides are identical.} -400 -25 0 0 0.3 0.3 {}
T {RST=1 holds both flip-flops cleared (UP=DN=0).} -400 0 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=A}
C {ipin.sym} -400 70 0 0 {name=p2 lab=B}
C {ipin.sym} -400 100 0 0 {name=p3 lab=RST}
C {opin.sym} -400 130 0 0 {name=p4 lab=UP}
C {opin.sym} -400 160 0 0 {name=p5 lab=UPB}
C {opin.sym} -400 190 0 0 {name=p6 lab=DN}
C {opin.sym} -400 220 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 250 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MuCKP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {clock inverter P: 2x N for a mid-rail threshold} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MuCKN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {clock inverter N: drives ~4 um of latch gates; sets part of clock-to-output} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MuMNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 1060 90 0 0 {name=l11 sig_type=std_logic lab=nm1u}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {CKB leg of the 3-stack: only re-arms MB=0 after CK falls, small} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MuMNM l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=mu}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=nm1u}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M hold leg: keeps MB=0 while CK high, small} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MuMNR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=nm1u}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 220 290 0 0 {name=l19 sig_type=std_logic lab=nm2u}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {RB series device; 2x the legs as it is in a 3-stack} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MuMNE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=nm2u}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 640 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {RSTB foot of the 3-stack; as RB device} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MuMPR l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l25 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 1060 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {RB low pulls MB high: first edge of the reset loop, wide} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=MuMPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 290 0 0 {name=l29 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1480 230 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {RST=1 forces MB high; static control, small} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MuMPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=pmu}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {CKB/M series pull-up: holds MB=1 after reset while CK high, small} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 460 0 0 {name=MuMPM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=mu}
C {lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=pmu}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {as the CKB pull-up} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MuMIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=mu}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {M inverter P: 2x N} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MuMIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=mu}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {M inverter N: hold path only, minimum load on MB; M must fall before RB rises} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MuSNB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 sig_type=std_logic lab=qu}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 220 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MB high pulls Q low: second edge of the reset loop, wide} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MuSNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l53 sig_type=std_logic lab=qu}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {CKB/QN hold stack keeps Q=0 while CK low; small} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MuSNQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l57 sig_type=std_logic lab=nsu}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 1060 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as the CKB hold device} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 660 0 0 {name=MuSPB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l61 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=mbu}
C {lab_pin.sym} 1480 630 0 0 {name=l63 sig_type=std_logic lab=psu}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MB series P of the set path (CK rise -> Q rise); wide 2-stack} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MuSPC l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l65 sig_type=std_logic lab=psu}
C {lab_pin.sym} 180 860 0 1 {name=l66 sig_type=std_logic lab=ckbu}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {CKB low sets Q: clock-to-Q device, same width as its series partner} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 860 0 0 {name=MuSPQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=l69 sig_type=std_logic lab=psu}
C {lab_pin.sym} 600 860 0 1 {name=l70 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 640 830 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 860 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {QN hold leg keeps Q=1 while CK low; small} 680 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 860 0 0 {name=MuQP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 0 {name=l73 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 1020 860 0 1 {name=l74 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1060 830 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 860 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {QN inverter P: 2x N; QN drives ~4.5 um of output-path gates} 1100 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 860 0 0 {name=MuQN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l77 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 1440 860 0 1 {name=l78 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1480 890 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 860 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {QN inverter N: isolates Q (reset-loop node) from the output drivers} 1520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=MuTN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=tu}
C {lab_pin.sym} 180 1060 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1090 0 0 {name=l83 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 220 1060 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {TG N half: sized so TG + UP driver matches the two-inverter UPB path} 260 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1060 0 0 {name=MuTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1090 0 0 {name=l85 sig_type=std_logic lab=tu}
C {lab_pin.sym} 600 1060 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1030 0 0 {name=l87 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 640 1060 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {TG P half: equal to N so the TG passes both edges alike} 680 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MuOP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l89 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 1060 0 1 {name=l90 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1060 1030 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1060 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {UP driver P: 2x N for equal edges} 1100 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1060 0 0 {name=MuON l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l93 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1440 1060 0 1 {name=l94 sig_type=std_logic lab=tu}
C {lab_pin.sym} 1480 1090 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1060 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {UP driver N: pump switch gate ~2 um plus wire, ~5 fF} 1520 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1260 0 0 {name=MuB1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l97 sig_type=std_logic lab=bu}
C {lab_pin.sym} 180 1260 0 1 {name=l98 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 220 1230 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1260 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {first inverter P: 2x N} 260 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1260 0 0 {name=MuB1N l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l101 sig_type=std_logic lab=bu}
C {lab_pin.sym} 600 1260 0 1 {name=l102 sig_type=std_logic lab=qnu}
C {lab_pin.sym} 640 1290 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1260 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {first inverter N: half the driver (fan-out 2)} 680 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1260 0 0 {name=MuB2P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l105 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1020 1260 0 1 {name=l106 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1060 1230 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1260 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {UPB driver P: same as the UP driver} 1100 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1260 0 0 {name=MuB2N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 0 {name=l109 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1440 1260 0 1 {name=l110 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1480 1290 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1260 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {UPB driver N: same as the UP driver, same load} 1520 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1460 0 0 {name=MuXAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l113 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 180 1460 0 1 {name=l114 sig_type=std_logic lab=UP}
C {lab_pin.sym} 220 1430 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1460 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {aligner P: 2x N} 260 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1460 0 0 {name=MuXAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 0 {name=l117 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 600 1460 0 1 {name=l118 sig_type=std_logic lab=UP}
C {lab_pin.sym} 640 1490 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1460 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {aligner N: ~1/3 of the driver, trims skew without fighting the driver} 680 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1460 0 0 {name=MuXBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1490 0 0 {name=l121 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1020 1460 0 1 {name=l122 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1060 1430 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1460 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {aligner P: 2x N} 1100 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1460 0 0 {name=MuXBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 0 {name=l125 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1440 1460 0 1 {name=l126 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1480 1490 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1460 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {aligner N: same as the other aligner (symmetric pair)} 1520 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=MdCKP l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1690 0 0 {name=l129 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 180 1660 0 1 {name=l130 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 1630 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1660 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {clock inverter P: 2x N for a mid-rail threshold} 260 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1660 0 0 {name=MdCKN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l133 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 600 1660 0 1 {name=l134 sig_type=std_logic lab=B}
C {lab_pin.sym} 640 1690 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1660 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {clock inverter N: drives ~4 um of latch gates; sets part of clock-to-output} 680 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=MdMNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l137 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1020 1660 0 1 {name=l138 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 1060 1690 0 0 {name=l139 sig_type=std_logic lab=nm1d}
C {lab_pin.sym} 1060 1660 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {CKB leg of the 3-stack: only re-arms MB=0 after CK falls, small} 1100 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1660 0 0 {name=MdMNM l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l141 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1440 1660 0 1 {name=l142 sig_type=std_logic lab=md}
C {lab_pin.sym} 1480 1690 0 0 {name=l143 sig_type=std_logic lab=nm1d}
C {lab_pin.sym} 1480 1660 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {M hold leg: keeps MB=0 while CK high, small} 1520 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1860 0 0 {name=MdMNR l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l145 sig_type=std_logic lab=nm1d}
C {lab_pin.sym} 180 1860 0 1 {name=l146 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 220 1890 0 0 {name=l147 sig_type=std_logic lab=nm2d}
C {lab_pin.sym} 220 1860 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {RB series device; 2x the legs as it is in a 3-stack} 260 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1860 0 0 {name=MdMNE l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l149 sig_type=std_logic lab=nm2d}
C {lab_pin.sym} 600 1860 0 1 {name=l150 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 640 1890 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1860 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {RSTB foot of the 3-stack; as RB device} 680 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1860 0 0 {name=MdMPR l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l153 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1020 1860 0 1 {name=l154 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 1060 1830 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1860 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {RB low pulls MB high: first edge of the reset loop, wide} 1100 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1860 0 0 {name=MdMPE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 0 {name=l157 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1440 1860 0 1 {name=l158 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1480 1830 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1860 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {RST=1 forces MB high; static control, small} 1520 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2060 0 0 {name=MdMPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2090 0 0 {name=l161 sig_type=std_logic lab=pmd}
C {lab_pin.sym} 180 2060 0 1 {name=l162 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 220 2030 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2060 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {CKB/M series pull-up: holds MB=1 after reset while CK high, small} 260 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2060 0 0 {name=MdMPM l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2090 0 0 {name=l165 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 600 2060 0 1 {name=l166 sig_type=std_logic lab=md}
C {lab_pin.sym} 640 2030 0 0 {name=l167 sig_type=std_logic lab=pmd}
C {lab_pin.sym} 640 2060 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {as the CKB pull-up} 680 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2060 0 0 {name=MdMIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2090 0 0 {name=l169 sig_type=std_logic lab=md}
C {lab_pin.sym} 1020 2060 0 1 {name=l170 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1060 2030 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2060 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {M inverter P: 2x N} 1100 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2060 0 0 {name=MdMIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 0 {name=l173 sig_type=std_logic lab=md}
C {lab_pin.sym} 1440 2060 0 1 {name=l174 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1480 2090 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2060 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {M inverter N: hold path only, minimum load on MB; M must fall before RB rises} 1520 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2260 0 0 {name=MdSNB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2230 0 0 {name=l177 sig_type=std_logic lab=qd}
C {lab_pin.sym} 180 2260 0 1 {name=l178 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 220 2290 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2260 0 0 {name=l180 sig_type=std_logic lab=VSS}
T {MB high pulls Q low: second edge of the reset loop, wide} 260 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2260 0 0 {name=MdSNC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2230 0 0 {name=l181 sig_type=std_logic lab=qd}
C {lab_pin.sym} 600 2260 0 1 {name=l182 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 640 2290 0 0 {name=l183 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 640 2260 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {CKB/QN hold stack keeps Q=0 while CK low; small} 680 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2260 0 0 {name=MdSNQ l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2230 0 0 {name=l185 sig_type=std_logic lab=nsd}
C {lab_pin.sym} 1020 2260 0 1 {name=l186 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 1060 2290 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2260 0 0 {name=l188 sig_type=std_logic lab=VSS}
T {as the CKB hold device} 1100 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 2260 0 0 {name=MdSPB l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 2290 0 0 {name=l189 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1440 2260 0 1 {name=l190 sig_type=std_logic lab=mbd}
C {lab_pin.sym} 1480 2230 0 0 {name=l191 sig_type=std_logic lab=psd}
C {lab_pin.sym} 1480 2260 0 0 {name=l192 sig_type=std_logic lab=VDD}
T {MB series P of the set path (CK rise -> Q rise); wide 2-stack} 1520 2185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2460 0 0 {name=MdSPC l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2490 0 0 {name=l193 sig_type=std_logic lab=psd}
C {lab_pin.sym} 180 2460 0 1 {name=l194 sig_type=std_logic lab=ckbd}
C {lab_pin.sym} 220 2430 0 0 {name=l195 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2460 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {CKB low sets Q: clock-to-Q device, same width as its series partner} 260 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2460 0 0 {name=MdSPQ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2490 0 0 {name=l197 sig_type=std_logic lab=psd}
C {lab_pin.sym} 600 2460 0 1 {name=l198 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 640 2430 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 2460 0 0 {name=l200 sig_type=std_logic lab=VDD}
T {QN hold leg keeps Q=1 while CK low; small} 680 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2460 0 0 {name=MdQP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 0 {name=l201 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 1020 2460 0 1 {name=l202 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1060 2430 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2460 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {QN inverter P: 2x N; QN drives ~4.5 um of output-path gates} 1100 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2460 0 0 {name=MdQN l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2430 0 0 {name=l205 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 1440 2460 0 1 {name=l206 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1480 2490 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2460 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {QN inverter N: isolates Q (reset-loop node) from the output drivers} 1520 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2660 0 0 {name=MdTN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2630 0 0 {name=l209 sig_type=std_logic lab=td}
C {lab_pin.sym} 180 2660 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2690 0 0 {name=l211 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 220 2660 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {TG N half: sized so TG + DN driver matches the two-inverter DNB path} 260 2585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 2660 0 0 {name=MdTP l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 2690 0 0 {name=l213 sig_type=std_logic lab=td}
C {lab_pin.sym} 600 2660 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2630 0 0 {name=l215 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 640 2660 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {TG P half: equal to N so the TG passes both edges alike} 680 2585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2660 0 0 {name=MdOP l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 0 {name=l217 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 2660 0 1 {name=l218 sig_type=std_logic lab=td}
C {lab_pin.sym} 1060 2630 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2660 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {DN driver P: 2x N for equal edges} 1100 2585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2660 0 0 {name=MdON l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2630 0 0 {name=l221 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1440 2660 0 1 {name=l222 sig_type=std_logic lab=td}
C {lab_pin.sym} 1480 2690 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2660 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {DN driver N: pump switch gate ~2 um plus wire, ~5 fF} 1520 2585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2860 0 0 {name=MdB1P l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2890 0 0 {name=l225 sig_type=std_logic lab=bd}
C {lab_pin.sym} 180 2860 0 1 {name=l226 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 220 2830 0 0 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2860 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {first inverter P: 2x N} 260 2785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2860 0 0 {name=MdB1N l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2830 0 0 {name=l229 sig_type=std_logic lab=bd}
C {lab_pin.sym} 600 2860 0 1 {name=l230 sig_type=std_logic lab=qnd}
C {lab_pin.sym} 640 2890 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2860 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {first inverter N: half the driver (fan-out 2)} 680 2785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2860 0 0 {name=MdB2P l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 2890 0 0 {name=l233 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1020 2860 0 1 {name=l234 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1060 2830 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2860 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {DNB driver P: same as the DN driver} 1100 2785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2860 0 0 {name=MdB2N l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2830 0 0 {name=l237 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1440 2860 0 1 {name=l238 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1480 2890 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2860 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {DNB driver N: same as the DN driver, same load} 1520 2785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3060 0 0 {name=MdXAP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l241 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 180 3060 0 1 {name=l242 sig_type=std_logic lab=DN}
C {lab_pin.sym} 220 3030 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3060 0 0 {name=l244 sig_type=std_logic lab=VDD}
T {aligner P: 2x N} 260 2985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3060 0 0 {name=MdXAN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3030 0 0 {name=l245 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 600 3060 0 1 {name=l246 sig_type=std_logic lab=DN}
C {lab_pin.sym} 640 3090 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3060 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {aligner N: ~1/3 of the driver, trims skew without fighting the driver} 680 2985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3060 0 0 {name=MdXBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l249 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1020 3060 0 1 {name=l250 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1060 3030 0 0 {name=l251 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3060 0 0 {name=l252 sig_type=std_logic lab=VDD}
T {aligner P: 2x N} 1100 2985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3060 0 0 {name=MdXBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3030 0 0 {name=l253 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1440 3060 0 1 {name=l254 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 1480 3090 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3060 0 0 {name=l256 sig_type=std_logic lab=VSS}
T {aligner N: same as the other aligner (symmetric pair)} 1520 2985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3260 0 0 {name=MRN1U l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3230 0 0 {name=l257 sig_type=std_logic lab=rb}
C {lab_pin.sym} 180 3260 0 1 {name=l258 sig_type=std_logic lab=qu}
C {lab_pin.sym} 220 3290 0 0 {name=l259 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 220 3260 0 0 {name=l260 sig_type=std_logic lab=VSS}
T {stack 1 top (QU): RB fall starts the reset, 2-stack so 2x a single N} 260 3185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3260 0 0 {name=MRN1D l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3230 0 0 {name=l261 sig_type=std_logic lab=nr1}
C {lab_pin.sym} 600 3260 0 1 {name=l262 sig_type=std_logic lab=qd}
C {lab_pin.sym} 640 3290 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3260 0 0 {name=l264 sig_type=std_logic lab=VSS}
T {stack 1 bottom (QD)} 680 3185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3260 0 0 {name=MRN2D l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3230 0 0 {name=l265 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 3260 0 1 {name=l266 sig_type=std_logic lab=qd}
C {lab_pin.sym} 1060 3290 0 0 {name=l267 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1060 3260 0 0 {name=l268 sig_type=std_logic lab=VSS}
T {stack 2 top (QD), mirror of stack 1} 1100 3185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3260 0 0 {name=MRN2U l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3230 0 0 {name=l269 sig_type=std_logic lab=nr2}
C {lab_pin.sym} 1440 3260 0 1 {name=l270 sig_type=std_logic lab=qu}
C {lab_pin.sym} 1480 3290 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3260 0 0 {name=l272 sig_type=std_logic lab=VSS}
T {stack 2 bottom (QU), mirror of stack 1} 1520 3185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3460 0 0 {name=MRPU l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3490 0 0 {name=l273 sig_type=std_logic lab=rb}
C {lab_pin.sym} 180 3460 0 1 {name=l274 sig_type=std_logic lab=qu}
C {lab_pin.sym} 220 3430 0 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3460 0 0 {name=l276 sig_type=std_logic lab=VDD}
T {QU low ends the reset: third edge of the loop, wide single P} 260 3385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 3460 0 0 {name=MRPD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 3490 0 0 {name=l277 sig_type=std_logic lab=rb}
C {lab_pin.sym} 600 3460 0 1 {name=l278 sig_type=std_logic lab=qd}
C {lab_pin.sym} 640 3430 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 3460 0 0 {name=l280 sig_type=std_logic lab=VDD}
T {QD low ends the reset: same as QU} 680 3385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3460 0 0 {name=MRD1P l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3490 0 0 {name=l281 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1020 3460 0 1 {name=l282 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1060 3430 0 0 {name=l283 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3460 0 0 {name=l284 sig_type=std_logic lab=VDD}
T {delay inverter 1 P: 2x N} 1100 3385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3460 0 0 {name=MRD1N l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3430 0 0 {name=l285 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 1440 3460 0 1 {name=l286 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1480 3490 0 0 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3460 0 0 {name=l288 sig_type=std_logic lab=VSS}
T {delay inverter 1 N: light load on RB, sets part of the reset delay} 1520 3385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 3660 0 0 {name=MRD2P l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3690 0 0 {name=l289 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 180 3660 0 1 {name=l290 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 220 3630 0 0 {name=l291 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 3660 0 0 {name=l292 sig_type=std_logic lab=VDD}
T {delay inverter 2 P: 2x N, its rise ends the reset} 260 3585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 3660 0 0 {name=MRD2N l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 3630 0 0 {name=l293 sig_type=std_logic lab=rbd}
C {lab_pin.sym} 600 3660 0 1 {name=l294 sig_type=std_logic lab=rd1}
C {lab_pin.sym} 640 3690 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3660 0 0 {name=l296 sig_type=std_logic lab=VSS}
T {delay inverter 2 N: drives both masters' reset devices (~8 um gate)} 680 3585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3660 0 0 {name=MRSP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 3690 0 0 {name=l297 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1020 3660 0 1 {name=l298 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1060 3630 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3660 0 0 {name=l300 sig_type=std_logic lab=VDD}
T {RST inverter P: 2x N} 1100 3585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 3660 0 0 {name=MRSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 3630 0 0 {name=l301 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1440 3660 0 1 {name=l302 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1480 3690 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3660 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {RST inverter N: static control, small} 1520 3585 0 0 0.18 0.18 {}
