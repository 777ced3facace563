v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML latch: track pair M1/M2, regenerating pair M3/M4, clock pair M5/M6, tail M7; loads on VL} -500 -560 0 0 0.4 0.4 {}
C {iopin.sym} -520 -420 0 1 {name=p1 lab=VDD}
N -520 -420 -460 -420 {}
C {lab_pin.sym} -460 -420 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -520 -380 0 1 {name=p2 lab=VL}
N -520 -380 -460 -380 {}
C {lab_pin.sym} -460 -380 0 1 {name=l2 sig_type=std_logic lab=VL}
C {iopin.sym} -520 -340 0 1 {name=p3 lab=VSS}
N -520 -340 -460 -340 {}
C {lab_pin.sym} -460 -340 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {ipin.sym} -520 -300 0 1 {name=p4 lab=DP}
N -520 -300 -460 -300 {}
C {lab_pin.sym} -460 -300 0 1 {name=l4 sig_type=std_logic lab=DP}
C {ipin.sym} -520 -260 0 1 {name=p5 lab=DN}
N -520 -260 -460 -260 {}
C {lab_pin.sym} -460 -260 0 1 {name=l5 sig_type=std_logic lab=DN}
C {ipin.sym} -520 -220 0 1 {name=p6 lab=CKP}
N -520 -220 -460 -220 {}
C {lab_pin.sym} -460 -220 0 1 {name=l6 sig_type=std_logic lab=CKP}
C {ipin.sym} -520 -180 0 1 {name=p7 lab=CKN}
N -520 -180 -460 -180 {}
C {lab_pin.sym} -460 -180 0 1 {name=l7 sig_type=std_logic lab=CKN}
C {ipin.sym} -520 -140 0 1 {name=p8 lab=VBN}
N -520 -140 -460 -140 {}
C {lab_pin.sym} -460 -140 0 1 {name=l8 sig_type=std_logic lab=VBN}
C {opin.sym} 520 -420 0 0 {name=p9 lab=QP}
N 460 -420 520 -420 {}
C {lab_pin.sym} 460 -420 0 0 {name=l9 sig_type=std_logic lab=QP}
C {opin.sym} 520 -380 0 0 {name=p10 lab=QN}
N 460 -380 520 -380 {}
C {lab_pin.sym} 460 -380 0 0 {name=l10 sig_type=std_logic lab=QN}
N -160 -420 160 -420 {}
C {lab_pin.sym} -160 -420 0 0 {name=l11 sig_type=std_logic lab=VL}
C {sky130_fd_pr/res_high_po_1p41.sym} -160 -360 0 0 {name=RL1
L=3.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -180 -360 -200 -360 {}
C {lab_pin.sym} -200 -360 0 0 {name=l12 sig_type=std_logic lab=VSS}
N -160 -420 -160 -390 {}
N -160 -330 -160 -300 {}
C {lab_pin.sym} -160 -300 0 0 {name=l13 sig_type=std_logic lab=QN}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 -360 0 0 {name=RL2
L=3.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 140 -360 120 -360 {}
C {lab_pin.sym} 120 -360 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 160 -420 160 -390 {}
N 160 -330 160 -300 {}
C {lab_pin.sym} 160 -300 0 1 {name=l15 sig_type=std_logic lab=QP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -280 -200 0 0 {name=M1
L=0.15
W=4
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
N -260 -230 -260 -250 {}
C {lab_pin.sym} -260 -250 0 0 {name=l16 sig_type=std_logic lab=QN}
N -300 -200 -340 -200 {}
C {lab_pin.sym} -340 -200 0 0 {name=l17 sig_type=std_logic lab=DP}
N -260 -200 -240 -200 {}
C {lab_pin.sym} -240 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -200 0 1 {name=M2
L=0.15
W=4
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
N -120 -230 -120 -250 {}
C {lab_pin.sym} -120 -250 0 0 {name=l19 sig_type=std_logic lab=QP}
N -80 -200 -40 -200 {}
C {lab_pin.sym} -40 -200 0 1 {name=l20 sig_type=std_logic lab=DN}
N -120 -200 -140 -200 {}
C {lab_pin.sym} -140 -200 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M3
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
N 120 -230 120 -250 {}
C {lab_pin.sym} 120 -250 0 0 {name=l22 sig_type=std_logic lab=QN}
N 80 -200 40 -200 {}
C {lab_pin.sym} 40 -200 0 0 {name=l23 sig_type=std_logic lab=QP}
N 120 -200 140 -200 {}
C {lab_pin.sym} 140 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -200 0 1 {name=M4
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
N 260 -230 260 -250 {}
C {lab_pin.sym} 260 -250 0 0 {name=l25 sig_type=std_logic lab=QP}
N 300 -200 340 -200 {}
C {lab_pin.sym} 340 -200 0 1 {name=l26 sig_type=std_logic lab=QN}
N 260 -200 240 -200 {}
C {lab_pin.sym} 240 -200 0 0 {name=l27 sig_type=std_logic lab=VSS}
N -260 -170 -260 -140 {}
N -260 -140 -120 -140 {}
N -120 -140 -120 -170 {}
N 120 -170 120 -140 {}
N 120 -140 260 -140 {}
N 260 -140 260 -170 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -180 -60 0 0 {name=M5
L=0.15
W=6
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
N -200 -60 -240 -60 {}
C {lab_pin.sym} -240 -60 0 0 {name=l28 sig_type=std_logic lab=CKP}
N -160 -60 -140 -60 {}
C {lab_pin.sym} -140 -60 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -60 0 1 {name=M6
L=0.15
W=6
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
N 200 -60 240 -60 {}
C {lab_pin.sym} 240 -60 0 1 {name=l30 sig_type=std_logic lab=CKN}
N 160 -60 140 -60 {}
C {lab_pin.sym} 140 -60 0 0 {name=l31 sig_type=std_logic lab=VSS}
N -160 -140 -160 -90 {}
N 160 -140 160 -90 {}
C {lab_wire.sym} -160 -140 0 0 {name=l32 sig_type=std_logic lab=st}
C {lab_wire.sym} 160 -140 0 0 {name=l33 sig_type=std_logic lab=sh}
C {sky130_fd_pr/nfet_01v8.sym} -20 80 0 0 {name=M7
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
N -40 80 -80 80 {}
C {lab_pin.sym} -80 80 0 0 {name=l34 sig_type=std_logic lab=VBN}
N 0 80 20 80 {}
C {lab_pin.sym} 20 80 0 1 {name=l35 sig_type=std_logic lab=VSS}
N 0 110 0 130 {}
C {lab_pin.sym} 0 130 0 0 {name=l36 sig_type=std_logic lab=VSS}
N -160 -30 -160 20 {}
N -160 20 160 20 {}
N 160 20 160 -30 {}
N 0 20 0 50 {}
C {lab_wire.sym} 0 20 0 0 {name=l37 sig_type=std_logic lab=tl}
T {dummies: the end fingers of the common-centroid rows (MD1 input, MD2 cross, MD3 clock), every terminal at VSS} -360 170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 240 0 0 {name=MD1
L=0.15
W=4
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
N -280 210 -280 190 {}
C {lab_pin.sym} -280 190 0 0 {name=l40 sig_type=std_logic lab=VSS}
N -320 240 -360 240 {}
C {lab_pin.sym} -360 240 0 0 {name=l41 sig_type=std_logic lab=VSS}
N -280 240 -260 240 {}
C {lab_pin.sym} -260 240 0 1 {name=l42 sig_type=std_logic lab=VSS}
N -280 270 -280 290 {}
C {lab_pin.sym} -280 290 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -140 240 0 0 {name=MD2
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
N -120 210 -120 190 {}
C {lab_pin.sym} -120 190 0 0 {name=l44 sig_type=std_logic lab=VSS}
N -160 240 -200 240 {}
C {lab_pin.sym} -200 240 0 0 {name=l45 sig_type=std_logic lab=VSS}
N -120 240 -100 240 {}
C {lab_pin.sym} -100 240 0 1 {name=l46 sig_type=std_logic lab=VSS}
N -120 270 -120 290 {}
C {lab_pin.sym} -120 290 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 240 0 0 {name=MD3
L=0.15
W=6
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
N 40 210 40 190 {}
C {lab_pin.sym} 40 190 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 0 240 -40 240 {}
C {lab_pin.sym} -40 240 0 0 {name=l49 sig_type=std_logic lab=VSS}
N 40 240 60 240 {}
C {lab_pin.sym} 60 240 0 1 {name=l50 sig_type=std_logic lab=VSS}
N 40 270 40 290 {}
C {lab_pin.sym} 40 290 0 0 {name=l51 sig_type=std_logic lab=VSS}
