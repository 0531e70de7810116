v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=1u wp=2u l=0.13u"
}
V {}
S {}
E {}
B 4 -60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CK dir=in}
L 4 -80 0 -60 0 {}
T {CK} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=QO dir=in}
L 4 -80 20 -60 20 {}
T {QO} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PR dir=in}
L 4 -80 40 -60 40 {}
T {PR} -55 34 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Q dir=out}
L 4 60 0 80 0 {}
T {Q} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
L 4 60 20 80 20 {}
T {QB} 55 14 0 1 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VDD dir=inout}
L 4 -80 60 -60 60 {}
T {VDD} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VSS dir=inout}
L 4 -80 80 -60 80 {}
T {VSS} -55 74 0 0 0.2 0.2 {}
T {@symname} -55 105 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
T {D=1; set on CK rising, cleared when Q and QO} -55 120 0 0 0.15 0.15 {}
