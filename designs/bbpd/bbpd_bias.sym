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
L 4 -60 40 60 40 {}
L 4 -60 -20 -60 40 {}
L 4 60 -20 60 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
L 7 -80 0 -60 0 {}
T {VDD} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
L 7 -80 20 -60 20 {}
T {VSS} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=out}
L 7 60 0 80 0 {}
T {VBN} 55 -6 0 1 0.2 0.2 {}
T {@symname} -50 22 0 0 0.25 0.25 {}
T {@name} -60 -36 0 0 0.25 0.25 {}
T {BBPD bias} -50 4 0 0 0.2 0.2 {}
