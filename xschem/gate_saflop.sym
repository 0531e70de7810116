v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wx=@wx wp=@wp wt=@wt l=@l"
template="name=x1 wn=1.5u wx=1u wp=0.6u wt=3u l=0.13u"
}
V {}
S {}
E {}
B 4 -80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DB dir=in}
L 4 -100 20 -80 20 {}
T {DB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CK dir=in}
L 4 -100 40 -80 40 {}
T {CK} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=R dir=out}
L 4 80 0 100 0 {}
T {R} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=NR dir=out}
L 4 80 20 100 20 {}
T {NR} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=Q dir=out}
L 4 80 40 100 40 {}
T {Q} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
L 4 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {@symname} -75 105 0 0 0.2 0.2 {}
T {@name} -75 -40 0 0 0.2 0.2 {}
T {sense-amplifier flop} -75 120 0 0 0.15 0.15 {}
