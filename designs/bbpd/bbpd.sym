v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 7 0 -140 0 -120 {}
T {VDD} 4 -116 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 7 0 140 0 120 {}
T {VSS} 4 104 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=DINP dir=in}
L 7 -80 -60 -60 -60 {}
T {DINP} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DINN dir=in}
L 7 -80 -20 -60 -20 {}
T {DINN} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=CKP dir=in}
L 7 -80 20 -60 20 {}
T {CKP} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=CKN dir=in}
L 7 -80 60 -60 60 {}
T {CKN} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=UPP dir=out}
L 7 80 -100 60 -100 {}
T {UPP} 55 -106 0 1 0.2 0.2 {}
B 5 77.5 -62.5 82.5 -57.5 {name=UPN dir=out}
L 7 80 -60 60 -60 {}
T {UPN} 55 -66 0 1 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=DNP dir=out}
L 7 80 -20 60 -20 {}
T {DNP} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=DNN dir=out}
L 7 80 20 60 20 {}
T {DNN} 55 14 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=DOUTP dir=out}
L 7 80 60 60 60 {}
T {DOUTP} 55 54 0 1 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=DOUTN dir=out}
L 7 80 100 60 100 {}
T {DOUTN} 55 94 0 1 0.2 0.2 {}
T {@symname} -55 102 0 0 0.25 0.25 {}
T {@name} -60 -156 0 0 0.25 0.25 {}
