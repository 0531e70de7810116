v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l"
template="name=x1 wn=1u wp=1.5u l=0.13u"
}
V {}
S {}
E {}
B 4 -60 -20 60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
L 4 -80 0 -60 0 {}
T {A} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
L 4 60 0 80 0 {}
T {Y} 55 -6 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -80 20 -60 20 {}
T {VDD} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
T {@symname} -55 65 0 0 0.2 0.2 {}
T {@name} -55 -40 0 0 0.2 0.2 {}
T {Y = A (pass gate)} -55 80 0 0 0.15 0.15 {}
