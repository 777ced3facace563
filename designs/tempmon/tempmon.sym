v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 7 0 -60 0 -40 {}
T {VDD} 4 -36 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 7 0 60 0 40 {}
T {VSS} 4 24 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBE1 dir=out}
L 7 80 -20 60 -20 {}
T {VBE1} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=VBE8 dir=out}
L 7 80 20 60 20 {}
T {VBE8} 55 14 0 1 0.2 0.2 {}
T {@symname} -55 22 0 0 0.25 0.25 {}
T {@name} -60 -76 0 0 0.25 0.25 {}
