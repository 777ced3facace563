v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Temperature monitor front end: diode-connected pnp Q1 (one unit) and Q8 (p = 8 units) fed equal currents; V(VBE1) - V(VBE8) = n U_T ln 8 (PTAT), V(VBE1) = V_BE (CTAT)} -1600 -700 0 0 0.4 0.4 {}
T {start-up: RSU pulls xs up (MC1, MC2 clamp it at two diode drops),} -1600 -640 0 0 0.3 0.3 {}
T {MS1 injects until MS3 (a copy of MN1) pulls xs down} -1600 -610 0 0 0.3 0.3 {}
T {PTAT core (Vittoz, K = 8): I = U_T ln 8 / R1 in weak inversion;} -1040 -640 0 0 0.3 0.3 {}
T {MN3C and MP2C are self-biased cascodes (supply rejection)} -1040 -610 0 0 0.3 0.3 {}
T {output mirror bias: MN5 = 4 x MN1, MD/MDC diode} -600 -640 0 0 0.3 0.3 {}
T {matched legs (common centroid): MA1/MA2 = MB1/MB2, cascodes MAC/MBC} -280 -640 0 0 0.3 0.3 {}
T {bipolar array: Q1 in the middle of 3 x 3 with Q8 around it, QD the ring of dummies} 140 40 0 0 0.3 0.3 {}
C {iopin.sym} -1600 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1600 520 0 1 {name=p2 lab=VSS}
C {opin.sym} 700 200 0 0 {name=p3 lab=VBE1}
C {opin.sym} 700 120 0 0 {name=p4 lab=VBE8}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -1460 -400 0 0 {name=RSU
L=200
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -1480 -200 0 0 {name=MC1
L=1
W=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} -1480 -60 0 0 {name=MC2
L=1
W=1
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} -1360 100 0 0 {name=MS3
L=2
W=5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -100 0 0 {name=MS1
L=8
W=1
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -430 0 1 {name=MP2
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -330 0 1 {name=MP2C
L=0.5
W=100
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1000 150 0 0 {name=MN1
L=2
W=5
nf=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -430 0 0 {name=MP4
L=8
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 0 0 0 {name=MN3C
L=2
W=60
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} -800 130 0 0 {name=MN3
L=2
W=5
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} -780 330 0 0 {name=R1
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 0 0 0 {name=MN5C
L=2
W=60
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -500 130 0 0 {name=MN5
L=2
W=5
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -430 0 0 {name=MD
L=20
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -330 0 0 {name=MDC
L=0.5
W=120
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -430 0 0 {name=MA2
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -330 0 0 {name=MA1
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -220 -230 0 0 {name=MAC
L=0.5
W=120
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -430 0 0 {name=MB2
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -330 0 0 {name=MB1
L=20
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -20 -230 0 0 {name=MBC
L=0.5
W=120
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 180 300 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 380 300 0 0 {name=Q8
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 580 300 0 0 {name=QD
model=pnp_05v5_W3p40L3p40
m=16
spiceprefix=X
}
N -1600 -520 -1460 -520 {}
N -1600 520 -1460 520 {}
N -1500 -250 -1460 -250 {}
N -1500 -200 -1500 -250 {}
N -1500 -110 -1460 -110 {}
N -1500 -60 -1500 -110 {}
N -1480 -400 -1500 -400 {}
N -1460 -520 -980 -520 {}
N -1460 -430 -1460 -520 {}
N -1460 -370 -1460 -300 {}
N -1460 -300 -1460 -250 {}
N -1460 -300 -1400 -300 {}
N -1460 -250 -1460 -230 {}
N -1460 -200 -1420 -200 {}
N -1460 -170 -1460 -140 {}
N -1460 -140 -1460 -110 {}
N -1460 -110 -1460 -90 {}
N -1460 -60 -1420 -60 {}
N -1460 -30 -1460 520 {}
N -1460 520 -1340 520 {}
N -1400 -300 -1340 -300 {}
N -1400 100 -1400 250 {}
N -1400 250 -1160 250 {}
N -1380 100 -1400 100 {}
N -1340 -300 -1340 -100 {}
N -1340 -100 -1340 70 {}
N -1340 -100 -1200 -100 {}
N -1340 100 -1300 100 {}
N -1340 130 -1340 520 {}
N -1340 520 -980 520 {}
N -1160 -250 -860 -250 {}
N -1160 -130 -1160 -250 {}
N -1160 -100 -1120 -100 {}
N -1160 -70 -1160 250 {}
N -1160 250 -1020 250 {}
N -1020 100 -980 100 {}
N -1020 150 -1020 100 {}
N -1020 150 -1020 250 {}
N -1020 250 -840 250 {}
N -980 -520 -780 -520 {}
N -980 -460 -980 -520 {}
N -980 -430 -1020 -430 {}
N -980 -400 -980 -380 {}
N -980 -380 -980 -360 {}
N -980 -330 -1020 -330 {}
N -980 -300 -980 0 {}
N -980 0 -980 100 {}
N -980 100 -980 120 {}
N -980 150 -940 150 {}
N -980 180 -980 520 {}
N -980 520 -780 520 {}
N -940 -430 -860 -430 {}
N -940 -330 -860 -330 {}
N -860 -430 -860 -380 {}
N -860 -430 -820 -430 {}
N -860 -380 -860 -330 {}
N -860 -380 -780 -380 {}
N -860 -330 -860 -280 {}
N -860 -280 -860 -250 {}
N -840 0 -840 130 {}
N -840 130 -840 250 {}
N -840 250 -540 250 {}
N -820 0 -840 0 {}
N -820 130 -840 130 {}
N -800 330 -820 330 {}
N -780 -520 -480 -520 {}
N -780 -460 -780 -520 {}
N -780 -430 -740 -430 {}
N -780 -400 -780 -380 {}
N -780 -380 -780 -30 {}
N -780 0 -740 0 {}
N -780 30 -780 65 {}
N -780 65 -780 100 {}
N -780 130 -740 130 {}
N -780 160 -780 230 {}
N -780 230 -780 300 {}
N -780 360 -780 520 {}
N -780 520 -480 520 {}
N -560 -430 -560 -330 {}
N -560 -330 -560 -200 {}
N -560 -200 -480 -200 {}
N -540 0 -540 130 {}
N -540 130 -540 250 {}
N -520 -430 -560 -430 {}
N -520 -330 -560 -330 {}
N -520 0 -540 0 {}
N -520 130 -540 130 {}
N -480 -520 -200 -520 {}
N -480 -460 -480 -520 {}
N -480 -430 -440 -430 {}
N -480 -400 -480 -380 {}
N -480 -380 -480 -360 {}
N -480 -330 -440 -330 {}
N -480 -300 -480 -200 {}
N -480 -200 -480 -130 {}
N -480 -130 -480 -30 {}
N -480 -130 -400 -130 {}
N -480 0 -440 0 {}
N -480 30 -480 65 {}
N -480 65 -480 100 {}
N -480 130 -440 130 {}
N -480 160 -480 520 {}
N -480 520 200 520 {}
N -400 -130 -260 -130 {}
N -260 -430 -260 -330 {}
N -260 -330 -260 -230 {}
N -260 -230 -260 -130 {}
N -260 -130 -60 -130 {}
N -240 -430 -260 -430 {}
N -240 -330 -260 -330 {}
N -240 -230 -260 -230 {}
N -200 -520 0 -520 {}
N -200 -460 -200 -520 {}
N -200 -430 -160 -430 {}
N -200 -400 -200 -380 {}
N -200 -380 -200 -360 {}
N -200 -330 -160 -330 {}
N -200 -300 -200 -280 {}
N -200 -280 -200 -260 {}
N -200 -230 -160 -230 {}
N -200 -200 -200 200 {}
N -200 200 200 200 {}
N -60 -430 -60 -330 {}
N -60 -330 -60 -230 {}
N -60 -230 -60 -130 {}
N -40 -430 -60 -430 {}
N -40 -330 -60 -330 {}
N -40 -230 -60 -230 {}
N 0 -460 0 -520 {}
N 0 -430 40 -430 {}
N 0 -400 0 -380 {}
N 0 -380 0 -360 {}
N 0 -330 40 -330 {}
N 0 -300 0 -280 {}
N 0 -280 0 -260 {}
N 0 -230 40 -230 {}
N 0 -200 0 120 {}
N 0 120 400 120 {}
N 140 300 140 400 {}
N 140 400 200 400 {}
N 160 300 140 300 {}
N 200 200 200 270 {}
N 200 200 700 200 {}
N 200 330 200 400 {}
N 200 400 200 520 {}
N 200 520 400 520 {}
N 340 300 340 400 {}
N 340 400 400 400 {}
N 360 300 340 300 {}
N 400 120 400 270 {}
N 400 120 700 120 {}
N 400 330 400 400 {}
N 400 400 400 520 {}
N 400 520 600 520 {}
N 540 300 540 400 {}
N 540 400 600 400 {}
N 560 300 540 300 {}
N 600 240 660 240 {}
N 600 270 600 240 {}
N 600 330 600 400 {}
N 600 400 600 520 {}
N 660 240 660 400 {}
N 660 400 600 400 {}
C {lab_pin.sym} -1500 -400 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -1400 -300 0 0 {name=l2 sig_type=std_logic lab=xs}
C {lab_wire.sym} -1460 -140 0 0 {name=l3 sig_type=std_logic lab=xc}
C {lab_wire.sym} -980 -380 0 1 {name=l4 sig_type=std_logic lab=y2}
C {lab_pin.sym} -820 330 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -860 -280 0 0 {name=l6 sig_type=std_logic lab=vp}
C {lab_wire.sym} -780 65 0 1 {name=l7 sig_type=std_logic lab=x3}
C {lab_wire.sym} -780 230 0 1 {name=l8 sig_type=std_logic lab=vr}
C {lab_wire.sym} -980 0 0 1 {name=l9 sig_type=std_logic lab=vn}
C {lab_wire.sym} -480 65 0 1 {name=l10 sig_type=std_logic lab=x5}
C {lab_wire.sym} -480 -380 0 1 {name=l11 sig_type=std_logic lab=dd}
C {lab_wire.sym} -400 -130 0 0 {name=l12 sig_type=std_logic lab=vg}
C {lab_wire.sym} -200 -380 0 1 {name=l13 sig_type=std_logic lab=a1}
C {lab_wire.sym} -200 -280 0 1 {name=l14 sig_type=std_logic lab=ac}
C {lab_wire.sym} 0 -380 0 1 {name=l15 sig_type=std_logic lab=b1}
C {lab_wire.sym} 0 -280 0 1 {name=l16 sig_type=std_logic lab=bc}
C {lab_pin.sym} -1420 -200 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1420 -60 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1300 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1120 -100 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1020 -430 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1020 -330 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -940 150 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 -430 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -740 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 130 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 0 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 130 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -440 -430 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -440 -330 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 -430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 -330 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -160 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -430 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -330 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 40 -230 0 1 {name=l36 sig_type=std_logic lab=VDD}
