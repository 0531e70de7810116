v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delay_cell: one pseudo-differential stage. Two current-starved inverters, one a rail, each starved both ways (P source on VBP,} -260 -470 0 0 0.22 0.22 {}
T {N source on VBN): OUTP = not INN, OUTN = not INP, so the cell is non-inverting. A tap edge is one rail's P-starved rise beside} -260 -447 0 0 0.22 0.22 {}
T {the other rail's N-starved fall, the two coupled by a keeper starved at a quarter of the cell current: both edges see the same} -260 -424 0 0 0.22 0.22 {}
T {work and duty is kept. One starved stage a cell keeps the unstarved delay small, so the delay is a current ratio at every corner (R2).} -260 -401 0 0 0.22 0.22 {}
T {TAP buffers OUTP; OUTN carries a dummy of the tap buffer's input so both rails see equal loads.} -260 -378 0 0 0.22 0.22 {}
C {ipin.sym} -260 -30 0 0 {name=p_INP lab=INP}
C {ipin.sym} -260 30 0 0 {name=p_INN lab=INN}
C {ipin.sym} -260 -250 0 0 {name=p_VBP lab=VBP}
C {ipin.sym} -260 250 0 0 {name=p_VBN lab=VBN}
C {iopin.sym} -260 -300 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -260 300 0 1 {name=p_VSS lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -165 0 0 {name=MAS l=0.26u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {8u/0.26u ng=4: P starving source on VBP, 2u fingers as the bias diode (x2)} 50 -177 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -55 0 0 {name=MAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/0.13u: P switch, twice the N for equal rise and fall drive} 50 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 55 0 0 {name=MAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.13u: N switch, strong beside the starved current} 50 43 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 165 0 0 {name=MANS l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4u/0.26u ng=2: N starving source on VBN, 2u fingers as the bias diode (x2)} 50 153 0 0 0.13 0.13 {}
N 20 -300 20 -195 {lab=VDD}
N 20 -135 20 -85 {}
N 20 -25 20 0 {lab=OUTP}
N 20 0 20 25 {lab=OUTP}
N 20 85 20 135 {}
N 20 195 20 300 {lab=VSS}
N 20 -165 45 -165 {lab=VDD}
N 20 -55 45 -55 {lab=VDD}
N 45 -55 45 -165 {lab=VDD}
N 45 -165 45 -300 {lab=VDD}
N 20 55 45 55 {lab=VSS}
N 20 165 45 165 {lab=VSS}
N 45 55 45 165 {lab=VSS}
N 45 165 45 300 {lab=VSS}
N -20 -55 -40 -55 {lab=INN}
N -40 -55 -40 0 {lab=INN}
N -40 0 -40 55 {lab=INN}
N -40 55 -20 55 {lab=INN}
N -20 -165 -40 -165 {lab=VBP}
N -40 -165 -40 -250 {lab=VBP}
N -20 165 -40 165 {lab=VBN}
N -40 165 -40 250 {lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -165 0 0 {name=MBS l=0.26u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MAS (rail N)} 380 -177 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -55 0 0 {name=MBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MAP} 380 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 55 0 0 {name=MBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MAN} 380 43 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 165 0 0 {name=MBNS l=0.26u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MANS} 380 153 0 0 0.13 0.13 {}
N 350 -300 350 -195 {lab=VDD}
N 350 -135 350 -85 {}
N 350 -25 350 0 {lab=OUTN}
N 350 0 350 25 {lab=OUTN}
N 350 85 350 135 {}
N 350 195 350 300 {lab=VSS}
N 350 -165 375 -165 {lab=VDD}
N 350 -55 375 -55 {lab=VDD}
N 375 -55 375 -165 {lab=VDD}
N 375 -165 375 -300 {lab=VDD}
N 350 55 375 55 {lab=VSS}
N 350 165 375 165 {lab=VSS}
N 375 55 375 165 {lab=VSS}
N 375 165 375 300 {lab=VSS}
N 310 -55 290 -55 {lab=INP}
N 290 -55 290 0 {lab=INP}
N 290 0 290 55 {lab=INP}
N 290 55 310 55 {lab=INP}
N 310 -165 290 -165 {lab=VBP}
N 290 -165 290 -250 {lab=VBP}
N 310 165 290 165 {lab=VBN}
N 290 165 290 250 {lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -165 0 0 {name=MK1S l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2u/0.26u: keeper P source, a quarter of MAS: it aligns the rails and never holds them} 750 -177 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -55 0 0 {name=MK1P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6u/0.13u: keeper switch, light load} 750 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 55 0 0 {name=MK1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: keeper switch} 750 43 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 165 0 0 {name=MK1NS l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1u/0.26u: keeper N source, a quarter of MANS} 750 153 0 0 0.13 0.13 {}
N 720 -300 720 -195 {lab=VDD}
N 720 -135 720 -85 {}
N 720 -25 720 0 {lab=OUTN}
N 720 0 720 25 {lab=OUTN}
N 720 85 720 135 {}
N 720 195 720 300 {lab=VSS}
N 720 -165 745 -165 {lab=VDD}
N 720 -55 745 -55 {lab=VDD}
N 745 -55 745 -165 {lab=VDD}
N 745 -165 745 -300 {lab=VDD}
N 720 55 745 55 {lab=VSS}
N 720 165 745 165 {lab=VSS}
N 745 55 745 165 {lab=VSS}
N 745 165 745 300 {lab=VSS}
N 680 -55 660 -55 {lab=OUTP}
N 660 -55 660 0 {lab=OUTP}
N 660 0 660 55 {lab=OUTP}
N 660 55 680 55 {lab=OUTP}
N 680 -165 660 -165 {lab=VBP}
N 660 -165 660 -250 {lab=VBP}
N 680 165 660 165 {lab=VBN}
N 660 165 660 250 {lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -165 0 0 {name=MK2S l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MK1S} 1080 -177 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1030 -55 0 0 {name=MK2P l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MK1P} 1080 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 55 0 0 {name=MK2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MK1N} 1080 43 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 165 0 0 {name=MK2NS l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MK1NS} 1080 153 0 0 0.13 0.13 {}
N 1050 -300 1050 -195 {lab=VDD}
N 1050 -135 1050 -85 {}
N 1050 -25 1050 0 {lab=OUTP}
N 1050 0 1050 25 {lab=OUTP}
N 1050 85 1050 135 {}
N 1050 195 1050 300 {lab=VSS}
N 1050 -165 1075 -165 {lab=VDD}
N 1050 -55 1075 -55 {lab=VDD}
N 1075 -55 1075 -165 {lab=VDD}
N 1075 -165 1075 -300 {lab=VDD}
N 1050 55 1075 55 {lab=VSS}
N 1050 165 1075 165 {lab=VSS}
N 1075 55 1075 165 {lab=VSS}
N 1075 165 1075 300 {lab=VSS}
N 1010 -55 990 -55 {lab=OUTN}
N 990 -55 990 0 {lab=OUTN}
N 990 0 990 55 {lab=OUTN}
N 990 55 1010 55 {lab=OUTN}
N 1010 -165 990 -165 {lab=VBP}
N 990 -165 990 -250 {lab=VBP}
N 1010 165 990 165 {lab=VBN}
N 990 165 990 250 {lab=VBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -55 0 0 {name=MPD l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6u/0.13u: dummy of the tap buffer's input on OUTN} 1450 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 55 0 0 {name=MND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: as MPD, N half width} 1450 43 0 0 0.13 0.13 {}
N 1420 -300 1420 -85 {lab=VDD}
N 1420 -25 1420 0 {lab=ND}
N 1420 0 1420 25 {lab=ND}
N 1420 85 1420 300 {lab=VSS}
N 1420 -55 1445 -55 {lab=VDD}
N 1445 -55 1445 -300 {lab=VDD}
N 1420 55 1445 55 {lab=VSS}
N 1445 55 1445 300 {lab=VSS}
N 1380 -55 1360 -55 {lab=OUTN}
N 1360 -55 1360 0 {lab=OUTN}
N 1360 0 1360 55 {lab=OUTN}
N 1360 55 1380 55 {lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1650 -55 0 0 {name=MPT1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.6u/0.13u: tap buffer input, small load on OUTP} 1700 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 55 0 0 {name=MNT1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.3u/0.13u: N half width} 1700 43 0 0 0.13 0.13 {}
N 1670 -300 1670 -85 {lab=VDD}
N 1670 -25 1670 0 {lab=TB}
N 1670 0 1670 25 {lab=TB}
N 1670 85 1670 300 {lab=VSS}
N 1670 -55 1695 -55 {lab=VDD}
N 1695 -55 1695 -300 {lab=VDD}
N 1670 55 1695 55 {lab=VSS}
N 1695 55 1695 300 {lab=VSS}
N 1630 -55 1610 -55 {lab=OUTP}
N 1610 -55 1610 0 {lab=OUTP}
N 1610 0 1610 55 {lab=OUTP}
N 1610 55 1630 55 {lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -55 0 0 {name=MPT2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.2u/0.13u: tap driver, 2x taper} 1950 -67 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 55 0 0 {name=MNT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.6u/0.13u: N half width} 1950 43 0 0 0.13 0.13 {}
N 1920 -300 1920 -85 {lab=VDD}
N 1920 -25 1920 0 {lab=TAP}
N 1920 0 1920 25 {lab=TAP}
N 1920 85 1920 300 {lab=VSS}
N 1920 -55 1945 -55 {lab=VDD}
N 1945 -55 1945 -300 {lab=VDD}
N 1920 55 1945 55 {lab=VSS}
N 1945 55 1945 300 {lab=VSS}
N 1880 -55 1860 -55 {lab=TB}
N 1860 -55 1860 0 {lab=TB}
N 1860 0 1860 55 {lab=TB}
N 1860 55 1880 55 {lab=TB}
N -260 -30 -200 -30 {lab=INP}
C {lab_pin.sym} -200 -30 0 1 {name=l181 sig_type=std_logic lab=INP}
N -260 30 -200 30 {lab=INN}
C {lab_pin.sym} -200 30 0 1 {name=l183 sig_type=std_logic lab=INN}
C {lab_pin.sym} -40 0 0 1 {name=l184 sig_type=std_logic lab=INN}
C {lab_pin.sym} 290 0 0 1 {name=l185 sig_type=std_logic lab=INP}
N 20 0 80 0 {lab=OUTP}
C {lab_pin.sym} 80 0 0 0 {name=l187 sig_type=std_logic lab=OUTP}
N 350 0 410 0 {lab=OUTN}
C {lab_pin.sym} 410 0 0 0 {name=l189 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 660 0 0 1 {name=l190 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 720 0 0 0 {name=l191 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 990 0 0 1 {name=l192 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1050 0 0 0 {name=l193 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1360 0 0 1 {name=l194 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1610 0 0 1 {name=l195 sig_type=std_logic lab=OUTP}
N 1670 0 1860 0 {lab=TB}
N 1920 0 2040 0 {lab=TAP}
C {opin.sym} 2040 0 0 0 {name=p_TAP lab=TAP}
C {opin.sym} 140 -110 0 0 {name=p_OUTP lab=OUTP}
N 80 0 80 -110 {lab=OUTP}
N 80 -110 140 -110 {lab=OUTP}
C {opin.sym} 470 -110 0 0 {name=p_OUTN lab=OUTN}
N 410 0 410 -110 {lab=OUTN}
N 410 -110 470 -110 {lab=OUTN}
N -260 -300 -40 -300 {lab=VDD}
N -40 -300 20 -300 {lab=VDD}
N 20 -300 45 -300 {lab=VDD}
N 45 -300 290 -300 {lab=VDD}
N 290 -300 350 -300 {lab=VDD}
N 350 -300 375 -300 {lab=VDD}
N 375 -300 660 -300 {lab=VDD}
N 660 -300 720 -300 {lab=VDD}
N 720 -300 745 -300 {lab=VDD}
N 745 -300 990 -300 {lab=VDD}
N 990 -300 1050 -300 {lab=VDD}
N 1050 -300 1075 -300 {lab=VDD}
N 1075 -300 1420 -300 {lab=VDD}
N 1420 -300 1445 -300 {lab=VDD}
N 1445 -300 1670 -300 {lab=VDD}
N 1670 -300 1695 -300 {lab=VDD}
N 1695 -300 1920 -300 {lab=VDD}
N 1920 -300 1945 -300 {lab=VDD}
N -260 300 -40 300 {lab=VSS}
N -40 300 20 300 {lab=VSS}
N 20 300 45 300 {lab=VSS}
N 45 300 290 300 {lab=VSS}
N 290 300 350 300 {lab=VSS}
N 350 300 375 300 {lab=VSS}
N 375 300 660 300 {lab=VSS}
N 660 300 720 300 {lab=VSS}
N 720 300 745 300 {lab=VSS}
N 745 300 990 300 {lab=VSS}
N 990 300 1050 300 {lab=VSS}
N 1050 300 1075 300 {lab=VSS}
N 1075 300 1420 300 {lab=VSS}
N 1420 300 1445 300 {lab=VSS}
N 1445 300 1670 300 {lab=VSS}
N 1670 300 1695 300 {lab=VSS}
N 1695 300 1920 300 {lab=VSS}
N 1920 300 1945 300 {lab=VSS}
N -260 -250 -40 -250 {lab=VBP}
N -40 -250 290 -250 {lab=VBP}
N 290 -250 660 -250 {lab=VBP}
N 660 -250 990 -250 {lab=VBP}
N -260 250 -40 250 {lab=VBN}
N -40 250 290 250 {lab=VBN}
N 290 250 660 250 {lab=VBN}
N 660 250 990 250 {lab=VBN}
