v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start_latch -- edge-set START latch of the konvernier TDC (IHP SG13G2, sg13_lv)} -400 -200 0 0 0.3 0.3 {}
T {On EVENT rising: START <= READY OR START. CLR=1 clears START and holds it clear.} -400 -175 0 0 0.3 0.3 {}
T {Pulse-set latch: a one-shot (EVENT AND delayed-inverted EVENT AND READY) sets an} -400 -150 0 0 0.3 0.3 {}
T {OAI21 latch; the OAI's single pull-up PMOS drives START directly (2 gates EVENT->START).} -400 -125 0 0 0.3 0.3 {}
T {A long EVENT makes one pulse only; the sequencer keeps READY=0 whenever CLR=1.} -400 -100 0 0 0.3 0.3 {}
T {16 transistors.} -400 -75 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=EVENT}
C {ipin.sym} -400 70 0 0 {name=p2 lab=READY}
C {ipin.sym} -400 100 0 0 {name=p3 lab=CLR}
C {opin.sym} -400 130 0 0 {name=p4 lab=START}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MD1P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=EVD}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=EVENT}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {one-shot delay PMOS: restores EVD after EVENT falls (not timed)} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MD1N l=0.7u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=EVD}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=EVENT}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {one-shot delay NMOS: weak long device, slow EVD fall: ~0.29 ns set pulse (>> set time)} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=EVENT}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {NAND3 pull-up: only restores SB after the pulse, minimum-ish} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 60 0 0 {name=MS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=EVD}
C {lab_pin.sym} 1480 30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {NAND3 pull-up (EVD input)} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=SB}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=READY}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {NAND3 pull-up (READY input)} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MS1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=SB}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=EVENT}
C {lab_pin.sym} 640 290 0 0 {name=l23 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {NAND3 stack top: EVENT arrives last, next to the output for speed; 3-stack, wide} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MS2N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=EVD}
C {lab_pin.sym} 1060 290 0 0 {name=l27 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {NAND3 stack middle (EVD, high before the edge)} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MS3N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {NAND3 stack bottom (READY, static)} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MQ1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=START}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=SB}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {OAI21 set device: one wide PMOS drives START (~6 fF) with a ~31 ps (10-90) edge} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 460 0 0 {name=MQ2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=START}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=NQP}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {OAI21 hold pull-up, CLR input: keeper strength only} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MQ3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=NQP}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {OAI21 hold pull-up, feedback input: keeper strength only} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MQ1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=START}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=NQN}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {OAI21 pull-down enable (SB high outside the pulse)} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=MQ2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l49 sig_type=std_logic lab=NQN}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 220 690 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {OAI21 clear: discharges START quickly on CLR} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MQ3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l53 sig_type=std_logic lab=NQN}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=QB}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {OAI21 hold-low keeper (QB high when START low)} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MFP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l57 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=START}
C {lab_pin.sym} 1060 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {feedback inverter: small, keeps the START load low} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=MFN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=START}
C {lab_pin.sym} 1480 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {feedback inverter NMOS} 1520 585 0 0 0.18 0.18 {}
