v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: tapered two-inverter buffer that takes a tap off the macro (TZ, TH).} -400 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=IN}
C {opin.sym} -400 70 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 130 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 180 60 0 1 {name=l2 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 60 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {0.6u/0.13u: input stage, the same gate as a tap-buffer input so the tap it loads sees a known load} 260 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 600 60 0 1 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 640 90 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {as XMP1, N half width} 680 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l9 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1020 60 0 1 {name=l10 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1060 30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 60 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {3u/0.13u: output stage, 5x taper, drives ~20 fF of wire and pixel-counter input} 1100 -15 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 60 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1440 60 0 1 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {as XMP2, N half width} 1520 -15 0 0 0.18 0.18 {}
