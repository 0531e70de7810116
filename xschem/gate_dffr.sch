v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1000 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -1000 0 0 0 {name=p2 lab=CK}
C {ipin.sym} -1000 340 0 0 {name=p3 lab=RB}
C {opin.sym} 1300 -450 0 0 {name=p4 lab=Q}
C {opin.sym} 1300 0 0 0 {name=p5 lab=QB}
C {iopin.sym} -1000 -560 0 0 {name=p6 lab=VDD}
C {iopin.sym} -1000 560 0 0 {name=p7 lab=VSS}
T {gate_dffr: static master-slave D flip-flop, rising CK, asynchronous clear, sizes from the instance (wn, wp, l)} -1000 -760 0 0 0.25 0.25 {}
T {The master (input TG, NAND with RB, feedback inverter and TG) is transparent while CK is low; the slave (TG, NOR with} -1000 -725 0 0 0.15 0.15 {}
T {R = NOT RB, feedback inverter QB and TG) takes m2 on CK rising, so Q = D after each rising edge. RB low clears at once} -1000 -703 0 0 0.15 0.15 {}
T {whatever CK does: m2 is forced high, Q low, QB high. Used by the start-up control on REF's falling edges (CK = NOT REF)} -1000 -681 0 0 0.15 0.15 {}
T {and, with D = VDD, as the first-edge masks on A and B falling. Not timed against the DLL: sizes are minimum-ish.} -1000 -659 0 0 0.15 0.15 {}
C {code_shown.sym} 900 -760 0 0 {name=PARAMS only_toplevel=true
value=".param wn=0.5u wp=1u l=0.13u"}
N -1000 -560 1300 -560 {}
N -1000 560 1300 560 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 -250 0 0 {name=MCP l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: CK -> ckb, drives four TG
gates} -855 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 250 0 0 {name=MCN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: N half} -855 226 0 0 0.11 0.11 {}
N -880 -280 -880 -560 {}
N -880 -250 -880 -280 {}
N -880 280 -880 560 {}
N -880 250 -880 280 {}
N -920 -250 -920 250 {}
N -880 -220 -880 220 {}
N -1000 0 -920 0 {}
N -880 0 -840 0 {}
C {lab_pin.sym} -840 0 0 0 {name=l1 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -250 0 0 {name=MRP l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: RB -> r, for the slave NOR} -695 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 250 0 0 {name=MRN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: N half} -695 226 0 0 0.11 0.11 {}
N -720 -280 -720 -560 {}
N -720 -250 -720 -280 {}
N -720 280 -720 560 {}
N -720 250 -720 280 {}
N -760 -250 -760 250 {}
N -720 -220 -720 220 {}
N -1000 340 -960 340 {}
C {lab_pin.sym} -960 340 0 0 {name=l2 sig_type=std_logic lab=RB}
N -760 0 -790 0 {}
C {lab_pin.sym} -790 0 0 1 {name=l3 sig_type=std_logic lab=RB}
N -720 0 -680 0 {}
C {lab_pin.sym} -680 0 0 0 {name=l4 sig_type=std_logic lab=r}
N -1000 -400 -960 -400 {}
C {lab_pin.sym} -960 -400 0 0 {name=l5 sig_type=std_logic lab=D}
N -620 -20 -650 -20 {}
C {lab_pin.sym} -650 -20 0 1 {name=l6 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} -590 -60 1 0 {name=MTIN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -590 20 3 0 {name=MTIP l=l w=wn ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -620 -40 -620 0 {}
N -560 -40 -560 0 {}
N -590 -80 -590 -100 {}
C {lab_pin.sym} -590 -100 0 0 {name=l7 sig_type=std_logic lab=ckb}
N -590 40 -590 60 {}
C {lab_pin.sym} -590 60 0 0 {name=l8 sig_type=std_logic lab=CK}
C {lab_pin.sym} -590 -40 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -590 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {input TG, wn both halves: open
while CK is low} -630 -135 0 0 0.11 0.11 {}
N -560 -20 -480 -20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -250 0 0 {name=MMPA l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: NAND pull-up (m1)} -355 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -250 0 0 {name=MMPR l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: NAND pull-up (RB): clear
forces m2 high} -195 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 250 0 0 {name=MMNA l=l w=wp ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wp: NAND stack top (m1); two in
series, so wp} -355 226 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=MMNR l=l w=wp ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wp: NAND stack bottom (RB)} -355 376 0 0 0.11 0.11 {}
N -380 -280 -380 -560 {}
N -380 -250 -380 -280 {}
N -220 -280 -220 -560 {}
N -220 -250 -220 -280 {}
N -380 -220 -380 -180 {}
N -380 -180 -220 -180 {}
N -220 -180 -220 -220 {}
N -380 -180 -380 220 {}
N -380 280 -380 370 {}
N -380 430 -380 560 {}
N -380 400 -380 430 {}
N -380 250 -360 250 {}
C {lab_pin.sym} -360 250 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -480 -20 -480 -250 {}
N -480 -250 -420 -250 {}
N -480 -20 -480 250 {}
N -480 250 -420 250 {}
N -260 -250 -280 -250 {}
C {lab_pin.sym} -280 -250 0 1 {name=l12 sig_type=std_logic lab=RB}
N -420 400 -440 400 {}
C {lab_pin.sym} -440 400 0 1 {name=l13 sig_type=std_logic lab=RB}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -250 0 0 {name=MFP l=l w=wn ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wn: master keeper m2 -> m3, weak} -75 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 250 0 0 {name=MFN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: N half} -75 226 0 0 0.11 0.11 {}
N -100 -280 -100 -560 {}
N -100 -250 -100 -280 {}
N -100 280 -100 560 {}
N -100 250 -100 280 {}
N -140 -250 -140 250 {}
N -100 -220 -100 220 {}
N -220 -180 -160 -180 {}
N -160 -180 -160 0 {}
N -160 0 -140 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 40 1 0 {name=MTFN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 120 3 0 {name=MTFP l=l w=wn ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -330 60 -330 100 {}
N -270 60 -270 100 {}
N -300 20 -300 0 {}
C {lab_pin.sym} -300 0 0 0 {name=l14 sig_type=std_logic lab=CK}
N -300 140 -300 160 {}
C {lab_pin.sym} -300 160 0 0 {name=l15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -300 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 100 0 0 {name=l17 sig_type=std_logic lab=VDD}
T {feedback TG, wn: closes the
master while CK is high} -340 -35 0 0 0.11 0.11 {}
N -330 80 -480 80 {}
N -270 80 -100 80 {}
T {m1} -470 -45 0 0 0.15 0.15 {}
T {m2} -210 -205 0 0 0.15 0.15 {}
T {m3} -95 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -60 1 0 {name=MTSN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 20 3 0 {name=MTSP l=l w=wn ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 30 -40 30 0 {}
N 90 -40 90 0 {}
N 60 -80 60 -100 {}
C {lab_pin.sym} 60 -100 0 0 {name=l18 sig_type=std_logic lab=CK}
N 60 40 60 60 {}
C {lab_pin.sym} 60 60 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 60 -40 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 0 0 0 {name=l21 sig_type=std_logic lab=VDD}
T {master-to-slave TG, wn: open
while CK is high} 20 -135 0 0 0.11 0.11 {}
N -160 -180 0 -180 {}
N 0 -180 0 -20 {}
N 0 -20 30 -20 {}
N 90 -20 160 -20 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -350 0 0 {name=MSPA l=l w='2*wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 wp: NOR pull-up (s1), two in
series} 285 -374 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -200 0 0 {name=MSPR l=l w='2*wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2 wp: NOR pull-up (r)} 285 -224 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 250 0 0 {name=MSNA l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: NOR pull-down (s1)} 285 226 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MSNR l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: NOR pull-down (r): clear
forces Q low} 445 226 0 0 0.11 0.11 {}
N 260 -380 260 -560 {}
N 260 -350 260 -380 {}
N 260 -320 260 -230 {}
N 260 -200 280 -200 {}
C {lab_pin.sym} 280 -200 0 0 {name=l22 sig_type=std_logic lab=VDD}
N 260 -170 260 140 {}
N 260 140 260 220 {}
N 260 140 420 140 {}
N 420 140 420 220 {}
N 260 280 260 560 {}
N 260 250 260 280 {}
N 420 280 420 560 {}
N 420 250 420 280 {}
N 160 -20 160 -350 {}
N 160 -350 220 -350 {}
N 160 -20 160 250 {}
N 160 250 220 250 {}
N 220 -200 200 -200 {}
C {lab_pin.sym} 200 -200 0 1 {name=l23 sig_type=std_logic lab=r}
N 380 250 360 250 {}
C {lab_pin.sym} 360 250 0 1 {name=l24 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MQP l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: Q -> QB, slave keeper and the
QB output} 645 -274 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MQN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn: N half} 645 226 0 0 0.11 0.11 {}
N 620 -280 620 -560 {}
N 620 -250 620 -280 {}
N 620 280 620 560 {}
N 620 250 620 280 {}
N 580 -250 580 250 {}
N 620 -220 620 220 {}
N 420 140 540 140 {}
N 540 140 540 0 {}
N 540 0 580 0 {}
N 540 0 540 -450 {}
N 540 -450 1300 -450 {}
N 620 0 1300 0 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 360 1 0 {name=MTBN l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 440 3 0 {name=MTBP l=l w=wn ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 350 380 350 420 {}
N 410 380 410 420 {}
N 380 340 380 320 {}
C {lab_pin.sym} 380 320 0 0 {name=l25 sig_type=std_logic lab=ckb}
N 380 460 380 480 {}
C {lab_pin.sym} 380 480 0 0 {name=l26 sig_type=std_logic lab=CK}
C {lab_pin.sym} 380 380 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 420 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {slave feedback TG, wn: closes
the slave while CK is low} 340 285 0 0 0.11 0.11 {}
N 350 400 140 400 {}
N 140 400 140 -20 {}
N 140 -20 160 -20 {}
N 410 400 700 400 {}
N 700 400 700 0 {}
T {s1} 165 -45 0 0 0.15 0.15 {}
T {Q} 545 -470 0 0 0.15 0.15 {}
