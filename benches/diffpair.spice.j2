* bench-eye: nfet_01v8 differential pair with a transistor tail, DC transfer at {{ corner }}, {{ temp }} C
* For every tail current: the operating point, a gate sweep of a lone device biased like one side of
* the pair (source at the pair's common source, same V_DS) for n and I_spec, then the V_id sweep.
{% import 'lone_nfet.j2' as lone %}
.lib {{ lib }} {{ corner }}
.option temp={{ temp }}

Vdd vdd 0 {{ vdd }}
Vcm cm 0 {{ vcm }}
Vid id 0 0
E1 g1 cm id 0 0.5
E2 g2 cm id 0 -0.5
Vd1 vdd d1 0
Vd2 vdd d2 0
XM1 d1 g1 cs 0 sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m=1
XM2 d2 g2 cs 0 sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m=1
* tail: nfet mirror 1:1 fed from the bench's reference current
Iref vdd nt 1u
XMR nt nt 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1
XMT cs nt 0 0 sky130_fd_pr__nfet_01v8 W={{ w_tail }} L={{ l_tail }} nf=1 m=1

{{ lone.netlist(w, l, vdd) }}

.control
set wr_vecnames
set wr_singlescale
let k = 0
foreach itail {{ itails | join(' ') }}
  alter Iref dc = $itail
  op
  set vs0 = "$&v(cs)"
  echo "RESULT vs_{$&k} $vs0"
{{ lone.sweep('gate') }}
  dc Vid -{{ vid_max }} {{ vid_max }} {{ vid_step }}
  let i1 = i(Vd1)
  let i2 = i(Vd2)
  set fn = "pair_{$&k}.dat"
  wrdata $fn v(id) i1 i2
  let k = k + 1
end
echo "RESULT cases $&k"
.endc
.end
