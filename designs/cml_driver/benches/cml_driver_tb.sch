v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bench-eye: the CML driver symbol (designs/cml_driver/cml_driver.sym) in a user's bench: 1.8 V supply,
static rail-to-rail data, trim code 3 (TRIM0_N and TRIM1_N low), a 100 ohm far end center-tapped on
10 pF; supply current and the differential output for either data polarity} -560 -400 0 0 0.3 0.3 {}
N -520 30 -520 -200 {lab=vdd}
N -520 -200 0 -200 {lab=vdd}
N 0 -200 0 -120 {lab=vdd}
N -400 30 -400 -80 {lab=dinp}
N -400 -80 -80 -80 {lab=dinp}
N -280 30 -280 -40 {lab=dinn}
N -280 -40 -80 -40 {lab=dinn}
N -80 0 -200 0 {lab=GND}
N -80 40 -200 40 {lab=GND}
N -200 0 -200 40 {lab=GND}
N -200 40 -200 240 {lab=GND}
N -80 80 -120 80 {lab=vdd}
N -520 90 -520 240 {lab=GND}
N -400 90 -400 240 {lab=GND}
N -280 90 -280 240 {lab=GND}
N 0 120 0 240 {lab=GND}
N 360 60 360 240 {lab=GND}
N -520 240 -400 240 {lab=GND}
N -400 240 -280 240 {lab=GND}
N -280 240 -200 240 {lab=GND}
N -200 240 0 240 {lab=GND}
N 0 240 360 240 {lab=GND}
N 80 -20 160 -20 {lab=outp}
N 160 -20 160 -110 {lab=outp}
N 160 -110 240 -110 {lab=outp}
N 80 20 160 20 {lab=outn}
N 160 20 160 110 {lab=outn}
N 160 110 240 110 {lab=outn}
N 240 -50 240 0 {lab=ct}
N 240 0 240 50 {lab=ct}
N 240 0 360 0 {lab=ct}
N 360 0 420 0 {lab=ct}
C {cml_driver/cml_driver.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -520 60 0 0 {name=Vdd value=1.8 savecurrent=false}
C {lab_pin.sym} -520 -200 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {vsource.sym} -400 60 0 0 {name=Vdp value=1.8 savecurrent=false}
C {lab_pin.sym} -400 -80 0 0 {name=l12 sig_type=std_logic lab=dinp}
C {vsource.sym} -280 60 0 0 {name=Vdn value=0 savecurrent=false}
C {lab_pin.sym} -280 -40 0 0 {name=l14 sig_type=std_logic lab=dinn}
C {lab_pin.sym} -120 80 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 240 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 160 -110 0 0 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 160 110 0 0 {name=l9 sig_type=std_logic lab=outn}
C {res.sym} 240 -80 0 0 {name=Rfp value=50 m=1}
C {res.sym} 240 80 2 1 {name=Rfn value=50 m=1}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=ct}
C {capa.sym} 360 30 0 0 {name=Cct value=10p m=1}
C {sky130_fd_pr/corner.sym} 480 -380 0 0 {name=CORNER only_toplevel=false corner=tt}
C {code_shown.sym} 480 -200 0 0 {name=control only_toplevel=false value="
.control
op
let idd = -i(Vdd)
let vod1 = v(outp) - v(outn)
echo RESULT idd $&idd
echo RESULT vod1 $&vod1
alter Vdp dc = 0
alter Vdn dc = 1.8
op
let vod2 = v(outp) - v(outn)
echo RESULT vod2 $&vod2
.endc
"}
