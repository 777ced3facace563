v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench-eye: the phase detector symbol (designs/bbpd/bbpd.sym) in a user's bench: 1.8 V supply, a CML clock
at 1.25 GHz on CKP/CKN (common mode 1.6 V, 0.4 V per pin), data at DINP/DINN +-50 mV differential around 1.49 V
changing a quarter UI after each rising clock edge (the clock is late), 30 fF on every output; the average
supply current, UP and DN, and DOUT's swing} -620 -420 0 0 0.3 0.3 {}
C {bbpd/bbpd.sym} 0 0 0 0 {name=x1}
N 0 -140 0 -180 {}
C {lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 0 140 0 180 {}
C {gnd.sym} 0 180 0 0 {name=l2 lab=GND}
N -80 -60 -140 -60 {}
C {lab_pin.sym} -140 -60 0 0 {name=l3 sig_type=std_logic lab=dinp}
N -80 -20 -140 -20 {}
C {lab_pin.sym} -140 -20 0 0 {name=l4 sig_type=std_logic lab=dinn}
N -80 20 -140 20 {}
C {lab_pin.sym} -140 20 0 0 {name=l5 sig_type=std_logic lab=ckp}
N -80 60 -140 60 {}
C {lab_pin.sym} -140 60 0 0 {name=l6 sig_type=std_logic lab=ckn}
N 80 -100 140 -100 {}
C {lab_pin.sym} 140 -100 0 1 {name=l7 sig_type=std_logic lab=upp}
N 80 -60 140 -60 {}
C {lab_pin.sym} 140 -60 0 1 {name=l8 sig_type=std_logic lab=upn}
N 80 -20 140 -20 {}
C {lab_pin.sym} 140 -20 0 1 {name=l9 sig_type=std_logic lab=dnp}
N 80 20 140 20 {}
C {lab_pin.sym} 140 20 0 1 {name=l10 sig_type=std_logic lab=dnn}
N 80 60 140 60 {}
C {lab_pin.sym} 140 60 0 1 {name=l11 sig_type=std_logic lab=doutp}
N 80 100 140 100 {}
C {lab_pin.sym} 140 100 0 1 {name=l12 sig_type=std_logic lab=doutn}
C {vsource.sym} -560 -260 0 0 {name=Vdd value="1.8" savecurrent=false}
N -560 -290 -560 -310 {}
C {lab_pin.sym} -560 -310 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {gnd.sym} -560 -230 0 0 {name=l14 lab=GND}
C {vsource.sym} -560 -150 0 0 {name=Vckp value="pulse(1.4 1.8 775p 50p 50p 350p 800p)" savecurrent=false}
N -560 -180 -560 -200 {}
C {lab_pin.sym} -560 -200 0 0 {name=l15 sig_type=std_logic lab=ckp}
C {gnd.sym} -560 -120 0 0 {name=l16 lab=GND}
C {vsource.sym} -560 -40 0 0 {name=Vckn value="pulse(1.8 1.4 775p 50p 50p 350p 800p)" savecurrent=false}
N -560 -70 -560 -90 {}
C {lab_pin.sym} -560 -90 0 0 {name=l17 sig_type=std_logic lab=ckn}
C {gnd.sym} -560 -10 0 0 {name=l18 lab=GND}
C {vsource.sym} -560 70 0 0 {name=Vdp value="pulse(1.465 1.515 170p 60p 60p 740p 1.6n)" savecurrent=false}
N -560 40 -560 20 {}
C {lab_pin.sym} -560 20 0 0 {name=l19 sig_type=std_logic lab=dinp}
C {gnd.sym} -560 100 0 0 {name=l20 lab=GND}
C {vsource.sym} -560 180 0 0 {name=Vdn value="pulse(1.515 1.465 170p 60p 60p 740p 1.6n)" savecurrent=false}
N -560 150 -560 130 {}
C {lab_pin.sym} -560 130 0 0 {name=l21 sig_type=std_logic lab=dinn}
C {gnd.sym} -560 210 0 0 {name=l22 lab=GND}
C {capa.sym} 300 -120 0 0 {name=Cupp value=30f m=1}
N 300 -150 300 -170 {}
C {lab_pin.sym} 300 -170 0 0 {name=l23 sig_type=std_logic lab=upp}
C {gnd.sym} 300 -90 0 0 {name=l24 lab=GND}
C {capa.sym} 380 -120 0 0 {name=Cupn value=30f m=1}
N 380 -150 380 -170 {}
C {lab_pin.sym} 380 -170 0 0 {name=l25 sig_type=std_logic lab=upn}
C {gnd.sym} 380 -90 0 0 {name=l26 lab=GND}
C {capa.sym} 460 -120 0 0 {name=Cdnp value=30f m=1}
N 460 -150 460 -170 {}
C {lab_pin.sym} 460 -170 0 0 {name=l27 sig_type=std_logic lab=dnp}
C {gnd.sym} 460 -90 0 0 {name=l28 lab=GND}
C {capa.sym} 300 20 0 0 {name=Cdnn value=30f m=1}
N 300 -10 300 -30 {}
C {lab_pin.sym} 300 -30 0 0 {name=l29 sig_type=std_logic lab=dnn}
C {gnd.sym} 300 50 0 0 {name=l30 lab=GND}
C {capa.sym} 380 20 0 0 {name=Cdoutp value=30f m=1}
N 380 -10 380 -30 {}
C {lab_pin.sym} 380 -30 0 0 {name=l31 sig_type=std_logic lab=doutp}
C {gnd.sym} 380 50 0 0 {name=l32 lab=GND}
C {capa.sym} 460 20 0 0 {name=Cdoutn value=30f m=1}
N 460 -10 460 -30 {}
C {lab_pin.sym} 460 -30 0 0 {name=l33 sig_type=std_logic lab=doutn}
C {gnd.sym} 460 50 0 0 {name=l34 lab=GND}
C {sky130_fd_pr/corner.sym} 420 -360 0 0 {name=CORNER only_toplevel=false corner=tt}
C {code_shown.sym} 260 240 0 0 {name=control only_toplevel=false value="
.control
tran 2p 8n 0 2p
meas tran idd avg i(Vdd) from=3.2n to=8n
let idd = -idd
let vup = v(upp) - v(upn)
let vdout = v(doutp) - v(doutn)
meas tran up_lo min vup from=4n to=8n
meas tran dout_hi max vdout from=4n to=8n
meas tran dout_lo min vdout from=4n to=8n
echo RESULT idd $&idd
echo RESULT up_lo $&up_lo
echo RESULT dout_hi $&dout_hi
echo RESULT dout_lo $&dout_lo
.endc
"}
