v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BBPD bias: I = V(vdiv) / RS, V(vdiv) = RB / (RA + RB) VDD held across RS (three load units) by the OTA MO1..MO4 and MNV;} -900 -640 0 0 0.4 0.4 {}
T {mirrored by MPD/MPM into MND: every tail carries I (W / W(MND)), so that I R_L = 2 V(vdiv) tracks the supply, not the resistor corner} -900 -610 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -520 0 1 {name=p1 lab=VDD}
N -1000 -520 -940 -520 {}
C {lab_pin.sym} -940 -520 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -1000 -480 0 1 {name=p2 lab=VSS}
N -1000 -480 -940 -480 {}
C {lab_pin.sym} -940 -480 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {opin.sym} 900 -520 0 0 {name=p3 lab=VBN}
N 840 -520 900 -520 {}
C {lab_pin.sym} 840 -520 0 0 {name=l3 sig_type=std_logic lab=VBN}
N -880 -480 760 -480 {}
C {lab_pin.sym} -880 -480 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -800 -400 0 0 {name=RA
L=68
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -820 -400 -840 -400 {}
C {lab_pin.sym} -840 -400 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -800 -240 0 0 {name=RB
L=8
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -820 -240 -840 -240 {}
C {lab_pin.sym} -840 -240 0 0 {name=l6 sig_type=std_logic lab=VSS}
N -800 -480 -800 -430 {}
N -800 -370 -800 -270 {}
C {lab_wire.sym} -800 -320 0 0 {name=l7 sig_type=std_logic lab=vdiv}
N -800 -210 -800 -160 {}
C {lab_pin.sym} -800 -160 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -400 0 1 {name=MPB
L=1
W=2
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
N -640 -400 -660 -400 {}
C {lab_pin.sym} -660 -400 0 0 {name=l9 sig_type=std_logic lab=VDD}
N -640 -480 -640 -430 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -640 -240 0 0 {name=RPB
L=40
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -660 -240 -680 -240 {}
C {lab_pin.sym} -680 -240 0 0 {name=l10 sig_type=std_logic lab=VSS}
N -640 -370 -640 -340 {}
N -640 -340 -640 -340 {}
N -640 -340 -640 -270 {}
N -640 -210 -640 -160 {}
C {lab_pin.sym} -640 -160 0 0 {name=l11 sig_type=std_logic lab=VSS}
N -600 -400 -560 -400 {}
N -560 -400 -560 -340 {}
N -560 -340 -640 -340 {}
C {lab_wire.sym} -560 -370 0 0 {name=l12 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -360 -420 0 0 {name=MOT
L=1
W=2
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
N -340 -420 -320 -420 {}
C {lab_pin.sym} -320 -420 0 1 {name=l13 sig_type=std_logic lab=VDD}
N -340 -480 -340 -450 {}
N -380 -420 -420 -420 {}
N -420 -420 -420 -370 {}
N -420 -370 -560 -370 {}
C {sky130_fd_pr/pfet_01v8.sym} -420 -300 0 0 {name=MO1
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -400 -300 -380 -300 {}
C {lab_pin.sym} -380 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
N -440 -300 -480 -300 {}
C {lab_pin.sym} -480 -300 0 0 {name=l15 sig_type=std_logic lab=vdiv}
C {sky130_fd_pr/pfet_01v8.sym} -260 -300 0 1 {name=MO2
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N -280 -300 -300 -300 {}
C {lab_pin.sym} -300 -300 0 0 {name=l16 sig_type=std_logic lab=VDD}
N -240 -300 -200 -300 {}
C {lab_pin.sym} -200 -300 0 1 {name=l17 sig_type=std_logic lab=vs}
N -340 -390 -340 -350 {}
N -400 -330 -400 -350 {}
N -400 -350 -280 -350 {}
N -280 -350 -280 -330 {}
C {lab_wire.sym} -340 -350 0 0 {name=l18 sig_type=std_logic lab=ot}
C {sky130_fd_pr/nfet_01v8.sym} -420 -180 0 0 {name=MO3
L=1
W=2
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
N -400 -180 -380 -180 {}
C {lab_pin.sym} -380 -180 0 1 {name=l19 sig_type=std_logic lab=VSS}
N -400 -150 -400 -130 {}
C {lab_pin.sym} -400 -130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -260 -180 0 1 {name=MO4
L=1
W=2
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
N -280 -180 -300 -180 {}
C {lab_pin.sym} -300 -180 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -280 -150 -280 -130 {}
C {lab_pin.sym} -280 -130 0 0 {name=l22 sig_type=std_logic lab=VSS}
N -400 -270 -400 -210 {}
N -280 -270 -280 -210 {}
N -440 -180 -460 -180 {}
N -460 -180 -460 -230 {}
N -460 -230 -400 -230 {}
N -240 -180 -220 -180 {}
N -220 -180 -220 -160 {}
N -220 -160 -480 -160 {}
N -480 -160 -480 -230 {}
N -480 -230 -460 -230 {}
C {lab_wire.sym} -400 -230 0 0 {name=l23 sig_type=std_logic lab=o1}
N -280 -240 -120 -240 {}
C {lab_wire.sym} -160 -240 0 0 {name=l24 sig_type=std_logic lab=ng}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 -170 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N -120 -140 -120 -120 {}
C {lab_pin.sym} -120 -120 0 0 {name=l25 sig_type=std_logic lab=VSS}
N -120 -240 -120 -200 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 60 -240 0 0 {name=MNV
L=0.5
W=20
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
N 80 -240 100 -240 {}
C {lab_pin.sym} 100 -240 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -120 -240 40 -240 {}
C {lab_wire.sym} 80 -200 0 0 {name=l27 sig_type=std_logic lab=vs}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 -150 0 0 {name=RS1
L=3.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 60 -150 40 -150 {}
C {lab_pin.sym} 40 -150 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 80 -210 80 -180 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 -70 0 0 {name=RS2
L=3.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 60 -70 40 -70 {}
C {lab_pin.sym} 40 -70 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 80 -120 80 -100 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 10 0 0 {name=RS3
L=3.7
model=res_high_po_1p41
spiceprefix=X
mult=1}
N 60 10 40 10 {}
C {lab_pin.sym} 40 10 0 0 {name=l30 sig_type=std_logic lab=VSS}
N 80 -40 80 -20 {}
N 80 40 80 60 {}
C {lab_pin.sym} 80 60 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 60 -400 0 0 {name=MPD
L=1
W=8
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
N 80 -400 100 -400 {}
C {lab_pin.sym} 100 -400 0 1 {name=l32 sig_type=std_logic lab=VDD}
N 80 -480 80 -430 {}
N 80 -370 80 -270 {}
C {lab_wire.sym} 80 -330 0 0 {name=l33 sig_type=std_logic lab=pd}
N 40 -400 20 -400 {}
N 20 -400 20 -340 {}
N 20 -340 80 -340 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 1 {name=MPM
L=1
W=8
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
N 280 -400 260 -400 {}
C {lab_pin.sym} 260 -400 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 280 -480 280 -430 {}
N 320 -400 340 -400 {}
N 340 -400 340 -420 {}
N 340 -420 20 -420 {}
N 20 -420 20 -400 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 1 {name=MND
L=0.5
W=4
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
N 280 -200 260 -200 {}
C {lab_pin.sym} 260 -200 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 280 -170 280 -150 {}
C {lab_pin.sym} 280 -150 0 0 {name=l36 sig_type=std_logic lab=VSS}
N 280 -370 280 -230 {}
N 320 -200 340 -200 {}
N 340 -200 340 -260 {}
N 340 -260 280 -260 {}
N 280 -260 840 -260 {}
C {lab_wire.sym} 600 -260 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 840 -260 0 0 {name=l38 sig_type=std_logic lab=VBN}
