v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sequencer -- end-of-conversion sequencer of the konvernier TDC (IHP SG13G2, sg13_lv)} -400 -200 0 0 0.3 0.3 {}
T {DONE   = SEND AND (FEND OR SENDD), SENDD = SEND delayed ~1 ns on its rise only (timeout)} -400 -175 0 0 0.3 0.3 {}
T {DONEQ  = RSTN AND (SEND OR FEND) AND (DONE OR DONEQ)   (set by DONE, reset when both} -400 -150 0 0 0.3 0.3 {}
T {line ends are low, which the sequence only allows after CLR has cleared them)} -400 -125 0 0 0.3 0.3 {}
T {CAPTURE = DONEQ delayed ~0.5 ns on its rise, falls with DONEQ} -400 -100 0 0 0.3 0.3 {}
T {CLR    = NOT RSTN OR (CAPTURE delayed ~0.8 ns on its rise, two sharpening inverters),} -400 -75 0 0 0.3 0.3 {}
T {falls with CAPTURE} -400 -50 0 0 0.3 0.3 {}
T {READY  = NOT (SEND OR FEND OR CLR)} -400 -25 0 0 0.3 0.3 {}
T {Delays are skewed inverters: a weak long-channel device sets the slow edge, a normal} -400 0 0 0 0.3 0.3 {}
T {device makes the opposite edge fast, so every delay resets quickly. 44 transistors.} -400 25 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=SEND}
C {ipin.sym} -400 70 0 0 {name=p2 lab=FEND}
C {ipin.sym} -400 100 0 0 {name=p3 lab=RSTN}
C {opin.sym} -400 130 0 0 {name=p4 lab=CAPTURE}
C {opin.sym} -400 160 0 0 {name=p5 lab=CLR}
C {opin.sym} -400 190 0 0 {name=p6 lab=READY}
C {iopin.sym} -400 220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 250 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MT1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=TA}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {timeout stage 1 PMOS: fast reset of TA when SEND falls} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MT1N l=1.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=TA}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {timeout stage 1 NMOS: weak long device, slow TA fall (~half of the 1 ns timeout)} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MT2P l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=SENDD}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {timeout stage 2 PMOS: weak long device, slow SENDD rise (other half of the timeout)} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=SENDD}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=TA}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {timeout stage 2 NMOS: fast SENDD fall when SEND falls} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MD1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {DONE OAI21 PMOS (SEND): DONEB = NOT(SEND AND (FEND OR SENDD)); no speed need} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MD2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l21 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 640 230 0 0 {name=l23 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {DONE OAI21 PMOS (FEND), series with SENDD} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MD3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l25 sig_type=std_logic lab=ND1}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=SENDD}
C {lab_pin.sym} 1060 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {DONE OAI21 PMOS (SENDD)} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {DONE OAI21 NMOS (SEND)} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {DONE OAI21 NMOS (FEND)} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MD3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l37 sig_type=std_logic lab=ND2}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=SENDD}
C {lab_pin.sym} 640 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {DONE OAI21 NMOS (SENDD)} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MI1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {DONE inverter PMOS, minimum} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MI1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {DONE inverter NMOS, minimum} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MQ1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l49 sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {DONEQ gate PMOS (RSTN): RSTN=0 forces QB high (DONEQ cleared)} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 660 0 0 {name=MQ2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l53 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 640 630 0 0 {name=l55 sig_type=std_logic lab=NQ1}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {DONEQ gate PMOS (SEND), series with FEND: both line ends low resets DONEQ} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 660 0 0 {name=MQ3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 0 {name=l57 sig_type=std_logic lab=NQ1}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 1060 630 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {DONEQ gate PMOS (FEND)} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 660 0 0 {name=MQ4P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l61 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 1480 630 0 0 {name=l63 sig_type=std_logic lab=NQ2}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {DONEQ gate PMOS (DONE), series with DONEQ} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MQ5P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l65 sig_type=std_logic lab=NQ2}
C {lab_pin.sym} 180 860 0 1 {name=l66 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {DONEQ gate PMOS (DONEQ feedback)} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MQ1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l69 sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 860 0 1 {name=l70 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 640 890 0 0 {name=l71 sig_type=std_logic lab=NQ3}
C {lab_pin.sym} 640 860 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {DONEQ gate NMOS (RSTN), 3-high stack, no speed need} 680 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=MQ2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l73 sig_type=std_logic lab=NQ3}
C {lab_pin.sym} 1020 860 0 1 {name=l74 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 1060 890 0 0 {name=l75 sig_type=std_logic lab=NQ4}
C {lab_pin.sym} 1060 860 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {DONEQ gate NMOS (SEND)} 1100 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 860 0 0 {name=MQ3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 830 0 0 {name=l77 sig_type=std_logic lab=NQ3}
C {lab_pin.sym} 1440 860 0 1 {name=l78 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 1480 890 0 0 {name=l79 sig_type=std_logic lab=NQ4}
C {lab_pin.sym} 1480 860 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {DONEQ gate NMOS (FEND), parallel with SEND} 1520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=MQ4N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=NQ4}
C {lab_pin.sym} 180 1060 0 1 {name=l82 sig_type=std_logic lab=DONE}
C {lab_pin.sym} 220 1090 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1060 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {DONEQ gate NMOS (DONE)} 260 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1060 0 0 {name=MQ5N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l85 sig_type=std_logic lab=NQ4}
C {lab_pin.sym} 600 1060 0 1 {name=l86 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 640 1090 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1060 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {DONEQ gate NMOS (DONEQ feedback), parallel with DONE} 680 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MI2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l89 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 1020 1060 0 1 {name=l90 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1030 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1060 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {DONEQ inverter PMOS, minimum} 1100 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1060 0 0 {name=MI2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1030 0 0 {name=l93 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 1440 1060 0 1 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 1090 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1060 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {DONEQ inverter NMOS, minimum} 1520 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1260 0 0 {name=MC1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l97 sig_type=std_logic lab=CA}
C {lab_pin.sym} 180 1260 0 1 {name=l98 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 220 1230 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1260 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {CAPTURE delay PMOS: fast CA reset when DONEQ falls} 260 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1260 0 0 {name=MC1N l=2.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1230 0 0 {name=l101 sig_type=std_logic lab=CA}
C {lab_pin.sym} 600 1260 0 1 {name=l102 sig_type=std_logic lab=DONEQ}
C {lab_pin.sym} 640 1290 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1260 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {CAPTURE delay NMOS: weak long device, CA falls ~0.5 ns after DONEQ rises} 680 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1260 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1290 0 0 {name=l105 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 1020 1260 0 1 {name=l106 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1060 1230 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1260 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {CAPTURE output PMOS: restores a sharp CAPTURE rise, drives ~5 fF of logic} 1100 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1260 0 0 {name=MC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 0 {name=l109 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 1440 1260 0 1 {name=l110 sig_type=std_logic lab=CA}
C {lab_pin.sym} 1480 1290 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1260 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {CAPTURE output NMOS} 1520 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1460 0 0 {name=MR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1490 0 0 {name=l113 sig_type=std_logic lab=CM}
C {lab_pin.sym} 180 1460 0 1 {name=l114 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 220 1430 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1460 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {CLR delay PMOS: fast CM reset when CAPTURE falls} 260 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1460 0 0 {name=MR1N l=3.8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 0 {name=l117 sig_type=std_logic lab=CM}
C {lab_pin.sym} 600 1460 0 1 {name=l118 sig_type=std_logic lab=CAPTURE}
C {lab_pin.sym} 640 1490 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1460 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {CLR delay NMOS: weak long device, CM falls ~0.8 ns after CAPTURE rises} 680 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1460 0 0 {name=MS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1490 0 0 {name=l121 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1020 1460 0 1 {name=l122 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1060 1430 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1460 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {CLR sharpener 1 PMOS: turns the slow CM ramp into a fast edge (CLR had a 0.38 ns rise)} 1100 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1460 0 0 {name=MS1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1430 0 0 {name=l125 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 1440 1460 0 1 {name=l126 sig_type=std_logic lab=CM}
C {lab_pin.sym} 1480 1490 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1460 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {CLR sharpener 1 NMOS} 1520 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=MS2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1690 0 0 {name=l129 sig_type=std_logic lab=CMJ}
C {lab_pin.sym} 180 1660 0 1 {name=l130 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 220 1630 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1660 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {CLR sharpener 2 PMOS: drives the CLR NAND input (~5 fF)} 260 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1660 0 0 {name=MS2N l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1630 0 0 {name=l133 sig_type=std_logic lab=CMJ}
C {lab_pin.sym} 600 1660 0 1 {name=l134 sig_type=std_logic lab=CMI}
C {lab_pin.sym} 640 1690 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1660 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {CLR sharpener 2 NMOS} 680 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1660 0 0 {name=MR2P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1690 0 0 {name=l137 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1020 1660 0 1 {name=l138 sig_type=std_logic lab=CMJ}
C {lab_pin.sym} 1060 1630 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1660 0 0 {name=l140 sig_type=std_logic lab=VDD}
T {CLR NAND PMOS (CMJ): drives CLR (~15 fF: start latch, sampler, STOP gates) with a fast rise} 1100 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1660 0 0 {name=MR3P l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1690 0 0 {name=l141 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1440 1660 0 1 {name=l142 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 1480 1630 0 0 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1660 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {CLR NAND PMOS (RSTN): RSTN=0 forces CLR high} 1520 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1860 0 0 {name=MR2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1830 0 0 {name=l145 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 180 1860 0 1 {name=l146 sig_type=std_logic lab=CMJ}
C {lab_pin.sym} 220 1890 0 0 {name=l147 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 220 1860 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {CLR NAND NMOS (CMJ)} 260 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1860 0 0 {name=MR3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1830 0 0 {name=l149 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 600 1860 0 1 {name=l150 sig_type=std_logic lab=RSTN}
C {lab_pin.sym} 640 1890 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1860 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {CLR NAND NMOS (RSTN)} 680 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1860 0 0 {name=MY1P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 0 {name=l153 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1020 1860 0 1 {name=l154 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 1060 1830 0 0 {name=l155 sig_type=std_logic lab=NY1}
C {lab_pin.sym} 1060 1860 0 0 {name=l156 sig_type=std_logic lab=VDD}
T {READY NOR3 PMOS (CLR), series stack; READY drives the start latch (~3 fF)} 1100 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1860 0 0 {name=MY2P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 0 {name=l157 sig_type=std_logic lab=NY1}
C {lab_pin.sym} 1440 1860 0 1 {name=l158 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 1480 1830 0 0 {name=l159 sig_type=std_logic lab=NY2}
C {lab_pin.sym} 1480 1860 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {READY NOR3 PMOS (SEND)} 1520 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2060 0 0 {name=MY3P l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2090 0 0 {name=l161 sig_type=std_logic lab=NY2}
C {lab_pin.sym} 180 2060 0 1 {name=l162 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 220 2030 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2060 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {READY NOR3 PMOS (FEND)} 260 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 2060 0 0 {name=MY1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 2030 0 0 {name=l165 sig_type=std_logic lab=READY}
C {lab_pin.sym} 600 2060 0 1 {name=l166 sig_type=std_logic lab=CLR}
C {lab_pin.sym} 640 2090 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2060 0 0 {name=l168 sig_type=std_logic lab=VSS}
T {READY NOR3 NMOS (CLR)} 680 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2060 0 0 {name=MY2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2030 0 0 {name=l169 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1020 2060 0 1 {name=l170 sig_type=std_logic lab=SEND}
C {lab_pin.sym} 1060 2090 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2060 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {READY NOR3 NMOS (SEND)} 1100 1985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 2060 0 0 {name=MY3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 2030 0 0 {name=l173 sig_type=std_logic lab=READY}
C {lab_pin.sym} 1440 2060 0 1 {name=l174 sig_type=std_logic lab=FEND}
C {lab_pin.sym} 1480 2090 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2060 0 0 {name=l176 sig_type=std_logic lab=VSS}
T {READY NOR3 NMOS (FEND)} 1520 1985 0 0 0.18 0.18 {}
