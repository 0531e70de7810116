v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out_buffer: tapered two-inverter buffer that takes a tap off the macro (TZ, TH).} -240 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP1 0.6u/0.13u: input stage, the same gate as a tap-buffer input so the tap it loads sees a known load} 50 -140 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: as MP1, N half width} 50 130 0 0 0.13 0.13 {}
N -60 -80 -60 0 {lab=IN}
N -60 0 -60 80 {lab=IN}
N -60 -80 -20 -80 {lab=IN}
N -60 80 -20 80 {lab=IN}
N 20 -50 20 0 {lab=NB}
N 20 0 20 50 {lab=NB}
N 20 -110 20 -220 {lab=VDD}
N 20 -80 60 -80 {lab=VDD}
N 60 -80 60 -220 {lab=VDD}
N 20 110 20 220 {lab=VSS}
N 20 80 60 80 {lab=VSS}
N 60 80 60 220 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -80 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MP2 3u/0.13u: output stage, 5x taper, drives ~20 fF of wire and pixel-counter input} 390 -140 0 0 0.13 0.13 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 80 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: as MP2, N half width} 390 130 0 0 0.13 0.13 {}
N 280 -80 280 0 {lab=NB}
N 280 0 280 80 {lab=NB}
N 280 -80 320 -80 {lab=NB}
N 280 80 320 80 {lab=NB}
N 360 -50 360 0 {lab=OUT}
N 360 0 360 50 {lab=OUT}
N 360 -110 360 -220 {lab=VDD}
N 360 -80 400 -80 {lab=VDD}
N 400 -80 400 -220 {lab=VDD}
N 360 110 360 220 {lab=VSS}
N 360 80 400 80 {lab=VSS}
N 400 80 400 220 {lab=VSS}
C {ipin.sym} -240 0 0 0 {name=p1 lab=IN}
N -240 0 -60 0 {lab=IN}
N 20 0 280 0 {lab=NB}
C {opin.sym} 560 0 0 0 {name=p2 lab=OUT}
N 360 0 560 0 {lab=OUT}
C {iopin.sym} -240 -220 0 1 {name=p3 lab=VDD}
C {iopin.sym} -240 220 0 1 {name=p4 lab=VSS}
N -240 -220 20 -220 {lab=VDD}
N 20 -220 60 -220 {lab=VDD}
N 60 -220 360 -220 {lab=VDD}
N 360 -220 400 -220 {lab=VDD}
N -240 220 20 220 {lab=VSS}
N 20 220 60 220 {lab=VSS}
N 60 220 360 220 {lab=VSS}
N 360 220 400 220 {lab=VSS}
