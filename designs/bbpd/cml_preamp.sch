v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML preamplifier shared by the data and edge samplers: input pair M1/M2 with dummies MD, loads RL1/RL2, tail M3} -500 -560 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=VDD}
N -520 -420 -460 -420 {}
C {lab_pin.sym} -460 -420 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=VSS}
N -520 -380 -460 -380 {}
C {lab_pin.sym} -460 -380 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -520 -340 0 1 {name=p3 lab=INP}
N -520 -340 -460 -340 {}
C {lab_pin.sym} -460 -340 0 1 {name=l3 sig_type=std_logic lab=INP}
C {ipin.sym} -520 -300 0 1 {name=p4 lab=INN}
N -520 -300 -460 -300 {}
C {lab_pin.sym} -460 -300 0 1 {name=l4 sig_type=std_logic lab=INN}
C {ipin.sym} -520 -260 0 1 {name=p5 lab=VBN}
N -520 -260 -460 -260 {}
C {lab_pin.sym} -460 -260 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {opin.sym} 520 -420 0 0 {name=p6 lab=OUTP}
N 460 -420 520 -420 {}
C {lab_pin.sym} 460 -420 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {opin.sym} 520 -380 0 0 {name=p7 lab=OUTN}
N 460 -380 520 -380 {}
C {lab_pin.sym} 460 -380 0 0 {name=l7 sig_type=std_logic lab=OUTN}
N -120 -420 120 -420 {}
C {lab_pin.sym} -120 -420 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po_1p41.sym} -120 -360 0 0 {name=RL1
L=5.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -140 -360 -160 -360 {}
C {lab_pin.sym} -160 -360 0 0 {name=l9 sig_type=std_logic lab=VSS}
N -120 -420 -120 -390 {}
N -120 -330 -120 -230 {}
C {lab_pin.sym} -120 -300 0 0 {name=l10 sig_type=std_logic lab=OUTN}
C {sky130_fd_pr/res_high_po_1p41.sym} 120 -360 0 0 {name=RL2
L=5.6
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 100 -360 80 -360 {}
C {lab_pin.sym} 80 -360 0 0 {name=l11 sig_type=std_logic lab=VSS}
N 120 -420 120 -390 {}
N 120 -330 120 -230 {}
C {lab_pin.sym} 120 -300 0 1 {name=l12 sig_type=std_logic lab=OUTP}
C {sky130_fd_pr/nfet_01v8.sym} -140 -200 0 0 {name=M1
L=0.3
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -160 -200 -200 -200 {}
C {lab_pin.sym} -200 -200 0 0 {name=l13 sig_type=std_logic lab=INP}
N -120 -200 -100 -200 {}
C {lab_pin.sym} -100 -200 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -200 0 1 {name=M2
L=0.3
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 160 -200 200 -200 {}
C {lab_pin.sym} 200 -200 0 1 {name=l15 sig_type=std_logic lab=INN}
N 120 -200 100 -200 {}
C {lab_pin.sym} 100 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
N -120 -230 -120 -230 {}
N 120 -230 120 -230 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -40 0 0 {name=M3
L=0.5
W=24
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -40 -40 -80 -40 {}
C {lab_pin.sym} -80 -40 0 0 {name=l17 sig_type=std_logic lab=VBN}
N 0 -40 20 -40 {}
C {lab_pin.sym} 20 -40 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 0 -10 0 10 {}
C {lab_pin.sym} 0 10 0 0 {name=l19 sig_type=std_logic lab=VSS}
N -120 -170 -120 -120 {}
N -120 -120 120 -120 {}
N 120 -120 120 -170 {}
N 0 -120 0 -70 {}
C {lab_wire.sym} 0 -120 0 0 {name=l20 sig_type=std_logic lab=s}
C {sky130_fd_pr/nfet_01v8.sym} -320 -40 0 0 {name=MD
L=0.3
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N -300 -70 -300 -90 {}
C {lab_pin.sym} -300 -90 0 0 {name=l21 sig_type=std_logic lab=s}
N -340 -40 -380 -40 {}
C {lab_pin.sym} -380 -40 0 0 {name=l22 sig_type=std_logic lab=VSS}
N -300 -10 -300 10 {}
C {lab_pin.sym} -300 10 0 0 {name=l23 sig_type=std_logic lab=s}
N -300 -40 -280 -40 {}
C {lab_pin.sym} -280 -40 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MD: the input pair's dummy fingers (one at each end of its row)} -400 20 0 0 0.25 0.25 {}
