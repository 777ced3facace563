* bench-eye: CMRR of an nfet_01v8 pair with a planted G_m mismatch, AC at {{ frequency }} Hz, {{ corner }}, {{ temp }} C
* M1 is (1 + eps) times wider than M2; the tail is a single nfet of finite output admittance Y_0.
* Differential gain: V_id = 1 with V_ic = 0; common-mode gain: V_ic = 1 with V_id = 0. I_od = I1 - I2.
* Beside it: the tail device alone at the same bias, its drain swept, for Y_0 = dI/dV_DS.
{% import 'lone_nfet.j2' as lone %}
.lib {{ lib }} {{ corner }}
.option temp={{ temp }}
* tight tolerances: the common-mode response is a difference of nearly equal currents
.option reltol=1e-7 vntol=1e-12 abstol=1e-18 gmin=1e-15
.param wplant={{ w }} wbase={{ w }}

Vdd vdd 0 {{ vdd }}
Vcm cm 0 {{ vcm }} ac 0
Vid id 0 0 ac 1
E1 g1 cm id 0 0.5
E2 g2 cm id 0 -0.5
Vd1 vdd d1 0
Vd2 vdd d2 0
XM1 d1 g1 cs 0 sky130_fd_pr__nfet_01v8 W={wplant} L={{ l }} nf=1 m=1
XM2 d2 g2 cs 0 sky130_fd_pr__nfet_01v8 W={wbase} L={{ l }} nf=1 m=1
Iref vdd nt {{ itail }}
XMR nt nt 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1
XMT cs nt 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1

* lone tail for Y_0: same gate bias as the tail, drain swept around the pair's common-source voltage
Iref2 vdd nt2 {{ itail }}
XMR2 nt2 nt2 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1
XMT2 dt nt2 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1
Vdt dt 0 0.5

{{ lone.netlist(w, l, vdd) }}

.control
set wr_vecnames
set wr_singlescale
let k = 0
foreach eps {{ eps | join(' ') }}
  let wplant = {{ w }} * (1 + $eps)
  alterparam wplant = $&wplant
  reset
  op
  set vs0 = "$&v(cs)"
  echo "RESULT i1_{$&k} $&i(Vd1)"
  echo "RESULT i2_{$&k} $&i(Vd2)"
{{ lone.sweep('gate') }}
  alter Vdt dc = $vs0
  let lo = $vs0 - 0.01
  let hi = $vs0 + 0.01
  dc Vdt $&lo $&hi 0.01
  let y0 = (i(Vdt)[0] - i(Vdt)[2]) / 0.02
  echo "RESULT y0_{$&k} $&y0"
  alter Vid ac = 1
  alter Vcm ac = 0
  ac lin 1 {{ frequency }} {{ frequency }}
  let gdm = mag(i(Vd1) - i(Vd2))
  echo "RESULT gdm_{$&k} $&gdm"
  alter Vid ac = 0
  alter Vcm ac = 1
  ac lin 1 {{ frequency }} {{ frequency }}
  let gcm = mag(i(Vd1) - i(Vd2))
  echo "RESULT gcm_{$&k} $&gcm"
  let k = k + 1
end
echo "RESULT cases $&k"
.endc
.end
