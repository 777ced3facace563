v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bang-bang (Alexander) phase detector: the preamplifier XPA feeds the data flip-flop on the rising clock edge (XDM, XDS), edge flip-flop on the falling edge (XEM, XES),} -1300 -760 0 0 0.4 0.4 {}
T {the data retimed on the falling edge (XRM, XRS); UP = Q3 xor Q2 (clock late), DN = Q1 xor Q2 (clock early); the edge slave's loads under RCE} -1300 -730 0 0 0.4 0.4 {}
C {iopin.sym} -1400 -660 0 1 {name=p1 lab=VDD}
N -1400 -660 -1340 -660 {}
C {lab_pin.sym} -1340 -660 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -1400 -620 0 1 {name=p2 lab=VSS}
N -1400 -620 -1340 -620 {}
C {lab_pin.sym} -1340 -620 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {ipin.sym} -1400 -580 0 1 {name=p3 lab=DINP}
N -1400 -580 -1340 -580 {}
C {lab_pin.sym} -1340 -580 0 1 {name=l3 sig_type=std_logic lab=DINP}
C {ipin.sym} -1400 -540 0 1 {name=p4 lab=DINN}
N -1400 -540 -1340 -540 {}
C {lab_pin.sym} -1340 -540 0 1 {name=l4 sig_type=std_logic lab=DINN}
C {ipin.sym} -1400 -500 0 1 {name=p5 lab=CKP}
N -1400 -500 -1340 -500 {}
C {lab_pin.sym} -1340 -500 0 1 {name=l5 sig_type=std_logic lab=CKP}
C {ipin.sym} -1400 -460 0 1 {name=p6 lab=CKN}
N -1400 -460 -1340 -460 {}
C {lab_pin.sym} -1340 -460 0 1 {name=l6 sig_type=std_logic lab=CKN}
C {opin.sym} 1500 -660 0 0 {name=p7 lab=UPP}
N 1440 -660 1500 -660 {}
C {lab_pin.sym} 1440 -660 0 0 {name=l7 sig_type=std_logic lab=UPP}
C {opin.sym} 1500 -620 0 0 {name=p8 lab=UPN}
N 1440 -620 1500 -620 {}
C {lab_pin.sym} 1440 -620 0 0 {name=l8 sig_type=std_logic lab=UPN}
C {opin.sym} 1500 -580 0 0 {name=p9 lab=DNP}
N 1440 -580 1500 -580 {}
C {lab_pin.sym} 1440 -580 0 0 {name=l9 sig_type=std_logic lab=DNP}
C {opin.sym} 1500 -540 0 0 {name=p10 lab=DNN}
N 1440 -540 1500 -540 {}
C {lab_pin.sym} 1440 -540 0 0 {name=l10 sig_type=std_logic lab=DNN}
C {opin.sym} 1500 -500 0 0 {name=p11 lab=DOUTP}
N 1440 -500 1500 -500 {}
C {lab_pin.sym} 1440 -500 0 0 {name=l11 sig_type=std_logic lab=DOUTP}
C {opin.sym} 1500 -460 0 0 {name=p12 lab=DOUTN}
N 1440 -460 1500 -460 {}
C {lab_pin.sym} 1440 -460 0 0 {name=l12 sig_type=std_logic lab=DOUTN}
C {bbpd/cml_clkbuf.sym} -1100 -260 0 0 {name=XCK}
N -1180 -260 -1220 -260 {}
C {lab_pin.sym} -1220 -260 0 0 {name=l13 sig_type=std_logic lab=VDD}
N -1180 -240 -1220 -240 {}
C {lab_pin.sym} -1220 -240 0 0 {name=l14 sig_type=std_logic lab=VSS}
N -1180 -220 -1220 -220 {}
C {lab_pin.sym} -1220 -220 0 0 {name=l15 sig_type=std_logic lab=CKP}
N -1180 -200 -1220 -200 {}
C {lab_pin.sym} -1220 -200 0 0 {name=l16 sig_type=std_logic lab=CKN}
N -1180 -180 -1220 -180 {}
C {lab_pin.sym} -1220 -180 0 0 {name=l17 sig_type=std_logic lab=vbn}
N -1020 -260 -980 -260 {}
C {lab_pin.sym} -980 -260 0 1 {name=l18 sig_type=std_logic lab=ck}
N -1020 -240 -980 -240 {}
C {lab_pin.sym} -980 -240 0 1 {name=l19 sig_type=std_logic lab=ckb}
C {bbpd/cml_preamp.sym} -1000 -620 0 0 {name=XPA}
N -1080 -620 -1120 -620 {}
C {lab_pin.sym} -1120 -620 0 0 {name=l20 sig_type=std_logic lab=VDD}
N -1080 -600 -1120 -600 {}
C {lab_pin.sym} -1120 -600 0 0 {name=l21 sig_type=std_logic lab=VSS}
N -1080 -580 -1120 -580 {}
C {lab_pin.sym} -1120 -580 0 0 {name=l22 sig_type=std_logic lab=DINP}
N -1080 -560 -1120 -560 {}
C {lab_pin.sym} -1120 -560 0 0 {name=l23 sig_type=std_logic lab=DINN}
N -1080 -540 -1120 -540 {}
C {lab_pin.sym} -1120 -540 0 0 {name=l24 sig_type=std_logic lab=vbn}
N -920 -620 -880 -620 {}
C {lab_pin.sym} -880 -620 0 1 {name=l25 sig_type=std_logic lab=pap}
N -920 -600 -880 -600 {}
C {lab_pin.sym} -880 -600 0 1 {name=l26 sig_type=std_logic lab=pan}
C {bbpd/cml_latch_m.sym} -700 -600 0 0 {name=XDM}
N -780 -600 -820 -600 {}
C {lab_pin.sym} -820 -600 0 0 {name=l27 sig_type=std_logic lab=VDD}
N -780 -580 -820 -580 {}
C {lab_pin.sym} -820 -580 0 0 {name=l28 sig_type=std_logic lab=VSS}
N -780 -560 -820 -560 {}
C {lab_pin.sym} -820 -560 0 0 {name=l29 sig_type=std_logic lab=pap}
N -780 -540 -820 -540 {}
C {lab_pin.sym} -820 -540 0 0 {name=l30 sig_type=std_logic lab=pan}
N -780 -520 -820 -520 {}
C {lab_pin.sym} -820 -520 0 0 {name=l31 sig_type=std_logic lab=ckb}
N -780 -500 -820 -500 {}
C {lab_pin.sym} -820 -500 0 0 {name=l32 sig_type=std_logic lab=ck}
N -780 -480 -820 -480 {}
C {lab_pin.sym} -820 -480 0 0 {name=l33 sig_type=std_logic lab=vbn}
N -620 -600 -580 -600 {}
C {lab_pin.sym} -580 -600 0 1 {name=l34 sig_type=std_logic lab=d1p}
N -620 -580 -580 -580 {}
C {lab_pin.sym} -580 -580 0 1 {name=l35 sig_type=std_logic lab=d1n}
C {bbpd/cml_latch_s.sym} -300 -600 0 0 {name=XDS}
N -380 -600 -420 -600 {}
C {lab_pin.sym} -420 -600 0 0 {name=l36 sig_type=std_logic lab=VDD}
N -380 -580 -420 -580 {}
C {lab_pin.sym} -420 -580 0 0 {name=l37 sig_type=std_logic lab=VDD}
N -380 -560 -420 -560 {}
C {lab_pin.sym} -420 -560 0 0 {name=l38 sig_type=std_logic lab=VSS}
N -380 -540 -420 -540 {}
C {lab_pin.sym} -420 -540 0 0 {name=l39 sig_type=std_logic lab=d1p}
N -380 -520 -420 -520 {}
C {lab_pin.sym} -420 -520 0 0 {name=l40 sig_type=std_logic lab=d1n}
N -380 -500 -420 -500 {}
C {lab_pin.sym} -420 -500 0 0 {name=l41 sig_type=std_logic lab=ck}
N -380 -480 -420 -480 {}
C {lab_pin.sym} -420 -480 0 0 {name=l42 sig_type=std_logic lab=ckb}
N -380 -460 -420 -460 {}
C {lab_pin.sym} -420 -460 0 0 {name=l43 sig_type=std_logic lab=vbn}
N -220 -600 -180 -600 {}
C {lab_pin.sym} -180 -600 0 1 {name=l44 sig_type=std_logic lab=DOUTP}
N -220 -580 -180 -580 {}
C {lab_pin.sym} -180 -580 0 1 {name=l45 sig_type=std_logic lab=DOUTN}
C {bbpd/cml_latch_m.sym} -700 -200 0 0 {name=XEM}
N -780 -200 -820 -200 {}
C {lab_pin.sym} -820 -200 0 0 {name=l46 sig_type=std_logic lab=VDD}
N -780 -180 -820 -180 {}
C {lab_pin.sym} -820 -180 0 0 {name=l47 sig_type=std_logic lab=VSS}
N -780 -160 -820 -160 {}
C {lab_pin.sym} -820 -160 0 0 {name=l48 sig_type=std_logic lab=pap}
N -780 -140 -820 -140 {}
C {lab_pin.sym} -820 -140 0 0 {name=l49 sig_type=std_logic lab=pan}
N -780 -120 -820 -120 {}
C {lab_pin.sym} -820 -120 0 0 {name=l50 sig_type=std_logic lab=ck}
N -780 -100 -820 -100 {}
C {lab_pin.sym} -820 -100 0 0 {name=l51 sig_type=std_logic lab=ckb}
N -780 -80 -820 -80 {}
C {lab_pin.sym} -820 -80 0 0 {name=l52 sig_type=std_logic lab=vbn}
N -620 -200 -580 -200 {}
C {lab_pin.sym} -580 -200 0 1 {name=l53 sig_type=std_logic lab=e1p}
N -620 -180 -580 -180 {}
C {lab_pin.sym} -580 -180 0 1 {name=l54 sig_type=std_logic lab=e1n}
C {bbpd/cml_latch_s.sym} -300 -200 0 0 {name=XES}
N -380 -200 -420 -200 {}
C {lab_pin.sym} -420 -200 0 0 {name=l55 sig_type=std_logic lab=VDD}
N -380 -180 -420 -180 {}
C {lab_pin.sym} -420 -180 0 0 {name=l56 sig_type=std_logic lab=vle}
N -380 -160 -420 -160 {}
C {lab_pin.sym} -420 -160 0 0 {name=l57 sig_type=std_logic lab=VSS}
N -380 -140 -420 -140 {}
C {lab_pin.sym} -420 -140 0 0 {name=l58 sig_type=std_logic lab=e1p}
N -380 -120 -420 -120 {}
C {lab_pin.sym} -420 -120 0 0 {name=l59 sig_type=std_logic lab=e1n}
N -380 -100 -420 -100 {}
C {lab_pin.sym} -420 -100 0 0 {name=l60 sig_type=std_logic lab=ckb}
N -380 -80 -420 -80 {}
C {lab_pin.sym} -420 -80 0 0 {name=l61 sig_type=std_logic lab=ck}
N -380 -60 -420 -60 {}
C {lab_pin.sym} -420 -60 0 0 {name=l62 sig_type=std_logic lab=vbn}
N -220 -200 -180 -200 {}
C {lab_pin.sym} -180 -200 0 1 {name=l63 sig_type=std_logic lab=ep}
N -220 -180 -180 -180 {}
C {lab_pin.sym} -180 -180 0 1 {name=l64 sig_type=std_logic lab=en}
C {sky130_fd_pr/res_high_po_1p41.sym} -480 -300 0 0 {name=RCE
L=2.0
model=res_high_po_1p41
spiceprefix=X
mult=1}
N -500 -300 -520 -300 {}
C {lab_pin.sym} -520 -300 0 0 {name=l65 sig_type=std_logic lab=VSS}
N -480 -360 -480 -330 {}
C {lab_pin.sym} -480 -360 0 0 {name=l66 sig_type=std_logic lab=VDD}
N -480 -270 -480 -240 {}
C {lab_pin.sym} -480 -240 0 0 {name=l67 sig_type=std_logic lab=vle}
C {bbpd/cml_latch_s.sym} 200 -600 0 0 {name=XRM}
N 120 -600 80 -600 {}
C {lab_pin.sym} 80 -600 0 0 {name=l68 sig_type=std_logic lab=VDD}
N 120 -580 80 -580 {}
C {lab_pin.sym} 80 -580 0 0 {name=l69 sig_type=std_logic lab=VDD}
N 120 -560 80 -560 {}
C {lab_pin.sym} 80 -560 0 0 {name=l70 sig_type=std_logic lab=VSS}
N 120 -540 80 -540 {}
C {lab_pin.sym} 80 -540 0 0 {name=l71 sig_type=std_logic lab=DOUTP}
N 120 -520 80 -520 {}
C {lab_pin.sym} 80 -520 0 0 {name=l72 sig_type=std_logic lab=DOUTN}
N 120 -500 80 -500 {}
C {lab_pin.sym} 80 -500 0 0 {name=l73 sig_type=std_logic lab=ck}
N 120 -480 80 -480 {}
C {lab_pin.sym} 80 -480 0 0 {name=l74 sig_type=std_logic lab=ckb}
N 120 -460 80 -460 {}
C {lab_pin.sym} 80 -460 0 0 {name=l75 sig_type=std_logic lab=vbn}
N 280 -600 320 -600 {}
C {lab_pin.sym} 320 -600 0 1 {name=l76 sig_type=std_logic lab=r1p}
N 280 -580 320 -580 {}
C {lab_pin.sym} 320 -580 0 1 {name=l77 sig_type=std_logic lab=r1n}
C {bbpd/cml_latch_s.sym} 600 -600 0 0 {name=XRS}
N 520 -600 480 -600 {}
C {lab_pin.sym} 480 -600 0 0 {name=l78 sig_type=std_logic lab=VDD}
N 520 -580 480 -580 {}
C {lab_pin.sym} 480 -580 0 0 {name=l79 sig_type=std_logic lab=VDD}
N 520 -560 480 -560 {}
C {lab_pin.sym} 480 -560 0 0 {name=l80 sig_type=std_logic lab=VSS}
N 520 -540 480 -540 {}
C {lab_pin.sym} 480 -540 0 0 {name=l81 sig_type=std_logic lab=r1p}
N 520 -520 480 -520 {}
C {lab_pin.sym} 480 -520 0 0 {name=l82 sig_type=std_logic lab=r1n}
N 520 -500 480 -500 {}
C {lab_pin.sym} 480 -500 0 0 {name=l83 sig_type=std_logic lab=ckb}
N 520 -480 480 -480 {}
C {lab_pin.sym} 480 -480 0 0 {name=l84 sig_type=std_logic lab=ck}
N 520 -460 480 -460 {}
C {lab_pin.sym} 480 -460 0 0 {name=l85 sig_type=std_logic lab=vbn}
N 680 -600 720 -600 {}
C {lab_pin.sym} 720 -600 0 1 {name=l86 sig_type=std_logic lab=rp}
N 680 -580 720 -580 {}
C {lab_pin.sym} 720 -580 0 1 {name=l87 sig_type=std_logic lab=rn}
C {bbpd/cml_xor.sym} 1100 -400 0 0 {name=XUP}
N 1020 -400 980 -400 {}
C {lab_pin.sym} 980 -400 0 0 {name=l88 sig_type=std_logic lab=VDD}
N 1020 -380 980 -380 {}
C {lab_pin.sym} 980 -380 0 0 {name=l89 sig_type=std_logic lab=VSS}
N 1020 -360 980 -360 {}
C {lab_pin.sym} 980 -360 0 0 {name=l90 sig_type=std_logic lab=rp}
N 1020 -340 980 -340 {}
C {lab_pin.sym} 980 -340 0 0 {name=l91 sig_type=std_logic lab=rn}
N 1020 -320 980 -320 {}
C {lab_pin.sym} 980 -320 0 0 {name=l92 sig_type=std_logic lab=ep}
N 1020 -300 980 -300 {}
C {lab_pin.sym} 980 -300 0 0 {name=l93 sig_type=std_logic lab=en}
N 1020 -280 980 -280 {}
C {lab_pin.sym} 980 -280 0 0 {name=l94 sig_type=std_logic lab=vbn}
N 1180 -400 1220 -400 {}
C {lab_pin.sym} 1220 -400 0 1 {name=l95 sig_type=std_logic lab=UPP}
N 1180 -380 1220 -380 {}
C {lab_pin.sym} 1220 -380 0 1 {name=l96 sig_type=std_logic lab=UPN}
C {bbpd/cml_xor.sym} 1100 -100 0 0 {name=XDN}
N 1020 -100 980 -100 {}
C {lab_pin.sym} 980 -100 0 0 {name=l97 sig_type=std_logic lab=VDD}
N 1020 -80 980 -80 {}
C {lab_pin.sym} 980 -80 0 0 {name=l98 sig_type=std_logic lab=VSS}
N 1020 -60 980 -60 {}
C {lab_pin.sym} 980 -60 0 0 {name=l99 sig_type=std_logic lab=DOUTP}
N 1020 -40 980 -40 {}
C {lab_pin.sym} 980 -40 0 0 {name=l100 sig_type=std_logic lab=DOUTN}
N 1020 -20 980 -20 {}
C {lab_pin.sym} 980 -20 0 0 {name=l101 sig_type=std_logic lab=ep}
N 1020 0 980 0 {}
C {lab_pin.sym} 980 0 0 0 {name=l102 sig_type=std_logic lab=en}
N 1020 20 980 20 {}
C {lab_pin.sym} 980 20 0 0 {name=l103 sig_type=std_logic lab=vbn}
N 1180 -100 1220 -100 {}
C {lab_pin.sym} 1220 -100 0 1 {name=l104 sig_type=std_logic lab=DNP}
N 1180 -80 1220 -80 {}
C {lab_pin.sym} 1220 -80 0 1 {name=l105 sig_type=std_logic lab=DNN}
C {bbpd/bbpd_bias.sym} -1100 100 0 0 {name=XBIAS}
N -1180 100 -1220 100 {}
C {lab_pin.sym} -1220 100 0 0 {name=l106 sig_type=std_logic lab=VDD}
N -1180 120 -1220 120 {}
C {lab_pin.sym} -1220 120 0 0 {name=l107 sig_type=std_logic lab=VSS}
N -1020 100 -980 100 {}
C {lab_pin.sym} -980 100 0 1 {name=l108 sig_type=std_logic lab=vbn}
