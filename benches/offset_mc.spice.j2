* bench-eye: input offset of nfet_01v8 pairs, fixed-seed Monte Carlo on the {{ corner }} mismatch models
* Every pair sits in its own servo: a bench source moves V_id until I1 = I2, so v(vos_k) is the offset.
* One `reset` per sample redraws the mismatch of every device; `setseed` once makes the run repeatable.
.lib {{ lib }} {{ corner }}
.option temp={{ temp }}

Vdd vdd 0 {{ vdd }}
{% for p in pairs %}
* pair {{ loop.index0 }}: W={{ p.w }} L={{ p.l }}, I_b={{ p.ib }} per device
Vd{{ loop.index0 }}a vdd d{{ loop.index0 }}a 0
Vd{{ loop.index0 }}b vdd d{{ loop.index0 }}b 0
Bg{{ loop.index0 }}a g{{ loop.index0 }}a 0 V = {{ vcm }} + v(vos{{ loop.index0 }})/2
Bg{{ loop.index0 }}b g{{ loop.index0 }}b 0 V = {{ vcm }} - v(vos{{ loop.index0 }})/2
Bs{{ loop.index0 }} vos{{ loop.index0 }} 0 V = -{{ servo_gain }}*(i(Vd{{ loop.index0 }}a)-i(Vd{{ loop.index0 }}b))/(i(Vd{{ loop.index0 }}a)+i(Vd{{ loop.index0 }}b))
XM{{ loop.index0 }}a d{{ loop.index0 }}a g{{ loop.index0 }}a cs{{ loop.index0 }} 0 sky130_fd_pr__nfet_01v8 W={{ p.w }} L={{ p.l }} nf=1 m=1
XM{{ loop.index0 }}b d{{ loop.index0 }}b g{{ loop.index0 }}b cs{{ loop.index0 }} 0 sky130_fd_pr__nfet_01v8 W={{ p.w }} L={{ p.l }} nf=1 m=1
I{{ loop.index0 }} cs{{ loop.index0 }} 0 {{ 2 * p.ib }}
{% endfor %}

.control
setseed {{ seed }}
let s = 0
while s < {{ samples }}
  reset
  op
  echo "SAMPLE $&s{% for p in pairs %} $&v(vos{{ loop.index0 }}){% endfor %}" >> offsets.txt
  let s = s + 1
  destroy all
end
echo "RESULT samples $&s"
.endc
.end
