v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_saflop: sense-amplifier flop (StrongARM, output inverters, NOR SR latch), sizes from the instance} -400 -450 0 0 0.25 0.25 {}
T {CK low: O1, O2, X1, X2 precharged high, R = NR = 0, Q held. CK high: the input pair (D, DB) unbalances the tail} -400 -415 0 0 0.15 0.15 {}
T {current and the cross-coupled pair regenerates: O1 falls if D > DB (R = 1, Q = 1), O2 if D < DB (NR = 1, Q = 0).} -400 -395 0 0 0.15 0.15 {}
T {Parameters: wn input pair, wx cross N, wp cross P, wt tail, l all lengths; precharge, inverters and latch fixed.} -400 -375 0 0 0.15 0.15 {}
T {Not used by the tap sampler: at ss_cold it decides ~195 ps after its clock (the sampler has ~260 ps for} -400 -355 0 0 0.15 0.15 {}
T {decision, decode and select latch together); kept for the Vernier arbiter's sense-amplifier option.} -400 -335 0 0 0.15 0.15 {}
C {code_shown.sym} 700 -450 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1.5u wx=1u wp=0.6u wt=3u l=0.13u"}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=M5 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M5: cross P (gate O2), w=wp} -300 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 1 {name=M3 l=l w=wx ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M3: cross N (gate O2), w=wx} -300 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 1 {name=M1 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M1: input N (D), w=wn: the integration's gain} -300 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M6 l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M6: cross P (gate O1), equal to M5} 450 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -80 0 0 {name=M4 l=l w=wx ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M4: cross N (gate O1), equal to M3} 450 -66 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 40 0 0 {name=M2 l=l w=wn ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M2: input N (DB), equal to M1 (the matched pair)} 450 54 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 190 0 0 {name=M0 l=l w=wt ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M0: tail (CK), w=wt: the integration current} 250 204 0 0 0.13 0.13 {}
N -20 -170 -20 -150 {lab=O1}
N -20 -150 -20 -110 {lab=O1}
N 420 -170 420 -130 {lab=O2}
N 420 -130 420 -110 {lab=O2}
N -20 -50 -20 -20 {lab=X1}
N -20 -20 -20 10 {lab=X1}
N 420 -50 420 -20 {lab=X2}
N 420 -20 420 10 {lab=X2}
N -20 70 -20 100 {lab=T}
N -20 100 220 100 {lab=T}
N 220 100 420 100 {lab=T}
N 420 100 420 70 {lab=T}
N 220 100 220 160 {lab=T}
N 220 220 220 300 {lab=VSS}
N 220 190 260 190 {lab=VSS}
N 260 190 260 300 {lab=VSS}
N 20 -200 60 -200 {lab=O2}
N 20 -80 60 -80 {lab=O2}
N 60 -200 60 -130 {lab=O2}
N 60 -130 60 -80 {lab=O2}
N 380 -200 340 -200 {lab=O1}
N 380 -80 340 -80 {lab=O1}
N 340 -200 340 -150 {lab=O1}
N 340 -150 340 -80 {lab=O1}
N -20 -150 340 -150 {lab=O1}
N 420 -130 60 -130 {lab=O2}
N -20 -230 -20 -300 {lab=VDD}
N 420 -230 420 -300 {lab=VDD}
N -20 -200 -60 -200 {lab=VDD}
N -60 -200 -60 -300 {lab=VDD}
N 420 -200 460 -200 {lab=VDD}
N 460 -200 460 -300 {lab=VDD}
N -20 -80 -60 -80 {lab=VSS}
N -60 -80 -60 40 {lab=VSS}
N -20 40 -60 40 {lab=VSS}
N -60 40 -60 300 {lab=VSS}
N 420 -80 460 -80 {lab=VSS}
N 460 -80 460 40 {lab=VSS}
N 420 40 460 40 {lab=VSS}
N 460 40 460 300 {lab=VSS}
C {lab_pin.sym} 60 40 0 1 {name=l20 sig_type=std_logic lab=D}
N 20 40 60 40 {lab=D}
C {lab_pin.sym} 340 40 0 0 {name=l21 sig_type=std_logic lab=DB}
N 340 40 380 40 {lab=DB}
C {lab_pin.sym} 140 190 0 0 {name=l22 sig_type=std_logic lab=CK}
N 140 190 180 190 {lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -200 0 0 {name=M7 l=l w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M7: precharge O1 (CK), small: little load on O1} -150 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -50 0 0 {name=M9 l=l w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M9: precharge X1 (CK)} -150 -74 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 1 {name=M8 l=l w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M8: precharge O2 (CK)} 300 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -50 0 1 {name=M10 l=l w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M10: precharge X2 (CK)} 300 -74 0 0 0.13 0.13 {}
N -180 -230 -180 -300 {lab=VDD}
N -180 -200 -140 -200 {lab=VDD}
N -140 -200 -140 -300 {lab=VDD}
N -180 -170 -180 -150 {lab=O1}
N -180 -150 -20 -150 {lab=O1}
C {lab_pin.sym} -180 -150 0 0 {name=l70 sig_type=std_logic lab=O1}
N -180 -80 -180 -120 {lab=VDD}
C {lab_pin.sym} -180 -120 0 0 {name=l23 sig_type=std_logic lab=VDD}
N -180 -50 -140 -50 {lab=VDD}
C {lab_pin.sym} -140 -50 0 1 {name=l24 sig_type=std_logic lab=VDD}
N -180 -20 -20 -20 {lab=X1}
N 580 -230 580 -300 {lab=VDD}
N 580 -200 540 -200 {lab=VDD}
N 540 -200 540 -300 {lab=VDD}
N 580 -170 580 -130 {lab=O2}
N 580 -130 420 -130 {lab=O2}
C {lab_pin.sym} 580 -130 0 1 {name=l71 sig_type=std_logic lab=O2}
N 580 -80 580 -120 {lab=VDD}
C {lab_pin.sym} 580 -120 0 1 {name=l25 sig_type=std_logic lab=VDD}
N 580 -50 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 0 0 {name=l26 sig_type=std_logic lab=VDD}
N 580 -20 420 -20 {lab=X2}
C {lab_pin.sym} -260 -200 0 0 {name=l30 sig_type=std_logic lab=CK}
N -260 -200 -220 -200 {lab=CK}
C {lab_pin.sym} -260 -50 0 0 {name=l31 sig_type=std_logic lab=CK}
N -260 -50 -220 -50 {lab=CK}
C {lab_pin.sym} 660 -200 0 1 {name=l32 sig_type=std_logic lab=CK}
N 660 -200 620 -200 {lab=CK}
C {lab_pin.sym} 660 -50 0 1 {name=l33 sig_type=std_logic lab=CK}
N 660 -50 620 -50 {lab=CK}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -80 0 0 {name=M11 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M11: R inverter P: R rises when O1 falls (D won)} 950 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 80 0 0 {name=M12 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M12: R inverter N} 950 94 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=M13 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M13: NR inverter P: NR rises when O2 falls} 1150 -104 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=M14 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M14: NR inverter N} 1150 94 0 0 0.13 0.13 {}
C {lab_pin.sym} 840 0 0 0 {name=l40 sig_type=std_logic lab=O1}
N 840 0 860 0 {lab=O1}
N 860 -80 860 0 {lab=O1}
N 860 0 860 80 {lab=O1}
N 860 -80 880 -80 {lab=O1}
N 860 80 880 80 {lab=O1}
C {lab_pin.sym} 1040 0 0 0 {name=l41 sig_type=std_logic lab=O2}
N 1040 0 1060 0 {lab=O2}
N 1060 -80 1060 0 {lab=O2}
N 1060 0 1060 80 {lab=O2}
N 1060 -80 1080 -80 {lab=O2}
N 1060 80 1080 80 {lab=O2}
N 920 -50 920 0 {lab=R}
N 920 0 920 50 {lab=R}
N 1120 -50 1120 0 {lab=NR}
N 1120 0 1120 50 {lab=NR}
C {opin.sym} 1000 200 0 0 {name=p1 lab=R}
N 920 0 1000 0 {lab=R}
N 1000 0 1000 200 {lab=R}
C {opin.sym} 1200 200 0 0 {name=p2 lab=NR}
N 1120 0 1200 0 {lab=NR}
N 1200 0 1200 200 {lab=NR}
N 920 -110 920 -300 {lab=VDD}
N 920 -80 960 -80 {lab=VDD}
N 960 -80 960 -300 {lab=VDD}
N 920 110 920 300 {lab=VSS}
N 920 80 960 80 {lab=VSS}
N 960 80 960 300 {lab=VSS}
N 1120 -110 1120 -300 {lab=VDD}
N 1120 -80 1160 -80 {lab=VDD}
N 1160 -80 1160 -300 {lab=VDD}
N 1120 110 1120 300 {lab=VSS}
N 1120 80 1160 80 {lab=VSS}
N 1160 80 1160 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M15 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M15: Q = NOR(NR, QB): P stack top (NR)} 1450 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -110 0 0 {name=M16 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M16: Q = NOR(NR, QB): P stack bottom (QB)} 1450 -134 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 80 0 0 {name=M18 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M18: Q = NOR(NR, QB): N (QB)} 1450 94 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 80 0 0 {name=M17 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M17: Q = NOR(NR, QB): N (NR)} 1600 94 0 0 0.13 0.13 {}
N 1420 -170 1420 -140 {lab=NM15}
N 1420 -80 1420 0 {lab=Q}
N 1420 0 1420 50 {lab=Q}
N 1420 0 1570 0 {lab=Q}
N 1570 0 1570 50 {lab=Q}
N 1420 -230 1420 -300 {lab=VDD}
N 1420 -110 1460 -110 {lab=VDD}
N 1460 -110 1460 -200 {lab=VDD}
N 1420 -200 1460 -200 {lab=VDD}
N 1460 -200 1460 -300 {lab=VDD}
N 1420 110 1420 300 {lab=VSS}
N 1570 110 1570 300 {lab=VSS}
N 1420 80 1460 80 {lab=VSS}
N 1460 80 1460 300 {lab=VSS}
N 1570 80 1610 80 {lab=VSS}
N 1610 80 1610 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M19 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M19: QB = NOR(R, Q): P stack top (R)} 1850 -224 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -110 0 0 {name=M20 l=l w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M20: QB = NOR(R, Q): P stack bottom (Q)} 1850 -134 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 80 0 0 {name=M22 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M22: QB = NOR(R, Q): N (Q)} 1850 94 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 80 0 0 {name=M21 l=l w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {M21: QB = NOR(R, Q): N (R)} 2000 94 0 0 0.13 0.13 {}
N 1820 -170 1820 -140 {lab=NM19}
N 1820 -80 1820 0 {lab=QB}
N 1820 0 1820 50 {lab=QB}
N 1820 0 1970 0 {lab=QB}
N 1970 0 1970 50 {lab=QB}
N 1820 -230 1820 -300 {lab=VDD}
N 1820 -110 1860 -110 {lab=VDD}
N 1860 -110 1860 -200 {lab=VDD}
N 1820 -200 1860 -200 {lab=VDD}
N 1860 -200 1860 -300 {lab=VDD}
N 1820 110 1820 300 {lab=VSS}
N 1970 110 1970 300 {lab=VSS}
N 1820 80 1860 80 {lab=VSS}
N 1860 80 1860 300 {lab=VSS}
N 1970 80 2010 80 {lab=VSS}
N 2010 80 2010 300 {lab=VSS}
C {lab_pin.sym} 1340 -200 0 0 {name=l50 sig_type=std_logic lab=NR}
N 1340 -200 1380 -200 {lab=NR}
C {lab_pin.sym} 1500 80 0 0 {name=l51 sig_type=std_logic lab=NR}
N 1500 80 1530 80 {lab=NR}
C {lab_pin.sym} 1740 -200 0 0 {name=l52 sig_type=std_logic lab=R}
N 1740 -200 1780 -200 {lab=R}
C {lab_pin.sym} 1900 80 0 0 {name=l53 sig_type=std_logic lab=R}
N 1900 80 1930 80 {lab=R}
N 1360 -110 1380 -110 {lab=QB}
N 1360 80 1380 80 {lab=QB}
N 1360 -110 1360 80 {lab=QB}
N 1360 80 1360 260 {lab=QB}
N 1360 260 2000 260 {lab=QB}
N 2000 260 2000 0 {lab=QB}
N 2000 0 1970 0 {lab=QB}
N 1760 -110 1780 -110 {lab=Q}
N 1760 80 1780 80 {lab=Q}
N 1760 -110 1760 0 {lab=Q}
N 1760 0 1760 80 {lab=Q}
N 1570 0 1760 0 {lab=Q}
C {opin.sym} 1640 200 0 0 {name=p3 lab=Q}
N 1640 0 1640 200 {lab=Q}
C {ipin.sym} -400 0 0 0 {name=p4 lab=D}
C {lab_pin.sym} -340 0 0 1 {name=l60 sig_type=std_logic lab=D}
N -400 0 -340 0 {lab=D}
C {ipin.sym} -400 60 0 0 {name=p5 lab=DB}
C {lab_pin.sym} -340 60 0 1 {name=l61 sig_type=std_logic lab=DB}
N -400 60 -340 60 {lab=DB}
C {ipin.sym} -400 120 0 0 {name=p6 lab=CK}
C {lab_pin.sym} -340 120 0 1 {name=l62 sig_type=std_logic lab=CK}
N -400 120 -340 120 {lab=CK}
C {iopin.sym} -400 -300 0 1 {name=p7 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p8 lab=VSS}
N -400 -300 -180 -300 {lab=VDD}
N -180 -300 -140 -300 {lab=VDD}
N -140 -300 -60 -300 {lab=VDD}
N -60 -300 -20 -300 {lab=VDD}
N -20 -300 420 -300 {lab=VDD}
N 420 -300 460 -300 {lab=VDD}
N 460 -300 540 -300 {lab=VDD}
N 540 -300 580 -300 {lab=VDD}
N 580 -300 920 -300 {lab=VDD}
N 920 -300 960 -300 {lab=VDD}
N 960 -300 1120 -300 {lab=VDD}
N 1120 -300 1160 -300 {lab=VDD}
N 1160 -300 1420 -300 {lab=VDD}
N 1420 -300 1460 -300 {lab=VDD}
N 1460 -300 1820 -300 {lab=VDD}
N 1820 -300 1860 -300 {lab=VDD}
N -400 300 -60 300 {lab=VSS}
N -60 300 220 300 {lab=VSS}
N 220 300 260 300 {lab=VSS}
N 260 300 460 300 {lab=VSS}
N 460 300 920 300 {lab=VSS}
N 920 300 960 300 {lab=VSS}
N 960 300 1120 300 {lab=VSS}
N 1120 300 1160 300 {lab=VSS}
N 1160 300 1420 300 {lab=VSS}
N 1420 300 1460 300 {lab=VSS}
N 1460 300 1570 300 {lab=VSS}
N 1570 300 1610 300 {lab=VSS}
N 1610 300 1820 300 {lab=VSS}
N 1820 300 1860 300 {lab=VSS}
N 1860 300 1970 300 {lab=VSS}
N 1970 300 2010 300 {lab=VSS}
