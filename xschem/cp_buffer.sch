v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp_buffer -- unity-gain buffer that holds the pump's VDUMP at VCTRL, sg13_lv, 1.2 V} -400 -200 0 0 0.3 0.3 {}
T {Two-stage Miller amplifier. Stage 1: complementary input pairs (NMOS and PMOS,} -400 -175 0 0 0.3 0.3 {}
T {5 uA tails) whose drain currents are summed by simple mirrors into one high-} -400 -150 0 0 0.3 0.3 {}
T {impedance node O1, so one pair or the other is active from 0.15 V to 1.05 V.} -400 -125 0 0 0.3 0.3 {}
T {Stage 2: class-AB push-pull. The NMOS is driven by O1 directly, the PMOS by O1} -400 -100 0 0 0.3 0.3 {}
T {through the coupling cap XCAC (quasi-floating gate): its gate PG is tied to the} -400 -75 0 0 0.3 0.3 {}
T {bias diode IB only through a ~1 MOhm triode PMOS, so at DC the PMOS carries its} -400 -50 0 0 0.3 0.3 {}
T {mirror current (25 uA quiescent) and above ~1 MHz it swings with O1. A dump} -400 -25 0 0 0.3 0.3 {}
T {step of +-50 uA (one-sided UP or DN pulse) is then sourced or sunk by one} -400 0 0 0 0.3 0.3 {}
T {device turning hard on while the other turns off, instead of being limited to} -400 25 0 0 0.3 0.3 {}
T {the class-A bias. Short L (0.25u) in stage 2 keeps O1 light so the output pole} -400 50 0 0 0.3 0.3 {}
T {stays well above the ~60 MHz unity gain with the pump's 0.1 pF VDUMP hold cap.} -400 75 0 0 0.3 0.3 {}
T {Miller cap with an rppd nulling resistor.} -400 100 0 0 0.3 0.3 {}
T {OUT rises with INP: INP is non-inverting, INN inverting.} -400 125 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 70 0 0 {name=p2 lab=INN}
C {opin.sym} -400 100 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 130 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 190 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPIB l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {6 x 2u/1u: 10 uA; all PMOS sources here use the same 2u finger (sg13_lv current per um depends on finger width)} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MPTL l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=PT}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {3 x 2u/1u: PMOS tail 5 uA (IB/2); 1.5x the old 3.3 uA for gm1 (UGF) and O1 slew} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MPIP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {4u/0.5u: PMOS input at INP, weak inversion for gm/I, active below ~0.6 V} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 60 0 0 {name=MPIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 90 0 0 {name=l13 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1480 30 0 0 {name=l15 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {4u/0.5u: PMOS input at INN, matched to XMPIP} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MPNB l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {3 x 2u/1u: 5 uA for the NMOS tail bias diode} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MNBT l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 640 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {3u/1u: NMOS tail bias diode, 5 uA} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MNTL l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 1060 290 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {3u/1u: NMOS tail 5 uA, mirror of XMNBT} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MNIP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {2u/0.5u: NMOS input at INP, active above ~0.45 V} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNIN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l33 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 490 0 0 {name=l35 sig_type=std_logic lab=NT}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {2u/0.5u: NMOS input at INN, matched to XMNIP} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 460 0 0 {name=MPA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {2u/1u: PMOS diode folding XMNIN's current} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MPA1O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {2u/1u: copies XMNIN's current into O1} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 460 0 0 {name=MPA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l45 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 1480 430 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {2u/1u: PMOS diode folding XMNIP's current} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MPA2O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l49 sig_type=std_logic lab=ND}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {2u/1u: copies XMNIP's current into ND} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MNM l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l53 sig_type=std_logic lab=ND}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=ND}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {1.0u/0.25u: NMOS diode summing XMPIN and XMNIP's copy (2.5..5 uA), same L and ~density as XMN2 (5 vs 4 uA/um) so O1 sits at XMN2's VGS: 1.6 mV offset, 0.9 mV drift per 50 equal pulses} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MNMO l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l57 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1060 690 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1.0u/0.25u: pulls that sum out of O1; its VDS = VGS of XMN2 ~ VGS of XMNM, low offset} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=MN2 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 0 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1480 690 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {3 x 2u/0.25u: NMOS pull-down, 25 uA quiescent (density ~XMNM's), gm ~0.4 mS; sinks 150 uA DC at < 8 mV error} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MP2 l=0.25u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 180 860 0 1 {name=l66 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {6 x 2u/0.25u: PMOS pull-up, 25 uA quiescent from IB's VSG, gm ~0.35 mS; class A at DC (21 uA at 20 mV error), push-pull above ~1 MHz} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 860 0 0 {name=MPR l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 890 0 0 {name=l69 sig_type=std_logic lab=PG}
C {lab_pin.sym} 600 860 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 830 0 0 {name=l71 sig_type=std_logic lab=IB}
C {lab_pin.sym} 640 860 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {0.15u/10u triode PMOS (gate at VSS), ~1 MOhm: sets PG's DC level to IB's, corner ~0.3..1 MHz with XCAC, far below the 1 GHz pulses} 680 785 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1040 860 0 0 {name=CAC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 830 0 0 {name=l73 sig_type=std_logic lab=O1}
C {lab_pin.sym} 1040 890 0 0 {name=l74 sig_type=std_logic lab=PG}
T {10x10 um cmim ~0.15 pF: couples O1 onto PG, 6x the XMP2 gate cap so PG follows O1 at ~85 %} 1100 785 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 860 0 0 {name=CC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l75 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 890 0 0 {name=l76 sig_type=std_logic lab=CZ}
T {12x12 um cmim ~0.22 pF: Miller cap, UGF = gm1/Cc 5..66 MHz over corners and VCTRL 0.25..0.95 V with the 0.1 pF VDUMP hold cap, PM 71..78 deg (benches/cp.sp; the worst at ff_cold, VCTRL 0.95 V held stiff; 39 deg there while the pump's replica loop rang)} 1520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 200 1060 0 0 {name=RZ w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1030 0 0 {name=l77 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 200 1090 0 0 {name=l78 sig_type=std_logic lab=O1}
T {0.5u/6u rppd ~3.2 kOhm: ~1/(gm_n + gm_p), moves the Miller zero out of the right half plane} 260 985 0 0 0.18 0.18 {}
