v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local driver UP -> GUP (VCTRL-side P
switch gate): 4u/2u, 4x the N-switch
drivers for a 4x load, so all four
switch gates see one edge rate (unequal
PFD edges left 10-14 ps of net charge a
cycle)} 30 -237 0 0 0.15 0.15 {}
T {as XMIU1P, N half} 30 78 0 0 0.15 0.15 {}
T {local switch driver, UPB -> GUPD (the
dump-side P switch gate): same as XMIU1P} 330 -210 0 0 0.15 0.15 {}
T {as XMIU2P, N half} 330 78 0 0 0.15 0.15 {}
T {local switch driver, DNB -> GDN (the
VCTRL-side N switch gate): 1u/0.5u for
the 1.5 um N switch} 630 -219 0 0 0.15 0.15 {}
T {as XMID1P, N half} 630 78 0 0 0.15 0.15 {}
T {local switch driver, DN -> GDND (the
dump-side N switch gate): same as XMID1P} 930 -210 0 0 0.15 0.15 {}
T {as XMID2P, N half} 930 78 0 0 0.15 0.15 {}
T {8 x 2u/1u fingers: 10 uA; every matched
PMOS here uses the same 2u finger
(sg13_lv current per um depends on
finger width)} 1280 -398 0 0 0.15 0.15 {}
T {40 x 2u/1u: 5 x IREF = 50 uA at VDSAT
0.15 V, saturated with VCTRL up to ~1.0
V; L=1u for rout} 1740 -389 0 0 0.15 0.15 {}
T {20 x 2u/1u: 50 uA at VDSAT 0.135 V,
saturated with VCTRL down to ~0.2 V;
gate VBS, fed from VBN through XRISO} 1740 238 0 0 0.15 0.15 {}
T {5 x 1.2u/0.13u: 50 uA at ~20 mV drop at
high VCTRL; 3:1 over the NMOS switch
balances injection+feedthrough (<1 mV
per 50 cycles)} 1480 -112 0 0 0.15 0.15 {}
T {5 x 1.2u/0.13u: dump twin of the UP
switch, same size so SP does not move on
steering} 1980 -112 0 1 0.15 0.15 {}
T {5 x 0.3u/0.13u: 50 uA at ~40 mV drop at low
VCTRL (sink keeps VDS 0.21 V at VCTRL 0.25 V);
small for low injection} 1480 78 0 0 0.15 0.15 {}
T {5 x 0.3u/0.13u: dump twin of the DN switch} 1980 78 0 1 0.15 0.15 {}
T {8 x 2u/1u: 1/5 of the main source, same
finger so the same VSD dependence} 2730 -380 0 0 0.15 0.15 {}
T {1.2u/0.13u: one finger of the UP switch
(1/5), gate at VSS (always on), same
drop as the main one} 2730 -112 0 0 0.15 0.15 {}
T {0.3u/0.13u: one finger of the DN switch
(1/5), gate at VDD (always on)} 2730 78 0 0 0.15 0.15 {}
T {4 x 2u/1u: 1/5 of the main sink, same
finger; gate VBNR = VBN through the 0 V
probe XVLP} 2730 238 0 0 0.15 0.15 {}
T {18x18 um cmim ~0.5 pF: replica-loop
dominant pole at R, UGF 7..57 MHz over
corners and window (10x10 with the sink
gate on VBN: 50..80 MHz, 1.5..17 deg);
tied to VCTRL not VSS so R rides VCTRL's
acquisition ramp without a x5 C*dV/dt
sink error} 3005 100 0 0 0.15 0.15 {}
T {4 x 2u/1u: 5 uA from IREF into the VBN
diode, the nominal sink bias} 5480 -380 0 0 0.15 0.15 {}
T {2 x 2u/1u: VBN diode, 1/10 of the sink
so 5 uA here gives ~50 uA there; 1/gm
~12 kOhm at VBN: the replica loop's
second pole, ~40 MHz with the sink's 0.2
pF gate on VBN, ~150 MHz without} 5480 238 0 0 0.15 0.15 {}
T {4 x 2u/1u: PMOS tail 5 uA from IREF} 4980 -371 0 0 0.15 0.15 {}
T {4u/0.5u: PMOS input at R, weak inversion
for gm, active for inputs below ~0.6 V} 4780 -112 0 0 0.15 0.15 {}
T {4u/0.5u: PMOS input at VCTRL, matched to
XMPI1} 5180 -112 0 0 0.15 0.15 {}
T {4 x 2u/1u: 5 uA from IREF for the NMOS
tail bias diode} 3280 -380 0 0 0.15 0.15 {}
T {3.2u/1u: NMOS tail bias diode, 5 uA} 3280 238 0 0 0.15 0.15 {}
T {3.2u/1u: NMOS tail 5 uA, mirror of XMNBT} 4020 238 0 0 0.15 0.15 {}
T {2u/0.5u: NMOS input at R, active for
inputs above ~0.45 V} 3580 78 0 0 0.15 0.15 {}
T {2u/0.5u: NMOS input at VCTRL, matched to
XMNI1} 4440 78 0 1 0.15 0.15 {}
T {2u/1u: PMOS diode folding XMNI1's
current} 3580 -380 0 0 0.15 0.15 {}
T {2u/1u: copies XMNI1's
current into VBN (source)} 3880 -380 0 0 0.15 0.15 {}
T {2u/1u: PMOS diode folding XMNI2's
current} 4440 -380 0 1 0.15 0.15 {}
T {2u/1u: copies XMNI2's
current into ND} 4140 -380 0 1 0.15 0.15 {}
T {1u/1u: NMOS diode summing XMPI1 and
XMNI2's copy} 4780 238 0 0 0.15 0.15 {}
T {1u/1u: pulls that sum out of VBN (sink)} 5180 238 0 0 0.15 0.15 {}
T {8x8 um cmim ~0.1 pF: holds VDUMP through
the first ~100 ps of a one-sided pulse
(50 uA x 114 ps = 5.7 fC -> ~55 mV
alone) until cp_buffer's class-AB stage
turns on; larger costs buffer PM} 2230 75 0 0 0.15 0.15 {}
T {0 V probe between the VBN driver and the
replica sink's gate: where benches/cp.sp
breaks the replica loop (Middlebrook);
no effect on the operating point, but
ngspice stopped on its branch in 2 of 10
mismatch lock runs (signoff/pending)} 2525 150 0 1 0.15 0.15 {}
T {0.5u/20u rhigh ~65 kOhm: isolates the main sink's ~0.2
pF gate from VBN (5x 1/gm of the diode), lowpass 9 MHz
into VBS; no DC current, so VBS = VBN at DC; also keeps
SN's switching kick off the replica} 1360 238 0 1 0.15 0.15 {}
T {0.5u/6u rppd ~3 kOhm in series with XCR:
LHP zero ~100 MHz against the VBN pole,
+19 deg at ff_cold (2 kOhm: +14); R
follows VCTRL steps within ~0.1 ns} 3005 -60 0 0 0.15 0.15 {}
T {charge_pump -- current-steering charge pump, 50 uA each way, sg13_lv, 1.2 V} -300 -900 0 0 0.3 0.3 {}
T {UP=1 steers the PMOS source into VCTRL (else VDUMP); DN=1 steers the NMOS} -300 -875 0 0 0.3 0.3 {}
T {sink out of VCTRL (else VDUMP). VDUMP is held at VCTRL by cp_buffer, so the} -300 -850 0 0 0.3 0.3 {}
T {source and sink see the same drain voltage whether switched in or out.} -300 -825 0 0 0.3 0.3 {}
T {The PMOS source is a 1:5 mirror of IREF (10 uA sunk by the bias mirror).} -300 -800 0 0 0.3 0.3 {}
T {The NMOS sink gate VBN is set by a replica loop: a 1:5 replica of the source,} -300 -775 0 0 0.3 0.3 {}
T {switches and sink meets at node R; a complementary-input transconductor} -300 -750 0 0 0.3 0.3 {}
T {compares R with VCTRL and trims the current into the VBN diode until R = VCTRL,} -300 -725 0 0 0.3 0.3 {}
T {so the sink carries the source's current at the present VCTRL (the sg13_lv} -300 -700 0 0 0.3 0.3 {}
T {NMOS output conductance alone gives 15 % UP/DN mismatch over the window).} -300 -675 0 0 0.3 0.3 {}
T {The replica loop cap sits between R and VCTRL so a fast VCTRL ramp does not} -300 -650 0 0 0.3 0.3 {}
T {unbalance the replica (and the 5x sink). A small hold cap on VDUMP carries the} -300 -625 0 0 0.3 0.3 {}
T {dump current for the first ~100 ps of a one-sided pulse.} -300 -600 0 0 0.3 0.3 {}
T {Replica loop compensation (review R5: it had 1.5..17 deg): dominant pole at R by XCR (18x18 um)} -300 -575 0 0 0.3 0.3 {}
T {with the nulling resistor XRZR; the main sink's large gate (VBS) hangs off VBN through XRISO,} -300 -550 0 0 0.3 0.3 {}
T {so VBN carries only the replica's and the diode's gates and its pole moves up. 71 deg (ff_cold) to 78 deg (ss_hot)} -300 -525 0 0 0.3 0.3 {}
T {worst over both loops and VCTRL 0.25..0.95 V (cp bench, each corner; broken at the 0 V probe VLP).} -300 -500 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=UPB}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=DN}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=DNB}
C {opin.sym} 5910 -100 0 0 {name=p5 lab=VCTRL}
C {opin.sym} 5910 -70 0 0 {name=p6 lab=VDUMP}
C {ipin.sym} -300 20 0 0 {name=p7 lab=IREF}
C {iopin.sym} -300 -440 0 1 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 1 {name=p9 lab=VSS}
N 20 -440 20 -180 {}
N 20 -180 20 -150 {}
N 20 320 20 70 {}
N 20 70 20 40 {}
N -20 -150 -20 -55 {}
N -20 -55 -20 40 {}
N -20 -55 -60 -55 {}
N 20 -120 20 -55 {}
N 20 -55 20 10 {}
N 20 -55 80 -55 {}
N 320 -440 320 -180 {}
N 320 -180 320 -150 {}
N 320 320 320 70 {}
N 320 70 320 40 {}
N 280 -150 280 -55 {}
N 280 -55 280 40 {}
N 280 -55 240 -55 {}
N 320 -120 320 -55 {}
N 320 -55 320 10 {}
N 320 -55 380 -55 {}
N 620 -440 620 -180 {}
N 620 -180 620 -150 {}
N 620 320 620 70 {}
N 620 70 620 40 {}
N 580 -150 580 -55 {}
N 580 -55 580 40 {}
N 580 -55 540 -55 {}
N 620 -120 620 -55 {}
N 620 -55 620 10 {}
N 620 -55 680 -55 {}
N 920 -440 920 -180 {}
N 920 -180 920 -150 {}
N 920 320 920 70 {}
N 920 70 920 40 {}
N 880 -150 880 -55 {}
N 880 -55 880 40 {}
N 880 -55 840 -55 {}
N 920 -120 920 -55 {}
N 920 -55 920 10 {}
N 920 -55 980 -55 {}
N 1270 -440 1270 -350 {}
N 1270 -350 1270 -320 {}
N 1730 -440 1730 -350 {}
N 1730 -350 1730 -320 {}
N 1230 -320 1230 -250 {}
N 1230 -250 1270 -250 {}
N 1270 -250 1270 -290 {}
N 1270 -250 1690 -250 {}
N 1690 -250 1690 -320 {}
N 1230 -250 1190 -250 {}
N 1730 320 1730 230 {}
N 1730 230 1730 200 {}
N 1470 -180 1470 -210 {}
N 1470 -210 1730 -210 {}
N 1730 -210 1990 -210 {}
N 1990 -210 1990 -180 {}
N 1730 -290 1730 -210 {}
N 1470 70 1470 120 {}
N 1470 120 1730 120 {}
N 1730 120 1990 120 {}
N 1990 120 1990 70 {}
N 1730 170 1730 120 {}
N 1470 -120 1470 -40 {}
N 1470 -40 1470 10 {}
N 1990 -120 1990 -40 {}
N 1990 -40 1990 10 {}
N 1470 -150 1570 -150 {}
N 1990 -150 1890 -150 {}
N 1470 40 1570 40 {}
N 1990 40 1890 40 {}
N 1430 -150 1390 -150 {}
N 2030 -150 2070 -150 {}
N 1430 40 1390 40 {}
N 2030 40 2070 40 {}
N 1470 -40 1400 -40 {}
N 1380 200 1690 200 {}
N 1380 140 1380 110 {}
N 1990 -40 2200 -40 {}
N 2200 -40 2200 0 {}
N 2200 60 2200 320 {}
N 2200 -40 2260 -40 {}
N 2720 -440 2720 -350 {}
N 2720 -350 2720 -320 {}
N 2720 320 2720 230 {}
N 2720 230 2720 200 {}
N 2680 -320 2640 -320 {}
N 2720 -290 2720 -180 {}
N 2720 -120 2720 -50 {}
N 2720 -50 2720 10 {}
N 2720 70 2720 170 {}
N 2680 -150 2640 -150 {}
N 2720 -150 2820 -150 {}
N 2680 40 2640 40 {}
N 2720 40 2820 40 {}
N 2560 160 2560 200 {}
N 2560 200 2650 200 {}
N 2650 200 2680 200 {}
N 2560 100 2560 80 {}
N 2720 -50 2820 -50 {}
N 2820 -50 2900 -50 {}
N 2900 10 2900 60 {}
N 2900 120 2900 150 {}
N 3270 -440 3270 -350 {}
N 3270 -350 3270 -320 {}
N 3270 320 3270 230 {}
N 3270 230 3270 200 {}
N 3230 -320 3190 -320 {}
N 3270 -290 3270 150 {}
N 3270 150 3270 170 {}
N 3230 200 3230 150 {}
N 3230 150 3270 150 {}
N 4010 320 4010 230 {}
N 4010 230 4010 200 {}
N 3570 70 3570 100 {}
N 3570 100 4010 100 {}
N 4010 100 4450 100 {}
N 4450 100 4450 70 {}
N 4010 170 4010 100 {}
N 3270 150 3970 150 {}
N 3970 150 3970 200 {}
N 3570 40 3670 40 {}
N 4450 40 4350 40 {}
N 3530 40 3490 40 {}
N 4490 40 4530 40 {}
N 3570 -440 3570 -350 {}
N 3570 -350 3570 -320 {}
N 3870 -440 3870 -350 {}
N 3870 -350 3870 -320 {}
N 4450 -440 4450 -350 {}
N 4450 -350 4450 -320 {}
N 4150 -440 4150 -350 {}
N 4150 -350 4150 -320 {}
N 3570 -290 3570 -250 {}
N 3570 -250 3570 10 {}
N 4450 -290 4450 -250 {}
N 4450 -250 4450 10 {}
N 3530 -320 3530 -250 {}
N 3530 -250 3570 -250 {}
N 3570 -250 3830 -250 {}
N 3830 -250 3830 -320 {}
N 4490 -320 4490 -250 {}
N 4490 -250 4450 -250 {}
N 4450 -250 4190 -250 {}
N 4190 -250 4190 -320 {}
N 4970 -440 4970 -350 {}
N 4970 -350 4970 -320 {}
N 4930 -320 4890 -320 {}
N 4770 -180 4770 -210 {}
N 4770 -210 4970 -210 {}
N 4970 -210 5170 -210 {}
N 5170 -210 5170 -180 {}
N 4970 -290 4970 -210 {}
N 4770 -150 4870 -150 {}
N 5170 -150 5270 -150 {}
N 4730 -150 4690 -150 {}
N 5130 -150 5090 -150 {}
N 4770 320 4770 230 {}
N 4770 230 4770 200 {}
N 5170 320 5170 230 {}
N 5170 230 5170 200 {}
N 4770 -120 4770 -60 {}
N 4770 -60 4770 140 {}
N 4770 140 4770 170 {}
N 5170 -120 5170 -20 {}
N 5170 -20 5170 60 {}
N 5170 60 5170 170 {}
N 4730 200 4730 140 {}
N 4730 140 4770 140 {}
N 4770 140 5130 140 {}
N 5130 140 5130 200 {}
N 4150 -290 4150 -60 {}
N 4150 -60 4770 -60 {}
N 3870 -290 3870 -20 {}
N 3870 -20 5170 -20 {}
N 5470 -440 5470 -350 {}
N 5470 -350 5470 -320 {}
N 5470 320 5470 230 {}
N 5470 230 5470 200 {}
N 5430 -320 5390 -320 {}
N 5470 -290 5470 -40 {}
N 5470 -40 5470 60 {}
N 5470 60 5470 140 {}
N 5470 140 5470 170 {}
N 5430 200 5430 140 {}
N 5430 140 5470 140 {}
N 5170 60 5470 60 {}
N 5470 -40 5650 -40 {}
N -300 -100 -240 -100 {}
N -300 -70 -240 -70 {}
N -300 -40 -240 -40 {}
N -300 -10 -240 -10 {}
N -300 20 -240 20 {}
N 5850 -100 5910 -100 {}
N 5850 -70 5910 -70 {}
N -300 -440 20 -440 {}
N 20 -440 320 -440 {}
N 320 -440 620 -440 {}
N 620 -440 920 -440 {}
N 920 -440 1270 -440 {}
N 1270 -440 1730 -440 {}
N 1730 -440 2720 -440 {}
N 2720 -440 3270 -440 {}
N 3270 -440 3570 -440 {}
N 3570 -440 3870 -440 {}
N 3870 -440 4150 -440 {}
N 4150 -440 4450 -440 {}
N 4450 -440 4970 -440 {}
N 4970 -440 5470 -440 {}
N -300 320 20 320 {}
N 20 320 320 320 {}
N 320 320 620 320 {}
N 620 320 920 320 {}
N 920 320 1730 320 {}
N 1730 320 2200 320 {}
N 2200 320 2720 320 {}
N 2720 320 3270 320 {}
N 3270 320 4010 320 {}
N 4010 320 4770 320 {}
N 4770 320 5170 320 {}
N 5170 320 5470 320 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MIU1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MIU1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MIU2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=MIU2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MID1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=MID1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MID2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=MID2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -320 0 0 {name=MPREF l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1710 -320 0 0 {name=MPSRC l=1u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1710 200 0 0 {name=MNSNK l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -150 0 0 {name=MPUP l=0.13u w=6.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2010 -150 0 1 {name=MPUPD l=0.13u w=6.0u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 40 0 0 {name=MNDN l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 40 0 1 {name=MNDND l=0.13u w=1.5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -320 0 0 {name=MPREP l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -150 0 0 {name=MPREPS l=0.13u w=1.200u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=MNREPS l=0.13u w=0.300u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MNREP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2900 90 0 0 {name=CR model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5450 -320 0 0 {name=MPB0 l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5450 200 0 0 {name=MNBD l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -320 0 0 {name=MPTL l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 -150 0 0 {name=MPI1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5150 -150 0 0 {name=MPI2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -320 0 0 {name=MPNB l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 200 0 0 {name=MNBT l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3990 200 0 0 {name=MNTL l=1u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3550 40 0 0 {name=MNI1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4470 40 0 1 {name=MNI2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3550 -320 0 0 {name=MPA1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -320 0 0 {name=MPA1O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4470 -320 0 1 {name=MPA2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4170 -320 0 1 {name=MPA2O l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4750 200 0 0 {name=MNM l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5150 200 0 0 {name=MNMO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 30 0 0 {name=CH model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {vsource.sym} 2560 130 0 0 {name=VLP value=0 savecurrent=false}
C {sg13g2_pr/rhigh.sym} 1380 170 0 0 {name=RISO w=0.5u l=20u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 -20 0 0 {name=RZR w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -60 -55 0 0 {name=l1 sig_type=std_logic lab=UP}
C {lab_pin.sym} 80 -55 0 1 {name=l2 sig_type=std_logic lab=GUP}
C {lab_pin.sym} 240 -55 0 0 {name=l3 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 380 -55 0 1 {name=l4 sig_type=std_logic lab=GUPD}
C {lab_pin.sym} 540 -55 0 0 {name=l5 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 680 -55 0 1 {name=l6 sig_type=std_logic lab=GDN}
C {lab_pin.sym} 840 -55 0 0 {name=l7 sig_type=std_logic lab=DN}
C {lab_pin.sym} 980 -55 0 1 {name=l8 sig_type=std_logic lab=GDND}
C {lab_pin.sym} 1190 -250 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1570 -150 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1890 -150 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1570 40 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1890 40 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1390 -150 0 0 {name=l14 sig_type=std_logic lab=GUP}
C {lab_pin.sym} 2070 -150 0 1 {name=l15 sig_type=std_logic lab=GUPD}
C {lab_pin.sym} 1390 40 0 0 {name=l16 sig_type=std_logic lab=GDN}
C {lab_pin.sym} 2070 40 0 1 {name=l17 sig_type=std_logic lab=GDND}
C {lab_pin.sym} 1400 -40 0 0 {name=l18 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1380 110 0 1 {name=l19 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2260 -40 0 1 {name=l20 sig_type=std_logic lab=VDUMP}
C {lab_pin.sym} 2640 -320 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 2640 -150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -150 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 40 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2650 200 0 0 {name=l26 sig_type=std_logic lab=VBNR}
C {lab_pin.sym} 2560 80 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 2820 -50 0 0 {name=l28 sig_type=std_logic lab=R}
C {lab_pin.sym} 2900 150 0 1 {name=l29 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 3190 -320 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 3670 40 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4350 40 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3490 40 0 0 {name=l33 sig_type=std_logic lab=R}
C {lab_pin.sym} 4530 40 0 1 {name=l34 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 4890 -320 0 0 {name=l35 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4870 -150 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5270 -150 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4690 -150 0 0 {name=l38 sig_type=std_logic lab=R}
C {lab_pin.sym} 5090 -150 0 0 {name=l39 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 5390 -320 0 0 {name=l40 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5650 -40 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -240 -100 0 1 {name=l42 sig_type=std_logic lab=UP}
C {lab_pin.sym} -240 -70 0 1 {name=l43 sig_type=std_logic lab=UPB}
C {lab_pin.sym} -240 -40 0 1 {name=l44 sig_type=std_logic lab=DN}
C {lab_pin.sym} -240 -10 0 1 {name=l45 sig_type=std_logic lab=DNB}
C {lab_pin.sym} -240 20 0 1 {name=l46 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 5850 -100 0 0 {name=l47 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 5850 -70 0 0 {name=l48 sig_type=std_logic lab=VDUMP}
