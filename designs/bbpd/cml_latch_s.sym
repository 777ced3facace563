v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VL dir=inout}
L 7 -80 20 -60 20 {}
T {VL} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 7 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=DP dir=in}
L 7 -80 60 -60 60 {}
T {DP} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=DN dir=in}
L 7 -80 80 -60 80 {}
T {DN} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=CKP dir=in}
L 7 -80 100 -60 100 {}
T {CKP} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=CKN dir=in}
L 7 -80 120 -60 120 {}
T {CKN} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VBN dir=in}
L 7 -80 140 -60 140 {}
T {VBN} -55 134 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=QP dir=out}
L 7 60 0 80 0 {}
T {QP} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=QN dir=out}
L 7 60 20 80 20 {}
T {QN} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 142 0 0 0.25 0.25 {}
T {@name} -60 -36 0 0 0.25 0.25 {}
T {CML latch: track pair M1/M2, regenerating pair M3/M4, clock pair M5/M6, tail M7; loads on VL} -50 124 0 0 0.2 0.2 {}
