v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBP dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VBNV dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VBPV dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VDD dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {VCTRL} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {IB} -75 14 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
T {VBN} 75 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
T {VBP} 75 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
T {VBNV} 75 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
T {VBPV} 75 54 0 1 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {VDD} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {VSS} -75 54 0 0 0.2 0.2 {}
T {@symname} -70 85 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
