v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML clock buffer: loads under a common shift resistor RC (clock common mode I RC lower)} -500 -600 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=VDD}
N -520 -420 -460 -420 {}
C {lab_pin.sym} -460 -420 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=VSS}
N -520 -380 -460 -380 {}
C {lab_pin.sym} -460 -380 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -520 -340 0 1 {name=p3 lab=CKP}
N -520 -340 -460 -340 {}
C {lab_pin.sym} -460 -340 0 1 {name=l3 sig_type=std_logic lab=CKP}
C {ipin.sym} -520 -300 0 1 {name=p4 lab=CKN}
N -520 -300 -460 -300 {}
C {lab_pin.sym} -460 -300 0 1 {name=l4 sig_type=std_logic lab=CKN}
C {ipin.sym} -520 -260 0 1 {name=p5 lab=VBN}
N -520 -260 -460 -260 {}
C {lab_pin.sym} -460 -260 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {opin.sym} 520 -420 0 0 {name=p6 lab=CK}
N 460 -420 520 -420 {}
C {lab_pin.sym} 460 -420 0 0 {name=l6 sig_type=std_logic lab=CK}
C {opin.sym} 520 -380 0 0 {name=p7 lab=CKB}
N 460 -380 520 -380 {}
C {lab_pin.sym} 460 -380 0 0 {name=l7 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -500 0 0 {name=RC
L=2.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -20 -500 -40 -500 {}
C {lab_pin.sym} -40 -500 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 0 -560 0 -530 {}
C {lab_pin.sym} 0 -560 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 0 -470 0 -420 {}
C {lab_wire.sym} 0 -420 0 0 {name=l10 sig_type=std_logic lab=vl}
N -160 -420 160 -420 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -160 -360 0 0 {name=RL1
L=2.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -180 -360 -200 -360 {}
C {lab_pin.sym} -200 -360 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -160 -420 -160 -390 {}
N -160 -330 -160 -240 {}
C {lab_pin.sym} -160 -300 0 0 {name=l12 sig_type=std_logic lab=CKB}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 -360 0 0 {name=RL2
L=2.4
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 140 -360 120 -360 {}
C {lab_pin.sym} 120 -360 0 0 {name=l13 sig_type=std_logic lab=VSS}
N 160 -420 160 -390 {}
N 160 -330 160 -240 {}
C {lab_pin.sym} 160 -300 0 1 {name=l14 sig_type=std_logic lab=CK}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -210 0 0 {name=M1
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -200 -210 -240 -210 {}
C {lab_pin.sym} -240 -210 0 0 {name=l15 sig_type=std_logic lab=CKP}
N -160 -210 -140 -210 {}
C {lab_pin.sym} -140 -210 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -210 0 1 {name=M2
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 200 -210 240 -210 {}
C {lab_pin.sym} 240 -210 0 1 {name=l17 sig_type=std_logic lab=CKN}
N 160 -210 140 -210 {}
C {lab_pin.sym} 140 -210 0 0 {name=l18 sig_type=std_logic lab=VSS}
N -160 -240 -160 -240 {}
N 160 -240 160 -240 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -60 0 0 {name=M3
L=0.5
W=48
nf=8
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
N -40 -60 -80 -60 {}
C {lab_pin.sym} -80 -60 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 0 -60 20 -60 {}
C {lab_pin.sym} 20 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 0 -30 0 -10 {}
C {lab_pin.sym} 0 -10 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -160 -180 -160 -130 {}
N -160 -130 160 -130 {}
N 160 -130 160 -180 {}
N 0 -130 0 -90 {}
C {lab_wire.sym} 0 -130 0 0 {name=l22 sig_type=std_logic lab=tl}
