v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T0 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=T1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=T2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=T3 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=T4 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=T5 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=T6 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=T7 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=START dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=CLR dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CT0 dir=out}
B 5 97.5 17.5 102.5 22.5 {name=CT1 dir=out}
B 5 97.5 37.5 102.5 42.5 {name=CT2 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=CT3 dir=out}
B 5 97.5 77.5 102.5 82.5 {name=CT4 dir=out}
B 5 97.5 97.5 102.5 102.5 {name=CT5 dir=out}
B 5 97.5 117.5 102.5 122.5 {name=CT6 dir=out}
B 5 97.5 137.5 102.5 142.5 {name=CT7 dir=out}
B 5 -102.5 197.5 -97.5 202.5 {name=VDD dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=VSS dir=inout}
T {@symname} -70 245 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
T {T0} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {T1} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {T2} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {T3} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {T4} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {T5} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {T6} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {T7} -75 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
T {START} -75 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
T {CLR} -75 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
T {VDD} -75 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
T {VSS} -75 214 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {CT0} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {CT1} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {CT2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {CT3} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {CT4} 75 74 0 1 0.2 0.2 {}
L 4 80 100 100 100 {}
T {CT5} 75 94 0 1 0.2 0.2 {}
L 4 80 120 100 120 {}
T {CT6} 75 114 0 1 0.2 0.2 {}
L 4 80 140 100 140 {}
T {CT7} 75 134 0 1 0.2 0.2 {}
