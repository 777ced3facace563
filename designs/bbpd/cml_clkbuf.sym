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
L 4 -60 100 60 100 {}
L 4 -60 -20 -60 100 {}
L 4 60 -20 60 100 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=CKP dir=in}
L 7 -80 40 -60 40 {}
T {CKP} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CKN dir=in}
L 7 -80 60 -60 60 {}
T {CKN} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=in}
L 7 -80 80 -60 80 {}
T {VBN} -55 74 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=CK dir=out}
L 7 60 0 80 0 {}
T {CK} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=CKB dir=out}
L 7 60 20 80 20 {}
T {CKB} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 82 0 0 0.25 0.25 {}
T {@name} -60 -36 0 0 0.25 0.25 {}
T {CML clock buffer} -50 64 0 0 0.2 0.2 {}
