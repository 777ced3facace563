v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CTLE with its Vittoz constant-gm bias: the reference current (vittoz IOUT) feeds the core's tail mirror} -500 -400 0 0 0.3 0.3 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -260 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=INP}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=INN}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=OUTN}
C {vittoz/vittoz.sym} -200 100 0 0 {name=xbias}
C {lab_pin.sym} -280 100 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 100 0 0 {name=l9 sig_type=std_logic lab=ibias}
C {ctle/ctle.sym} 200 100 0 0 {name=xcore}
C {lab_pin.sym} 120 100 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 120 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 140 0 1 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} 120 160 0 1 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 120 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 280 140 0 0 {name=l16 sig_type=std_logic lab=ibias}
