v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 160 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=RSTN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=REF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=A dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=B dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=MASKA dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=MASKB dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=EN dir=out}
B 5 97.5 17.5 102.5 22.5 {name=LG dir=out}
B 5 97.5 37.5 102.5 42.5 {name=AM dir=out}
B 5 97.5 57.5 102.5 62.5 {name=BM dir=out}
B 5 97.5 77.5 102.5 82.5 {name=PRST dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=VDD dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
T {@symname} -70 165 0 0 0.25 0.25 {}
T {@name} -70 -40 0 0 0.25 0.25 {}
L 4 -100 0 -80 0 {}
T {RSTN} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {REF} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {A} -75 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
T {B} -75 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
T {MASKA} -75 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
T {MASKB} -75 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
T {VDD} -75 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
T {VSS} -75 134 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
T {EN} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {LG} 75 14 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {AM} 75 34 0 1 0.2 0.2 {}
L 4 80 60 100 60 {}
T {BM} 75 54 0 1 0.2 0.2 {}
L 4 80 80 100 80 {}
T {PRST} 75 74 0 1 0.2 0.2 {}
