v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -200 0 0 {name=p1 lab=CK}
C {ipin.sym} -560 100 0 0 {name=p2 lab=QO}
C {ipin.sym} -560 -300 0 0 {name=p3 lab=PR}
C {opin.sym} 760 0 0 0 {name=p4 lab=Q}
C {opin.sym} 760 -240 0 0 {name=p5 lab=QB}
C {iopin.sym} -560 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 400 0 0 {name=p7 lab=VSS}
T {gate_pfdflop: PFD flip-flop with D = 1, self-clearing, sizes from the instance (wn, wp, l)} -560 -660 0 0 0.25 0.25 {}
T {CK rising sets it: X, precharged high while CK is low, pulls QB low through ME-MF, and Q rises. X is discharged, which} -560 -625 0 0 0.15 0.15 {}
T {clears QB through MG, as soon as Q and QO (the other flop's Q) are both high: two N stacks in parallel, Q over QO and} -560 -603 0 0 0.15 0.15 {}
T {QO over Q, so the clear does not depend on which flop set last. X then stays low until CK falls (no second set on the} -560 -581 0 0 0.15 0.15 {}
T {same edge). PR = 1 holds X low and QB high (static clear). Reset loop: Q rises -> X falls -> QB rises -> Q falls.} -560 -559 0 0 0.15 0.15 {}
C {code_shown.sym} 500 -660 0 0 {name=PARAMS only_toplevel=true
value=".param wn=1u wp=2u l=0.13u"}
N -560 -400 760 -400 {}
N -560 400 760 400 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MH l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: blocks the precharge while PR
clears (static)} -255 -324 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -200 0 0 {name=MB l=l w=wp ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp: precharges X while CK is low;
equal to MH (series pair)} -255 -224 0 0 0.11 0.11 {}
N -280 -330 -280 -400 {}
N -280 -300 -280 -330 {}
N -280 -270 -280 -230 {}
N -280 -200 -260 -200 {}
C {lab_pin.sym} -260 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -560 -300 -320 -300 {}
N -560 -200 -320 -200 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=MI l=l w='wn/2' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn/2: static clear of X (PR), not
timed} -255 176 0 0 0.11 0.11 {}
N -280 -170 -280 170 {}
N -280 230 -280 400 {}
N -280 200 -280 230 {}
N -320 200 -340 200 {}
C {lab_pin.sym} -340 200 0 1 {name=l2 sig_type=std_logic lab=PR}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 0 0 0 {name=MC1 l=l w='wn/2' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn/2: clear stack 1, Q on top; X
only drives ME and MG, so a small
stack discharges it fast} -95 -24 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 200 0 0 {name=MC2 l=l w='wn/2' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn/2: clear stack 1, QO at the
bottom} -95 176 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=MC3 l=l w='wn/2' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn/2: clear stack 2, QO on top
(pin-symmetric with stack 1)} 105 -24 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 200 0 0 {name=MC4 l=l w='wn/2' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wn/2: clear stack 2, Q at the
bottom} 105 176 0 0 0.11 0.11 {}
N -120 30 -120 170 {}
N 80 30 80 170 {}
N -120 230 -120 400 {}
N 80 230 80 400 {}
N -120 200 -120 230 {}
N 80 200 80 230 {}
N -120 0 -100 0 {}
C {lab_pin.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 80 0 100 0 {}
C {lab_pin.sym} 100 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
N -120 -30 -120 -100 {}
N -120 -100 -280 -100 {}
N 80 -30 80 -100 {}
N 80 -100 -120 -100 {}
N -160 0 -180 0 {}
C {lab_pin.sym} -180 0 0 1 {name=l5 sig_type=std_logic lab=Q}
N -160 200 -180 200 {}
C {lab_pin.sym} -180 200 0 1 {name=l6 sig_type=std_logic lab=QO}
N 40 0 20 0 {}
C {lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=QO}
N 40 200 20 200 {}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=Q}
N -560 100 -520 100 {}
C {lab_pin.sym} -520 100 0 0 {name=l9 sig_type=std_logic lab=QO}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -300 0 0 {name=MD l=l w='wp/2' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wp/2: holds QB high while CK is
low, not timed} 305 -324 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=MG l=l w='1.5*wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.5 wp: X low pulls QB up, the
reset loop's P edge: wide} 465 -324 0 0 0.11 0.11 {}
N 280 -330 280 -400 {}
N 280 -300 280 -330 {}
N 440 -330 440 -400 {}
N 440 -300 440 -330 {}
N 240 -300 220 -300 {}
C {lab_pin.sym} 220 -300 0 1 {name=l10 sig_type=std_logic lab=CK}
N 400 -300 380 -300 {}
C {lab_pin.sym} 380 -300 0 1 {name=l11 sig_type=std_logic lab=X}
N 280 -270 280 -240 {}
N 280 -240 440 -240 {}
N 440 -240 440 -270 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=ME l=l w='2*wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 wn: set stack top (X); a two-
stack, so twice a single N} 305 -24 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MF l=l w='2*wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2 wn: set stack bottom (CK), equal
to ME} 305 176 0 0 0.11 0.11 {}
N 280 -240 280 -30 {}
N 280 30 280 170 {}
N 280 230 280 400 {}
N 280 200 280 230 {}
N 280 0 300 0 {}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 80 -100 200 -100 {}
N 200 -100 200 0 {}
N 200 0 240 0 {}
N 240 200 220 200 {}
C {lab_pin.sym} 220 200 0 1 {name=l13 sig_type=std_logic lab=CK}
C {lab_pin.sym} -280 -100 0 0 {name=l14 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -150 0 0 {name=MQP l=l w='1.5*wp' ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.5 wp: Q drives both flops' clear
stacks and the PFD's output stages} 605 -174 0 0 0.11 0.11 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=MQN l=l w='1.5*wn' ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.5 wn: as MQP, N half} 605 126 0 0 0.11 0.11 {}
N 580 -180 580 -400 {}
N 580 -150 580 -180 {}
N 580 180 580 400 {}
N 580 150 580 180 {}
N 540 -150 540 150 {}
N 440 -240 520 -240 {}
N 520 -240 520 0 {}
N 520 0 540 0 {}
N 580 -120 580 120 {}
N 580 0 760 0 {}
N 520 -240 760 -240 {}
T {QB} 445 -265 0 0 0.15 0.15 {}
