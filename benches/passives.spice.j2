* bench-eye: calibration of the passives and the tail device at {{ corner }}
* res_high_po resistance per (W, L); cap_mim_m3_1 capacitance per (W, L) from its AC current at
* {{ f_cap }} Hz; the tail unit's output conductance Y_0 at its bias, drain swept. Temperatures looped.
.lib {{ lib }} {{ corner }}
{% for r in resistors %}
XR{{ loop.index0 }} r{{ loop.index0 }} 0 0 sky130_fd_pr__res_high_po W={{ r.w }} L={{ r.l }} mult=1 m=1
VR{{ loop.index0 }} r{{ loop.index0 }} 0 {{ v_res }}
{% endfor %}
{% for c in caps %}
XC{{ loop.index0 }} c{{ loop.index0 }} 0 sky130_fd_pr__cap_mim_m3_1 W={{ c.w }} L={{ c.l }} MF=1 m=1
VC{{ loop.index0 }} c{{ loop.index0 }} 0 0 ac 1
{% endfor %}
Iref vdd nt {{ tail.i_unit }}
Vdd vdd 0 1.8
XMR nt nt 0 0 sky130_fd_pr__nfet_01v8 W={{ tail.w }} L={{ tail.l }} nf=1 m=1
XMT dt nt 0 0 sky130_fd_pr__nfet_01v8 W={{ tail.w }} L={{ tail.l }} nf=1 m={{ tail.m }}
Vdt dt 0 {{ tail.vds }}

.control
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  op
{% for r in resistors %}
  let rv = -{{ v_res }} / i(VR{{ loop.index0 }})
  echo "RESULT r{{ loop.index0 }}_{$&j} $&rv"
{% endfor %}
  dc Vdt {{ tail.vds - 0.01 }} {{ tail.vds + 0.01 }} 0.01
  let y0 = (i(Vdt)[0] - i(Vdt)[2]) / 0.02
  let it = -i(Vdt)[1]
  echo "RESULT y0_{$&j} $&y0"
  echo "RESULT itail_{$&j} $&it"
  ac lin 1 {{ f_cap }} {{ f_cap }}
{% for c in caps %}
  let cv = mag(i(VC{{ loop.index0 }})) / (2 * pi * {{ f_cap }})
  echo "RESULT c{{ loop.index0 }}_{$&j} $&cv"
{% endfor %}
  let j = j + 1
end
.endc
.end
