v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: IBIAS (20 uA from the bench) -> the pumps' and buffers' currents (ICPF, ICPS, IBUFF, IBUFS: 10 uA each, plain copies)} -260 -700 0 0 0.2 0.2 {}
T {and the delay biases' reference IBF, IBS: a copy of IBIAS boosted where the switches are slow. A min-length NMOS with its gate at} -260 -675 0 0 0.2 0.2 {}
T {VDD (MS) reads the process, supply and temperature as the cells' unstarved edges do; I_T = A - S/16 + 2 max(0, I_c - 3S/8): a fixed} -260 -650 0 0 0.2 0.2 {}
T {share A less a sixteenth of the sensor current, plus twice the sensor's shortfall below a knee set just under its typical value.} -260 -625 0 0 0.2 0.2 {}
T {Fast corners get a mild cut, slow ones the boost that their unstarved delay needs, so the lock point lies inside each range at} -260 -600 0 0 0.2 0.2 {}
T {every corner (range bench). IBF = 0.75 I_T, IBS = 0.625 I_T (the slow line's cells run at 0.83 of the fast line's current).} -260 -575 0 0 0.2 0.2 {}
C {ipin.sym} -260 -200 0 0 {name=p_IBIAS lab=IBIAS}
C {opin.sym} 3400 100 0 0 {name=p_IBF lab=IBF}
C {opin.sym} 3400 160 0 0 {name=p_IBS lab=IBS}
C {opin.sym} 3400 -100 0 0 {name=p_ICPF lab=ICPF}
C {opin.sym} 3400 -70 0 0 {name=p_ICPS lab=ICPS}
C {opin.sym} 3400 -40 0 0 {name=p_IBUFF lab=IBUFF}
C {opin.sym} 3400 -10 0 0 {name=p_IBUFS lab=IBUFS}
C {iopin.sym} -260 -420 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -260 420 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: IBIAS diode unit (4 x 5 uA)} 45 335 0 0 0.12 0.12 {}
N 20 330 20 420 {lab=VSS}
N 20 300 45 300 {lab=VSS}
N 45 300 45 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 300 0 0 {name=MD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 150 330 150 420 {lab=VSS}
N 150 300 175 300 {lab=VSS}
N 175 300 175 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 300 0 0 {name=MD3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 280 330 280 420 {lab=VSS}
N 280 300 305 300 {lab=VSS}
N 305 300 305 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 390 300 0 0 {name=MD4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 410 330 410 420 {lab=VSS}
N 410 300 435 300 {lab=VSS}
N 435 300 435 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MICPF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: ICPF unit, 5 uA} 645 335 0 0 0.12 0.12 {}
N 620 330 620 420 {lab=VSS}
N 620 300 645 300 {lab=VSS}
N 645 300 645 420 {lab=VSS}
C {lab_pin.sym} 620 270 0 0 {name=l1 sig_type=std_logic lab=ICPF}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 300 0 0 {name=MICPF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 750 330 750 420 {lab=VSS}
N 750 300 775 300 {lab=VSS}
N 775 300 775 420 {lab=VSS}
C {lab_pin.sym} 750 270 0 0 {name=l2 sig_type=std_logic lab=ICPF}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 300 0 0 {name=MICPS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: ICPS unit, 5 uA} 905 335 0 0 0.12 0.12 {}
N 880 330 880 420 {lab=VSS}
N 880 300 905 300 {lab=VSS}
N 905 300 905 420 {lab=VSS}
C {lab_pin.sym} 880 270 0 0 {name=l3 sig_type=std_logic lab=ICPS}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 300 0 0 {name=MICPS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1010 330 1010 420 {lab=VSS}
N 1010 300 1035 300 {lab=VSS}
N 1035 300 1035 420 {lab=VSS}
C {lab_pin.sym} 1010 270 0 0 {name=l4 sig_type=std_logic lab=ICPS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 300 0 0 {name=MIBUFF1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: IBUFF unit, 5 uA} 1165 335 0 0 0.12 0.12 {}
N 1140 330 1140 420 {lab=VSS}
N 1140 300 1165 300 {lab=VSS}
N 1165 300 1165 420 {lab=VSS}
C {lab_pin.sym} 1140 270 0 0 {name=l5 sig_type=std_logic lab=IBUFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 300 0 0 {name=MIBUFF2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1270 330 1270 420 {lab=VSS}
N 1270 300 1295 300 {lab=VSS}
N 1295 300 1295 420 {lab=VSS}
C {lab_pin.sym} 1270 270 0 0 {name=l6 sig_type=std_logic lab=IBUFF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 300 0 0 {name=MIBUFS1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: IBUFS unit, 5 uA} 1425 335 0 0 0.12 0.12 {}
N 1400 330 1400 420 {lab=VSS}
N 1400 300 1425 300 {lab=VSS}
N 1425 300 1425 420 {lab=VSS}
C {lab_pin.sym} 1400 270 0 0 {name=l7 sig_type=std_logic lab=IBUFS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1510 300 0 0 {name=MIBUFS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1530 330 1530 420 {lab=VSS}
N 1530 300 1555 300 {lab=VSS}
N 1555 300 1555 420 {lab=VSS}
C {lab_pin.sym} 1530 270 0 0 {name=l8 sig_type=std_logic lab=IBUFS}
N 20 270 20 220 {lab=IBIAS}
N 150 270 150 220 {lab=IBIAS}
N 280 270 280 220 {lab=IBIAS}
N 410 270 410 220 {lab=IBIAS}
N 20 220 150 220 {lab=IBIAS}
N 150 220 280 220 {lab=IBIAS}
N 280 220 410 220 {lab=IBIAS}
N -260 -200 -60 -200 {lab=IBIAS}
N -60 -200 -60 220 {lab=IBIAS}
N -60 220 20 220 {lab=IBIAS}
N -20 300 -20 380 {lab=IBIAS}
N 110 300 110 380 {lab=IBIAS}
N 240 300 240 380 {lab=IBIAS}
N 370 300 370 380 {lab=IBIAS}
N 580 300 580 380 {lab=IBIAS}
N 710 300 710 380 {lab=IBIAS}
N 840 300 840 380 {lab=IBIAS}
N 970 300 970 380 {lab=IBIAS}
N 1100 300 1100 380 {lab=IBIAS}
N 1230 300 1230 380 {lab=IBIAS}
N 1360 300 1360 380 {lab=IBIAS}
N 1490 300 1490 380 {lab=IBIAS}
N -20 380 110 380 {lab=IBIAS}
N 110 380 240 380 {lab=IBIAS}
N 240 380 370 380 {lab=IBIAS}
N 370 380 580 380 {lab=IBIAS}
N 580 380 710 380 {lab=IBIAS}
N 710 380 840 380 {lab=IBIAS}
N 840 380 970 380 {lab=IBIAS}
N 970 380 1100 380 {lab=IBIAS}
N 1100 380 1230 380 {lab=IBIAS}
N 1230 380 1360 380 {lab=IBIAS}
N 1360 380 1490 380 {lab=IBIAS}
N -20 380 -40 380 {lab=IBIAS}
N -40 380 -40 220 {lab=IBIAS}
N -40 220 20 220 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 300 0 0 {name=MPI l=2u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8u/2u ng=4: IBIAS copy (20 uA) into the P reference} 2325 335 0 0 0.12 0.12 {}
N 2300 330 2300 420 {lab=VSS}
N 2300 300 2325 300 {lab=VSS}
N 2325 300 2325 420 {lab=VSS}
C {lab_pin.sym} 2260 300 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -300 0 0 {name=MPID l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/1u ng=8: P reference diode, 2.5 uA a finger} 2325 -310 0 0 0.12 0.12 {}
N 2300 -330 2300 -420 {lab=VDD}
N 2300 -300 2325 -300 {lab=VDD}
N 2325 -300 2325 -420 {lab=VDD}
N 2300 270 2300 -200 {lab=PI}
N 2300 -270 2300 -200 {lab=PI}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 -300 0 0 {name=MPA l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9u/1u ng=9: A = 22.5 uA into T} 2485 -310 0 0 0.12 0.12 {}
N 2460 -330 2460 -420 {lab=VDD}
N 2460 -300 2485 -300 {lab=VDD}
N 2485 -300 2485 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MQC l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
T {9u/1u ng=9: knee I_c = 22.5 uA into Q} 2645 -310 0 0 0.12 0.12 {}
N 2620 -330 2620 -420 {lab=VDD}
N 2620 -300 2645 -300 {lab=VDD}
N 2645 -300 2645 -420 {lab=VDD}
N 2260 -300 2260 -360 {lab=PI}
N 2420 -300 2420 -360 {lab=PI}
N 2580 -300 2580 -360 {lab=PI}
N 2260 -360 2420 -360 {lab=PI}
N 2420 -360 2580 -360 {lab=PI}
N 2260 -360 2260 -200 {lab=PI}
N 2260 -200 2300 -200 {lab=PI}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 100 0 0 {name=MS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.15u/0.13u, gate at VDD: the cells' switch speed (~66 uA at tt)} 2805 135 0 0 0.12 0.12 {}
N 2780 130 2780 420 {lab=VSS}
N 2780 100 2805 100 {lab=VSS}
N 2805 100 2805 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2760 -300 0 0 {name=MSD l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {16u/1u ng=16: sensor diode, S/16 a finger} 2805 -310 0 0 0.12 0.12 {}
N 2780 -330 2780 -420 {lab=VDD}
N 2780 -300 2805 -300 {lab=VDD}
N 2805 -300 2805 -420 {lab=VDD}
N 2780 70 2780 -270 {lab=SP}
N 2740 -300 2740 -200 {lab=SP}
N 2740 -200 2780 -200 {lab=SP}
C {lab_pin.sym} 2740 100 0 0 {name=l10 sig_type=std_logic lab=VDD}
N 2780 130 2780 420 {lab=VSS}
N 2780 100 2805 100 {lab=VSS}
N 2805 100 2805 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -300 0 0 {name=MSC l=1u w=6u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6u/1u ng=6: 3S/8 for the knee} 2965 -310 0 0 0.12 0.12 {}
N 2940 -330 2940 -420 {lab=VDD}
N 2940 -300 2965 -300 {lab=VDD}
N 2965 -300 2965 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 -300 0 0 {name=MSB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1u/1u: S/16, subtracted} 3125 -310 0 0 0.12 0.12 {}
N 3100 -330 3100 -420 {lab=VDD}
N 3100 -300 3125 -300 {lab=VDD}
N 3125 -300 3125 -420 {lab=VDD}
N 2740 -300 2740 -360 {lab=SP}
N 2900 -300 2900 -360 {lab=SP}
N 3060 -300 3060 -360 {lab=SP}
N 2740 -360 2900 -360 {lab=SP}
N 2900 -360 3060 -360 {lab=SP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 300 0 0 {name=MSCD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: diode of 3S/8} 2965 335 0 0 0.12 0.12 {}
N 2940 330 2940 420 {lab=VSS}
N 2940 300 2965 300 {lab=VSS}
N 2965 300 2965 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3020 300 0 0 {name=MQS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: 3S/8 sunk from Q} 3065 335 0 0 0.12 0.12 {}
N 3040 330 3040 420 {lab=VSS}
N 3040 300 3065 300 {lab=VSS}
N 3065 300 3065 420 {lab=VSS}
N 2940 270 2940 200 {lab=SC}
N 2900 200 2940 200 {lab=SC}
N 2940 -270 2940 200 {lab=SC}
N 2900 300 2900 380 {lab=SC}
N 3000 300 3000 380 {lab=SC}
N 2900 380 3000 380 {lab=SC}
N 2900 380 2900 200 {lab=SC}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 300 0 0 {name=MSBD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: diode of S/16} 3185 335 0 0 0.12 0.12 {}
N 3160 330 3160 420 {lab=VSS}
N 3160 300 3185 300 {lab=VSS}
N 3185 300 3185 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 300 0 0 {name=MSBS l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: S/16 sunk from T} 3285 335 0 0 0.12 0.12 {}
N 3260 330 3260 420 {lab=VSS}
N 3260 300 3285 300 {lab=VSS}
N 3285 300 3285 420 {lab=VSS}
N 3160 270 3160 200 {lab=SB}
N 3120 200 3160 200 {lab=SB}
N 3100 -270 3100 -120 {lab=SB}
N 3100 -120 3160 -120 {lab=SB}
N 3160 -120 3160 200 {lab=SB}
N 3120 300 3120 380 {lab=SB}
N 3220 300 3220 380 {lab=SB}
N 3120 380 3220 380 {lab=SB}
N 3120 380 3120 200 {lab=SB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 100 0 0 {name=MQD l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2u/2u: Q diode, carries max(0, I_c - 3S/8)} 2485 135 0 0 0.12 0.12 {}
N 2460 130 2460 420 {lab=VSS}
N 2460 100 2485 100 {lab=VSS}
N 2485 100 2485 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MQM l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/2u ng=2: twice the shortfall} 2645 135 0 0 0.12 0.12 {}
N 2620 130 2620 420 {lab=VSS}
N 2620 100 2645 100 {lab=VSS}
N 2645 100 2645 420 {lab=VSS}
C {lab_pin.sym} 2620 -270 0 0 {name=l11 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3040 270 0 0 {name=l12 sig_type=std_logic lab=Q}
N 2460 70 2460 40 {lab=Q}
N 2460 40 2410 40 {lab=Q}
N 2410 40 2410 100 {lab=Q}
N 2410 100 2420 100 {lab=Q}
C {lab_pin.sym} 2460 40 0 0 {name=l13 sig_type=std_logic lab=Q}
N 2460 130 2460 420 {lab=VSS}
N 2460 100 2485 100 {lab=VSS}
N 2485 100 2485 420 {lab=VSS}
C {lab_pin.sym} 2580 100 0 0 {name=l14 sig_type=std_logic lab=Q}
N 2620 130 2620 420 {lab=VSS}
N 2620 100 2645 100 {lab=VSS}
N 2645 100 2645 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -300 0 0 {name=MRD l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: P diode of the boost} 2165 -310 0 0 0.12 0.12 {}
N 2140 -330 2140 -420 {lab=VDD}
N 2140 -300 2165 -300 {lab=VDD}
N 2165 -300 2165 -420 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -300 0 0 {name=MRS l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {4u/1u: the boost into T} 2005 -310 0 0 0.12 0.12 {}
N 1980 -330 1980 -420 {lab=VDD}
N 1980 -300 2005 -300 {lab=VDD}
N 2005 -300 2005 -420 {lab=VDD}
N 2620 70 2620 -120 {lab=R}
N 2620 -120 2140 -120 {lab=R}
N 2140 -270 2140 -120 {lab=R}
N 1940 -300 1940 -360 {lab=R}
N 2100 -300 2100 -360 {lab=R}
N 1940 -360 2100 -360 {lab=R}
N 2100 -360 2100 -120 {lab=R}
N 2100 -120 2140 -120 {lab=R}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 300 0 0 {name=MT l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16u/2u ng=8: T diode, I_T} 2005 335 0 0 0.12 0.12 {}
N 1980 330 1980 420 {lab=VSS}
N 1980 300 2005 300 {lab=VSS}
N 2005 300 2005 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MOF l=2u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {12u/2u ng=6: IBF = 0.75 I_T} 1845 335 0 0 0.12 0.12 {}
N 1820 330 1820 420 {lab=VSS}
N 1820 300 1845 300 {lab=VSS}
N 1845 300 1845 420 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MOS l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10u/2u ng=5: IBS = 0.625 I_T} 1685 335 0 0 0.12 0.12 {}
N 1660 330 1660 420 {lab=VSS}
N 1660 300 1685 300 {lab=VSS}
N 1685 300 1685 420 {lab=VSS}
N 1980 -270 1980 200 {lab=T}
N 1980 270 1980 200 {lab=T}
C {lab_pin.sym} 1980 200 0 0 {name=l15 sig_type=std_logic lab=T}
C {lab_pin.sym} 2460 -270 0 0 {name=l16 sig_type=std_logic lab=T}
C {lab_pin.sym} 3260 270 0 0 {name=l17 sig_type=std_logic lab=T}
N 1620 300 1620 370 {lab=T}
N 1780 300 1780 370 {lab=T}
N 1940 300 1940 370 {lab=T}
N 1620 370 1780 370 {lab=T}
N 1780 370 1940 370 {lab=T}
N 1940 370 1930 370 {lab=T}
N 1930 370 1930 200 {lab=T}
N 1930 200 1980 200 {lab=T}
C {lab_pin.sym} 1820 270 0 0 {name=l18 sig_type=std_logic lab=IBF}
C {lab_pin.sym} 1660 270 0 0 {name=l19 sig_type=std_logic lab=IBS}
N 3320 -100 3400 -100 {lab=ICPF}
C {lab_pin.sym} 3320 -100 0 1 {name=l20 sig_type=std_logic lab=ICPF}
N 3320 -70 3400 -70 {lab=ICPS}
C {lab_pin.sym} 3320 -70 0 1 {name=l21 sig_type=std_logic lab=ICPS}
N 3320 -40 3400 -40 {lab=IBUFF}
C {lab_pin.sym} 3320 -40 0 1 {name=l22 sig_type=std_logic lab=IBUFF}
N 3320 -10 3400 -10 {lab=IBUFS}
C {lab_pin.sym} 3320 -10 0 1 {name=l23 sig_type=std_logic lab=IBUFS}
N 3320 100 3400 100 {lab=IBF}
C {lab_pin.sym} 3320 100 0 1 {name=l24 sig_type=std_logic lab=IBF}
N 3320 160 3400 160 {lab=IBS}
C {lab_pin.sym} 3320 160 0 1 {name=l25 sig_type=std_logic lab=IBS}
N -260 -420 1980 -420 {lab=VDD}
N 1980 -420 2005 -420 {lab=VDD}
N 2005 -420 2140 -420 {lab=VDD}
N 2140 -420 2165 -420 {lab=VDD}
N 2165 -420 2300 -420 {lab=VDD}
N 2300 -420 2325 -420 {lab=VDD}
N 2325 -420 2460 -420 {lab=VDD}
N 2460 -420 2485 -420 {lab=VDD}
N 2485 -420 2620 -420 {lab=VDD}
N 2620 -420 2645 -420 {lab=VDD}
N 2645 -420 2780 -420 {lab=VDD}
N 2780 -420 2805 -420 {lab=VDD}
N 2805 -420 2940 -420 {lab=VDD}
N 2940 -420 2965 -420 {lab=VDD}
N 2965 -420 3100 -420 {lab=VDD}
N 3100 -420 3125 -420 {lab=VDD}
N -260 420 20 420 {lab=VSS}
N 20 420 45 420 {lab=VSS}
N 45 420 150 420 {lab=VSS}
N 150 420 175 420 {lab=VSS}
N 175 420 280 420 {lab=VSS}
N 280 420 305 420 {lab=VSS}
N 305 420 410 420 {lab=VSS}
N 410 420 435 420 {lab=VSS}
N 435 420 620 420 {lab=VSS}
N 620 420 645 420 {lab=VSS}
N 645 420 750 420 {lab=VSS}
N 750 420 775 420 {lab=VSS}
N 775 420 880 420 {lab=VSS}
N 880 420 905 420 {lab=VSS}
N 905 420 1010 420 {lab=VSS}
N 1010 420 1035 420 {lab=VSS}
N 1035 420 1140 420 {lab=VSS}
N 1140 420 1165 420 {lab=VSS}
N 1165 420 1270 420 {lab=VSS}
N 1270 420 1295 420 {lab=VSS}
N 1295 420 1400 420 {lab=VSS}
N 1400 420 1425 420 {lab=VSS}
N 1425 420 1530 420 {lab=VSS}
N 1530 420 1555 420 {lab=VSS}
N 1555 420 1660 420 {lab=VSS}
N 1660 420 1685 420 {lab=VSS}
N 1685 420 1820 420 {lab=VSS}
N 1820 420 1845 420 {lab=VSS}
N 1845 420 1980 420 {lab=VSS}
N 1980 420 2005 420 {lab=VSS}
N 2005 420 2300 420 {lab=VSS}
N 2300 420 2325 420 {lab=VSS}
N 2325 420 2460 420 {lab=VSS}
N 2460 420 2485 420 {lab=VSS}
N 2485 420 2620 420 {lab=VSS}
N 2620 420 2645 420 {lab=VSS}
N 2645 420 2780 420 {lab=VSS}
N 2780 420 2805 420 {lab=VSS}
N 2805 420 2940 420 {lab=VSS}
N 2940 420 2965 420 {lab=VSS}
N 2965 420 3040 420 {lab=VSS}
N 3040 420 3065 420 {lab=VSS}
N 3065 420 3160 420 {lab=VSS}
N 3160 420 3185 420 {lab=VSS}
N 3185 420 3260 420 {lab=VSS}
N 3260 420 3285 420 {lab=VSS}
