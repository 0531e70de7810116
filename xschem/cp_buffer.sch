v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6 x 2u/1u: 10 uA; all PMOS sources here
use the same 2u finger (sg13_lv current
per um depends on finger width)} 30 -389 0 0 0.15 0.15 {}
T {3 x 2u/1u: PMOS tail 5 uA (IB/2); 1.5x
the old 3.3 uA for gm1 (UGF) and O1 slew} 2030 -380 0 0 0.15 0.15 {}
T {4u/0.5u: PMOS input at INP, weak
inversion for gm/I, active below ~0.6 V} 2230 -112 0 0 0.15 0.15 {}
T {4u/0.5u: PMOS input at INN, matched to
XMPIP} 1830 -112 0 0 0.15 0.15 {}
T {3 x 2u/1u: 5 uA for the NMOS tail bias
diode} 330 -380 0 0 0.15 0.15 {}
T {3u/1u: NMOS tail bias diode, 5 uA} 330 238 0 0 0.15 0.15 {}
T {3u/1u: NMOS tail 5 uA, mirror of XMNBT} 1070 238 0 0 0.15 0.15 {}
T {2u/0.5u: NMOS input at INP, active above
~0.45 V} 1490 78 0 1 0.15 0.15 {}
T {2u/0.5u: NMOS input at INN, matched to
XMNIP} 630 78 0 0 0.15 0.15 {}
T {2u/1u: PMOS diode folding XMNIN's
current} 630 -380 0 0 0.15 0.15 {}
T {2u/1u: copies XMNIN's
current into O1} 930 -380 0 0 0.15 0.15 {}
T {2u/1u: PMOS diode folding XMNIP's
current} 1490 -380 0 1 0.15 0.15 {}
T {2u/1u: copies XMNIP's
current into ND} 1190 -380 0 1 0.15 0.15 {}
T {1.0u/0.25u: NMOS diode summing XMPIN and
XMNIP's copy (2.5..5 uA), same L and
~density as XMN2 (5 vs 4 uA/um) so O1
sits at XMN2's VGS: 1.6 mV offset, 0.9
mV drift per 50 equal pulses} 1830 238 0 0 0.15 0.15 {}
T {1.0u/0.25u: pulls that sum out of O1;
its VDS = VGS of XMN2 ~ VGS of XMNM, low
offset} 2230 238 0 0 0.15 0.15 {}
T {3 x 2u/0.25u: NMOS pull-down, 25 uA
quiescent (density ~XMNM's), gm ~0.4
mS; sinks 150 uA DC at < 8 mV error} 3230 238 0 0 0.15 0.15 {}
T {6 x 2u/0.25u: PMOS pull-up, 25 uA
quiescent from IB's VSG, gm ~0.35
mS; class A at DC (21 uA at 20 mV
error), push-pull above ~1 MHz} 3230 -398 0 0 0.15 0.15 {}
T {0.15u/10u triode PMOS (gate at VSS),
~1 MOhm: sets PG's DC level to IB's,
corner ~0.3..1 MHz with XCAC, far
below the 1 GHz pulses} 2530 -90 0 0 0.15 0.15 {}
T {10x10 um cmim ~0.15 pF: couples O1
onto PG, 6x the XMP2 gate cap so
PG follows O1 at ~85 %} 2790 5 0 1 0.15 0.15 {}
T {12x12 um cmim ~0.22 pF: Miller
cap, UGF = gm1/Cc 5..66 MHz over
corners and VCTRL 0.25..0.95 V
with the 0.1 pF VDUMP hold cap, PM
71..78 deg (benches/cp.sp; the
worst at ff_cold, VCTRL 0.95 V
held stiff; 39 deg there while the
pump's replica loop rang)} 3045 -45 0 0 0.15 0.15 {}
T {0.5u/6u rppd ~3.2 kOhm: ~1/(gm_n +
gm_p), moves the Miller zero out
of the right half plane} 3045 90 0 0 0.15 0.15 {}
T {cp_buffer -- unity-gain buffer that holds the pump's VDUMP at VCTRL, sg13_lv, 1.2 V} -300 -900 0 0 0.3 0.3 {}
T {Two-stage Miller amplifier. Stage 1: complementary input pairs (NMOS and PMOS,} -300 -875 0 0 0.3 0.3 {}
T {5 uA tails) whose drain currents are summed by simple mirrors into one high-} -300 -850 0 0 0.3 0.3 {}
T {impedance node O1, so one pair or the other is active from 0.15 V to 1.05 V.} -300 -825 0 0 0.3 0.3 {}
T {Stage 2: class-AB push-pull. The NMOS is driven by O1 directly, the PMOS by O1} -300 -800 0 0 0.3 0.3 {}
T {through the coupling cap XCAC (quasi-floating gate): its gate PG is tied to the} -300 -775 0 0 0.3 0.3 {}
T {bias diode IB only through a ~1 MOhm triode PMOS, so at DC the PMOS carries its} -300 -750 0 0 0.3 0.3 {}
T {mirror current (25 uA quiescent) and above ~1 MHz it swings with O1. A dump} -300 -725 0 0 0.3 0.3 {}
T {step of +-50 uA (one-sided UP or DN pulse) is then sourced or sunk by one} -300 -700 0 0 0.3 0.3 {}
T {device turning hard on while the other turns off, instead of being limited to} -300 -675 0 0 0.3 0.3 {}
T {the class-A bias. Short L (0.25u) in stage 2 keeps O1 light so the output pole} -300 -650 0 0 0.3 0.3 {}
T {stays well above the ~60 MHz unity gain with the pump's 0.1 pF VDUMP hold cap.} -300 -625 0 0 0.3 0.3 {}
T {Miller cap with an rppd nulling resistor.} -300 -600 0 0 0.3 0.3 {}
T {OUT rises with INP: INP is non-inverting, INN inverting.} -300 -575 0 0 0.3 0.3 {}
C {ipin.sym} -300 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -20 0 0 {name=p2 lab=INN}
C {opin.sym} 3440 -60 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -250 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 -440 0 1 {name=p5 lab=VDD}
C {iopin.sym} -300 320 0 1 {name=p6 lab=VSS}
N 20 -440 20 -350 {}
N 20 -350 20 -320 {}
N 320 -440 320 -350 {}
N 320 -350 320 -320 {}
N 320 320 320 230 {}
N 320 230 320 200 {}
N -300 -250 -20 -250 {}
N -20 -250 -20 -320 {}
N 20 -290 20 -250 {}
N -20 -250 20 -250 {}
N 20 -250 280 -250 {}
N 280 -250 280 -320 {}
N 320 -290 320 140 {}
N 320 140 320 170 {}
N 280 200 280 140 {}
N 280 140 320 140 {}
N 1060 320 1060 230 {}
N 1060 230 1060 200 {}
N 620 70 620 100 {}
N 620 100 1060 100 {}
N 1060 100 1500 100 {}
N 1500 100 1500 70 {}
N 1060 170 1060 100 {}
N 320 140 1020 140 {}
N 1020 140 1020 200 {}
N 620 40 720 40 {}
N 1500 40 1400 40 {}
N 580 40 540 40 {}
N 1540 40 1580 40 {}
N 620 -440 620 -350 {}
N 620 -350 620 -320 {}
N 920 -440 920 -350 {}
N 920 -350 920 -320 {}
N 1500 -440 1500 -350 {}
N 1500 -350 1500 -320 {}
N 1200 -440 1200 -350 {}
N 1200 -350 1200 -320 {}
N 620 -290 620 -250 {}
N 620 -250 620 10 {}
N 1500 -290 1500 -250 {}
N 1500 -250 1500 10 {}
N 580 -320 580 -250 {}
N 580 -250 620 -250 {}
N 620 -250 880 -250 {}
N 880 -250 880 -320 {}
N 1540 -320 1540 -250 {}
N 1540 -250 1500 -250 {}
N 1500 -250 1240 -250 {}
N 1240 -250 1240 -320 {}
N 2020 -440 2020 -350 {}
N 2020 -350 2020 -320 {}
N 1980 -320 1940 -320 {}
N 1820 -180 1820 -210 {}
N 1820 -210 2020 -210 {}
N 2020 -210 2220 -210 {}
N 2220 -210 2220 -180 {}
N 2020 -290 2020 -210 {}
N 1820 -150 1920 -150 {}
N 2220 -150 2320 -150 {}
N 1780 -150 1740 -150 {}
N 2180 -150 2140 -150 {}
N 1820 320 1820 230 {}
N 1820 230 1820 200 {}
N 2220 320 2220 230 {}
N 2220 230 2220 200 {}
N 1820 -120 1820 -60 {}
N 1820 -60 1820 140 {}
N 1820 140 1820 170 {}
N 2220 -120 2220 -20 {}
N 2220 -20 2220 60 {}
N 2220 60 2220 170 {}
N 1780 200 1780 140 {}
N 1780 140 1820 140 {}
N 1820 140 2180 140 {}
N 2180 140 2180 200 {}
N 1200 -290 1200 -60 {}
N 1200 -60 1820 -60 {}
N 920 -290 920 -20 {}
N 920 -20 2220 -20 {}
N 2520 -180 2520 -220 {}
N 2480 -150 2440 -150 {}
N 2520 -150 2620 -150 {}
N 3220 -440 3220 -350 {}
N 3220 -350 3220 -320 {}
N 3220 320 3220 230 {}
N 3220 230 3220 200 {}
N 2520 -120 2520 -100 {}
N 2520 -100 2800 -100 {}
N 2800 -70 2800 -100 {}
N 2800 -100 2800 -250 {}
N 2800 -250 3180 -250 {}
N 3180 -250 3180 -320 {}
N 2220 60 2400 60 {}
N 2400 60 2800 60 {}
N 2800 -10 2800 60 {}
N 2800 60 2800 200 {}
N 2800 200 2940 200 {}
N 2940 200 3180 200 {}
N 2940 30 2940 90 {}
N 2940 150 2940 200 {}
N 2940 -30 2940 -60 {}
N 3220 -290 3220 -60 {}
N 3220 -60 3220 170 {}
N 2940 -60 3220 -60 {}
N 3220 -60 3440 -60 {}
N -300 -60 -240 -60 {}
N -300 -20 -240 -20 {}
N -300 -440 20 -440 {}
N 20 -440 320 -440 {}
N 320 -440 620 -440 {}
N 620 -440 920 -440 {}
N 920 -440 1200 -440 {}
N 1200 -440 1500 -440 {}
N 1500 -440 2020 -440 {}
N 2020 -440 3220 -440 {}
N -300 320 320 320 {}
N 320 320 1060 320 {}
N 1060 320 1820 320 {}
N 1820 320 2220 320 {}
N 2220 320 3220 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=MPIB l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -320 0 0 {name=MPTL l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -150 0 0 {name=MPIP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=MPIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -320 0 0 {name=MPNB l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MNBT l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 200 0 0 {name=MNTL l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 40 0 1 {name=MNIP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MNIN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -320 0 0 {name=MPA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 0 {name=MPA1O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -320 0 1 {name=MPA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -320 0 1 {name=MPA2O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MNM l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MNMO l=0.25u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 200 0 0 {name=MN2 l=0.25u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -320 0 0 {name=MP2 l=0.25u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -150 0 0 {name=MPR l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2800 -40 2 0 {name=CAC model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2940 0 0 0 {name=CC model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2940 120 0 0 {name=RZ w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 40 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 40 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 40 0 0 {name=l3 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1580 40 0 1 {name=l4 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1940 -320 0 0 {name=l5 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1920 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -150 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 -150 0 0 {name=l8 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2140 -150 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} 2520 -220 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 2440 -150 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2400 60 0 0 {name=l13 sig_type=std_logic lab=O1}
C {lab_pin.sym} -240 -60 0 1 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} -240 -20 0 1 {name=l15 sig_type=std_logic lab=INN}
