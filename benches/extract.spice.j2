* bench-eye: device extraction at {{ corner }}
* pnp_05v5 Gummel plot (for U_T) and an nfet_01v8 gate sweep in saturation (for n, I_spec),
* one file each per temperature. Source of the nfet at {{ vs }} V, bulk at 0, V_DS = {{ vds }} V.
* With vg_source: also a source sweep at that gate voltage (source transconductance, gms/gm).
.lib {{ lib }} {{ corner }}

* pnp: emitter swept, base and collector at ground
Ve e 0 0.5
Vc c 0 0
XQ1 c 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

* nfet under test
Vg g 0 0.6
Vs s 0 {{ vs }}
Vd d 0 {{ vs + vds }}
XM1 d g s 0 sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m=1

.control
set wr_vecnames
set wr_singlescale
let k = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  dc Ve 0.3 0.8 0.002
  let ic = i(Vc)
  set fn = "gummel_{$&k}.dat"
  wrdata $fn v(e) ic
  dc Vg {{ vs }} {{ vs + 1.2 }} 0.002
  let id = -i(Vd)
  set fn = "gate_{$&k}.dat"
  wrdata $fn v(g) id
{% if vg_source is defined %}
  alter Vg dc = {{ vg_source }}
  dc Vs {{ vs - 0.1 }} {{ vs + 0.1 }} 0.002
  let id = -i(Vd)
  set fn = "source_{$&k}.dat"
  wrdata $fn v(s) id
{% endif %}
  let k = k + 1
end
echo "RESULT temperatures $&k"
.endc
.end
