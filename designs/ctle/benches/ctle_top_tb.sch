v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench-eye: the CTLE symbol (designs/ctle/ctle_top.sym) in a user's bench: supply, a differential
input at 1.2 V common mode, 50 fF loads; DC gain and peaking at 500 MHz} -600 -360 0 0 0.3 0.3 {}
N -600 -170 -600 -200 {lab=vdd}
N -600 -200 0 -200 {lab=vdd}
N 0 -200 0 -60 {lab=vdd}
N -520 -30 -520 -100 {lab=id}
N -520 -100 -460 -100 {lab=id}
N -460 -100 -280 -100 {lab=id}
N -460 -100 -460 100 {lab=id}
N -460 100 -280 100 {lab=id}
N -400 0 -240 0 {lab=cm}
N -240 -50 -240 0 {lab=cm}
N -240 0 -240 50 {lab=cm}
N -280 -60 -300 -60 {lab=GND}
N -280 60 -300 60 {lab=GND}
N -240 -110 -140 -110 {lab=inp}
N -140 -110 -140 -20 {lab=inp}
N -140 -20 -80 -20 {lab=inp}
N -240 110 -140 110 {lab=inn}
N -140 110 -140 20 {lab=inn}
N -140 20 -80 20 {lab=inn}
N 80 -20 320 -20 {lab=outp}
N 320 -20 380 -20 {lab=outp}
N 80 20 200 20 {lab=outn}
N 200 20 240 20 {lab=outn}
N -600 -110 -600 180 {lab=GND}
N -520 30 -520 180 {lab=GND}
N 0 60 0 180 {lab=GND}
N 200 80 200 180 {lab=GND}
N 320 40 320 180 {lab=GND}
N -600 180 -520 180 {lab=GND}
N -520 180 0 180 {lab=GND}
N 0 180 200 180 {lab=GND}
N 200 180 320 180 {lab=GND}
C {ctle/ctle_top.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -600 -140 0 0 {name=Vdd value=1.8 savecurrent=false}
C {lab_pin.sym} -600 -200 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 180 0 0 {name=l2 lab=GND}
C {vsource.sym} -400 30 0 0 {name=Vcm value=1.2 savecurrent=false}
C {lab_pin.sym} -400 0 0 0 {name=l9 sig_type=std_logic lab=cm}
C {gnd.sym} -400 60 0 0 {name=l10 lab=GND}
C {vsource.sym} -520 0 0 0 {name=Vid value="0 ac 1" savecurrent=false}
C {lab_pin.sym} -520 -100 0 0 {name=l11 sig_type=std_logic lab=id}
C {vcvs.sym} -240 -80 0 0 {name=Ep value=0.5}
C {gnd.sym} -300 -60 0 0 {name=l16 lab=GND}
C {vcvs.sym} -240 80 2 1 {name=En value=-0.5}
C {gnd.sym} -300 60 0 0 {name=l20 lab=GND}
C {lab_pin.sym} -140 -110 0 1 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 110 0 1 {name=l17 sig_type=std_logic lab=inn}
C {capa.sym} 320 10 0 0 {name=CLP value=50f m=1}
C {lab_pin.sym} 380 -20 0 1 {name=l21 sig_type=std_logic lab=outp}
C {capa.sym} 200 50 0 0 {name=CLN value=50f m=1}
C {lab_pin.sym} 240 20 0 1 {name=l23 sig_type=std_logic lab=outn}
C {sky130_fd_pr/corner.sym} 440 -320 0 0 {name=CORNER only_toplevel=false corner=tt}
C {code_shown.sym} 440 -140 0 0 {name=control only_toplevel=false value="
.control
op
let idd = -i(Vdd)
echo RESULT idd $&idd
ac dec 20 1e3 2e10
let hdb = db(v(outp) - v(outn))
meas ac h0 find hdb at=1e3
meas ac hnyq find hdb at=500e6
let peaking = hnyq - h0
echo RESULT dc_gain $&h0
echo RESULT peaking $&peaking
.endc
"}
