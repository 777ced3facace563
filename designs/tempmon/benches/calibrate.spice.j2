* bench-eye: pnp_05v5_W3p40L3p40 calibration for the temperature monitor's hand analysis, {{ corner }}
* Diode-connected units (base and collector on ground), emitter currents forced: one unit (A), eight (B)
* and two (C) at I0 each (Delta V_BE at p = 8 and p = 2: the two-ratio fit of n); one unit at the PTAT
* current I0 T/T0 (P); one and eight units (D, E) whose emitter currents are set per temperature so that
* their COLLECTOR currents are I0 each (the beta error). Beta of a unit at I0 (A) and at I0/8 (B).
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
.param i0={{ i0 }}
IA 0 ea {{ i0 }}
XQA 0 0 ea sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
IB 0 eb {{ i0 }}
XQB 0 0 eb sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
IC 0 ec {{ i0 }}
XQC 0 0 ec sky130_fd_pr__pnp_05v5_W3p40L3p40 m=2 mult=2
BP 0 ep i = {{ i0 }} * (temper + 273.15) / {{ t0 + 273.15 }}
XQP 0 0 ep sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
ID 0 ed {{ i0 }}
XQD 0 0 ed sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 mult=1
IE 0 ee {{ i0 }}
XQE 0 0 ee sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8

.control
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  alter ID dc = {{ i0 }}
  alter IE dc = {{ i0 }}
  op
  let ica = abs(@q.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
  let iba = abs(@q.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib])
  let icb = abs(@q.xqb.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
  let ibb = abs(@q.xqb.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib])
  let beta1 = ica / iba
  let beta8 = icb / ibb
  let vbe_c = v(ea)
  let vbe_p = v(ep)
  let dv8 = v(ea) - v(eb)
  let dv2 = v(ea) - v(ec)
  let ie_d = {{ i0 }} * (1 + 1 / beta1)
  let ie_e = {{ i0 }} * (1 + 1 / beta8)
  echo "RESULT beta1_{$&j} $&beta1"
  echo "RESULT beta8_{$&j} $&beta8"
  echo "RESULT vbe_c_{$&j} $&vbe_c"
  echo "RESULT vbe_p_{$&j} $&vbe_p"
  echo "RESULT dv8_{$&j} $&dv8"
  echo "RESULT dv2_{$&j} $&dv2"
  set ied = "$&ie_d"
  set iee = "$&ie_e"
  alter ID dc = $ied
  alter IE dc = $iee
  op
  let dv8ic = v(ed) - v(ee)
  echo "RESULT dv8ic_{$&j} $&dv8ic"
  let j = j + 1
end
{{ be.done() }}
.endc
.end
