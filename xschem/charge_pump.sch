v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {charge_pump -- current-steering charge pump, 50 uA each way, sg13_lv, 1.2 V} -400 -450 0 0 0.3 0.3 {}
T {UP=1 steers the PMOS source into VCTRL (else VDUMP); DN=1 steers the NMOS} -400 -425 0 0 0.3 0.3 {}
T {sink out of VCTRL (else VDUMP). VDUMP is held at VCTRL by cp_buffer, so the} -400 -400 0 0 0.3 0.3 {}
T {source and sink see the same drain voltage whether switched in or out.} -400 -375 0 0 0.3 0.3 {}
T {The PMOS source is a 1:5 mirror of IREF (10 uA sunk by the bias mirror).} -400 -350 0 0 0.3 0.3 {}
T {The NMOS sink gate VBN is set by a replica loop: a 1:5 replica of the source,} -400 -325 0 0 0.3 0.3 {}
T {switches and sink meets at node R; a complementary-input transconductor} -400 -300 0 0 0.3 0.3 {}
T {compares R with VCTRL and trims the current into the VBN diode until R = VCTRL,} -400 -275 0 0 0.3 0.3 {}
T {so the sink carries the source's current at the present VCTRL (the sg13_lv} -400 -250 0 0 0.3 0.3 {}
T {NMOS output conductance alone gives 15 % UP/DN mismatch over the window).} -400 -225 0 0 0.3 0.3 {}
T {The replica loop cap sits between R and VCTRL so a fast VCTRL ramp does not} -400 -200 0 0 0.3 0.3 {}
T {unbalance the replica (and the 5x sink). A small hold cap on VDUMP carries the} -400 -175 0 0 0.3 0.3 {}
T {dump current for the first ~100 ps of a one-sided pulse.} -400 -150 0 0 0.3 0.3 {}
T {Replica loop compensation (review R5: it had 1.5..17 deg): dominant pole at R by XCR (18x18 um)} -400 -125 0 0 0.3 0.3 {}
T {with the nulling resistor XRZR; the main sink's large gate (VBS) hangs off VBN through XRISO,} -400 -100 0 0 0.3 0.3 {}
T {so VBN carries only the replica's and the diode's gates and its pole moves up. 71 deg (ff_cold) to 78 deg (ss_hot)} -400 -75 0 0 0.3 0.3 {}
T {worst over both loops and VCTRL 0.25..0.95 V (cp bench, each corner; broken at the 0 V probe VLP).} -400 -50 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 70 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 100 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 130 0 0 {name=p4 lab=DNB}
C {opin.sym} -400 160 0 0 {name=p5 lab=VCTRL}
C {opin.sym} -400 190 0 0 {name=p6 lab=VDUMP}
C {ipin.sym} -400 220 0 0 {name=p7 lab=IREF}
C {iopin.sym} -400 250 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MIU1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=GUP}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=UP}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {local driver UP -> GUP (VCTRL-side P switch gate): 4u/2u, 4x the N-switch drivers for a 4x load, so all four switch gates see one edge rate (unequal PFD edges left 10-14 ps of net charge a cycle)} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MIU1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=GUP}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=UP}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as XMIU1P, N half} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MIU2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=GUPD}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {local switch driver, UPB -> GUPD (the dump-side P switch gate): same as XMIU1P} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MIU2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=GUPD}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as XMIU2P, N half} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MID1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=GDN}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {local switch driver, DNB -> GDN (the VCTRL-side N switch gate): 1u/0.5u for the 1.5 um N switch} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=MID1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 0 {name=l21 sig_type=std_logic lab=GDN}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 640 290 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {as XMID1P, N half} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=MID2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 290 0 0 {name=l25 sig_type=std_logic lab=GDND}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1060 230 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {local switch driver, DN -> GDND (the dump-side N switch gate): same as XMID1P} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MID2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=GDND}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as XMID2P, N half} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPREF l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {8 x 2u/1u fingers: 10 uA; every matched PMOS here uses the same 2u finger (sg13_lv current per um depends on finger width)} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 460 0 0 {name=MPSRC l=1u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 0 {name=l37 sig_type=std_logic lab=SP}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 430 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {40 x 2u/1u: 5 x IREF = 50 uA at VDSAT 0.15 V, saturated with VCTRL up to ~1.0 V; L=1u for rout} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 460 0 0 {name=MNSNK l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 430 0 0 {name=l41 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1060 490 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20 x 2u/1u: 50 uA at VDSAT 0.135 V, saturated with VCTRL down to ~0.2 V; gate VBS, fed from VBN through XRISO} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 460 0 0 {name=MPUP l=0.13u w=6.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l45 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=GUP}
C {lab_pin.sym} 1480 430 0 0 {name=l47 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {5 x 1.2u/0.13u: 50 uA at ~20 mV drop at high VCTRL; 3:1 over the NMOS switch balances injection+feedthrough (<1 mV per 50 cycles)} 1520 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=MPUPD l=0.13u w=6.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l49 sig_type=std_logic lab=VDUMP}
C {lab_pin.sym} 180 660 0 1 {name=l50 sig_type=std_logic lab=GUPD}
C {lab_pin.sym} 220 630 0 0 {name=l51 sig_type=std_logic lab=SP}
C {lab_pin.sym} 220 660 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {5 x 1.2u/0.13u: dump twin of the UP switch, same size so SP does not move on steering} 260 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 660 0 0 {name=MNDN l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 0 {name=l53 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 600 660 0 1 {name=l54 sig_type=std_logic lab=GDN}
C {lab_pin.sym} 640 690 0 0 {name=l55 sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 660 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {5 x 0.3u/0.13u: 50 uA at ~40 mV drop at low VCTRL (sink keeps VDS 0.21 V at VCTRL 0.25 V); small for low injection} 680 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=MNDND l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 0 {name=l57 sig_type=std_logic lab=VDUMP}
C {lab_pin.sym} 1020 660 0 1 {name=l58 sig_type=std_logic lab=GDND}
C {lab_pin.sym} 1060 690 0 0 {name=l59 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1060 660 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {5 x 0.3u/0.13u: dump twin of the DN switch} 1100 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 660 0 0 {name=MPREP l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l61 sig_type=std_logic lab=SPR}
C {lab_pin.sym} 1440 660 0 1 {name=l62 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1480 630 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 660 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {8 x 2u/1u: 1/5 of the main source, same finger so the same VSD dependence} 1520 585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 860 0 0 {name=MPREPS l=0.13u w=1.200u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l65 sig_type=std_logic lab=R}
C {lab_pin.sym} 180 860 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 830 0 0 {name=l67 sig_type=std_logic lab=SPR}
C {lab_pin.sym} 220 860 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {1.2u/0.13u: one finger of the UP switch (1/5), gate at VSS (always on), same drop as the main one} 260 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 860 0 0 {name=MNREPS l=0.13u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 830 0 0 {name=l69 sig_type=std_logic lab=R}
C {lab_pin.sym} 600 860 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 890 0 0 {name=l71 sig_type=std_logic lab=SNR}
C {lab_pin.sym} 640 860 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.3u/0.13u: one finger of the DN switch (1/5), gate at VDD (always on)} 680 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=MNREP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 830 0 0 {name=l73 sig_type=std_logic lab=SNR}
C {lab_pin.sym} 1020 860 0 1 {name=l74 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 1060 890 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 860 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {4 x 2u/1u: 1/5 of the main sink, same finger; gate VBNR = VBN through the 0 V probe XVLP} 1100 785 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1460 860 0 0 {name=CR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1460 830 0 0 {name=l77 sig_type=std_logic lab=RZR}
C {lab_pin.sym} 1460 890 0 0 {name=l78 sig_type=std_logic lab=VCTRL}
T {18x18 um cmim ~0.5 pF: replica-loop dominant pole at R, UGF 7..57 MHz over corners and window (10x10 with the sink gate on VBN: 50..80 MHz, 1.5..17 deg); tied to VCTRL not VSS so R rides VCTRL's acquisition ramp without a x5 C*dV/dt sink error} 1520 785 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1060 0 0 {name=MPB0 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1090 0 0 {name=l79 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 1060 0 1 {name=l80 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 220 1030 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1060 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {4 x 2u/1u: 5 uA from IREF into the VBN diode, the nominal sink bias} 260 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1060 0 0 {name=MNBD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1030 0 0 {name=l83 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 600 1060 0 1 {name=l84 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 640 1090 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1060 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {2 x 2u/1u: VBN diode, 1/10 of the sink so 5 uA here gives ~50 uA there; 1/gm ~12 kOhm at VBN: the replica loop's second pole, ~40 MHz with the sink's 0.2 pF gate on VBN, ~150 MHz without} 680 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1060 0 0 {name=MPTL l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l87 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1020 1060 0 1 {name=l88 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1060 1030 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1060 0 0 {name=l90 sig_type=std_logic lab=VDD}
T {4 x 2u/1u: PMOS tail 5 uA from IREF} 1100 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1060 0 0 {name=MPI1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1090 0 0 {name=l91 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1440 1060 0 1 {name=l92 sig_type=std_logic lab=R}
C {lab_pin.sym} 1480 1030 0 0 {name=l93 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1480 1060 0 0 {name=l94 sig_type=std_logic lab=VDD}
T {4u/0.5u: PMOS input at R, weak inversion for gm, active for inputs below ~0.6 V} 1520 985 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1260 0 0 {name=MPI2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1290 0 0 {name=l95 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 1260 0 1 {name=l96 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 220 1230 0 0 {name=l97 sig_type=std_logic lab=PT}
C {lab_pin.sym} 220 1260 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {4u/0.5u: PMOS input at VCTRL, matched to XMPI1} 260 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1260 0 0 {name=MPNB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1290 0 0 {name=l99 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 600 1260 0 1 {name=l100 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 640 1230 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1260 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {4 x 2u/1u: 5 uA from IREF for the NMOS tail bias diode} 680 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1260 0 0 {name=MNBT l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1230 0 0 {name=l103 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 1020 1260 0 1 {name=l104 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 1060 1290 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1260 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {3.2u/1u: NMOS tail bias diode, 5 uA} 1100 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1260 0 0 {name=MNTL l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1230 0 0 {name=l107 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1440 1260 0 1 {name=l108 sig_type=std_logic lab=NBD}
C {lab_pin.sym} 1480 1290 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1260 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {3.2u/1u: NMOS tail 5 uA, mirror of XMNBT} 1520 1185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1460 0 0 {name=MNI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l111 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 180 1460 0 1 {name=l112 sig_type=std_logic lab=R}
C {lab_pin.sym} 220 1490 0 0 {name=l113 sig_type=std_logic lab=NT}
C {lab_pin.sym} 220 1460 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {2u/0.5u: NMOS input at R, active for inputs above ~0.45 V} 260 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1460 0 0 {name=MNI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 1430 0 0 {name=l115 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 600 1460 0 1 {name=l116 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 640 1490 0 0 {name=l117 sig_type=std_logic lab=NT}
C {lab_pin.sym} 640 1460 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {2u/0.5u: NMOS input at VCTRL, matched to XMNI1} 680 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1460 0 0 {name=MPA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1490 0 0 {name=l119 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1020 1460 0 1 {name=l120 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1060 1430 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1460 0 0 {name=l122 sig_type=std_logic lab=VDD}
T {2u/1u: PMOS diode folding XMNI1's current} 1100 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1460 0 0 {name=MPA1O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1490 0 0 {name=l123 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 1460 0 1 {name=l124 sig_type=std_logic lab=PA1}
C {lab_pin.sym} 1480 1430 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1460 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {2u/1u: copies XMNI1's current into VBN (source)} 1520 1385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1660 0 0 {name=MPA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1690 0 0 {name=l127 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 180 1660 0 1 {name=l128 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 220 1630 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1660 0 0 {name=l130 sig_type=std_logic lab=VDD}
T {2u/1u: PMOS diode folding XMNI2's current} 260 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1660 0 0 {name=MPA2O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1690 0 0 {name=l131 sig_type=std_logic lab=ND}
C {lab_pin.sym} 600 1660 0 1 {name=l132 sig_type=std_logic lab=PA2}
C {lab_pin.sym} 640 1630 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1660 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {2u/1u: copies XMNI2's current into ND} 680 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1660 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 0 {name=l135 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1020 1660 0 1 {name=l136 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1060 1690 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1660 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {1u/1u: NMOS diode summing XMPI1 and XMNI2's copy} 1100 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1660 0 0 {name=MNMO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 0 {name=l139 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1440 1660 0 1 {name=l140 sig_type=std_logic lab=ND}
C {lab_pin.sym} 1480 1690 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1660 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {1u/1u: pulls that sum out of VBN (sink)} 1520 1585 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 200 1860 0 0 {name=CH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1830 0 0 {name=l143 sig_type=std_logic lab=VDUMP}
C {lab_pin.sym} 200 1890 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {8x8 um cmim ~0.1 pF: holds VDUMP through the first ~100 ps of a one-sided pulse (50 uA x 114 ps = 5.7 fC -> ~55 mV alone) until cp_buffer's class-AB stage turns on; larger costs buffer PM} 260 1785 0 0 0.18 0.18 {}
C {vsource.sym} 620 1860 0 0 {name=VLP value=0 savecurrent=false}
C {lab_pin.sym} 620 1830 0 0 {name=l145 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 1890 0 0 {name=l146 sig_type=std_logic lab=VBNR}
T {0 V probe between the VBN driver and the replica sink's gate: where benches/cp.sp breaks the replica loop (Middlebrook); no effect on the operating point, but ngspice stopped on its branch in 2 of 10 mismatch lock runs (signoff/pending)} 680 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1040 1860 0 0 {name=RISO w=0.5u l=20u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1830 0 0 {name=l147 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1040 1890 0 0 {name=l148 sig_type=std_logic lab=VBS}
T {0.5u/20u rhigh ~65 kOhm: isolates the main sink's ~0.2 pF gate from VBN (5x 1/gm of the diode), lowpass 9 MHz into VBS; no DC current, so VBS = VBN at DC; also keeps SN's switching kick off the replica} 1100 1785 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1460 1860 0 0 {name=RZR w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1830 0 0 {name=l150 sig_type=std_logic lab=R}
C {lab_pin.sym} 1460 1890 0 0 {name=l151 sig_type=std_logic lab=RZR}
T {0.5u/6u rppd ~3 kOhm in series with XCR: LHP zero ~100 MHz against the VBN pole, +19 deg at ff_cold (2 kOhm: +14); R follows VCTRL steps within ~0.1 ns} 1520 1785 0 0 0.18 0.18 {}
