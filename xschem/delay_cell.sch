v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: two current-starved inverters, each starved both ways, and a tap buffer.} -400 -200 0 0 0.3 0.3 {}
T {Rising and falling edges each see one N-starved and one P-starved transition, so duty is kept.} -400 -175 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IN}
C {opin.sym} -400 70 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 100 0 0 {name=p3 lab=TAP}
C {ipin.sym} -400 130 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {iopin.sym} -400 190 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 220 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP1S l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=A1}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {8u/0.26u: P starving source, twice the N width for equal current at equal overdrive; on static VBP} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 60 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l5 sig_type=std_logic lab=N1}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 30 0 0 {name=l7 sig_type=std_logic lab=A1}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1.0u/0.13u: P switch, small gate for low switched charge; starved current sets the edge} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 60 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1060 90 0 0 {name=l11 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {0.5u/0.13u: N switch, half the P width for a balanced threshold} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MN1S l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4u/0.26u: N starving source on static VBN; area for matching, 1:1 with the bias diode} 1520 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MP2S l=0.26u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l17 sig_type=std_logic lab=A2}
C {lab_pin.sym} 180 260 0 1 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 230 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 260 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {second stage identical to the first: equal rise and fall work per cell} 260 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l21 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 600 260 0 1 {name=l22 sig_type=std_logic lab=N1}
C {lab_pin.sym} 640 230 0 0 {name=l23 sig_type=std_logic lab=A2}
C {lab_pin.sym} 640 260 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {as XMP1} 680 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 260 0 1 {name=l26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1060 290 0 0 {name=l27 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1060 260 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as XMN1} 1100 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=MN2S l=0.26u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 0 {name=l29 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1440 260 0 1 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1480 290 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 260 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {as XMN1S} 1520 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 460 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 0 {name=l33 sig_type=std_logic lab=TB}
C {lab_pin.sym} 180 460 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {tap buffer first inverter: minimum gate so OUT is loaded little} 260 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 460 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 430 0 0 {name=l37 sig_type=std_logic lab=TB}
C {lab_pin.sym} 600 460 0 1 {name=l38 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 490 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {as XMPB1, N half width} 680 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=MPB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 0 {name=l41 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1020 460 0 1 {name=l42 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1060 430 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 460 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {tap buffer output: 2x the first stage, drives a sampler or mux input (~3 fF)} 1100 385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=MNB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 430 0 0 {name=l45 sig_type=std_logic lab=TAP}
C {lab_pin.sym} 1440 460 0 1 {name=l46 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1480 490 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {as XMPB2, N half width} 1520 385 0 0 0.18 0.18 {}
