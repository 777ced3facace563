* bench-eye: the temperature monitor's operating point for the hand analysis, {{ corner }}, {{ vdd }} V
* Per temperature: one output leg's current, V(VBE1), Delta V_BE; at 27 C the leg device's g_m/I_D.
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
X1 vdd 0 vbe1 vbe8 tempmon

.control
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  op
  let ileg = abs(@m.x1.xma2.msky130_fd_pr__pfet_01v8_lvt[id])
  let dvbe = v(vbe1) - v(vbe8)
  echo "RESULT ileg_{$&j} $&ileg"
  echo "RESULT vbe1_{$&j} $&v(vbe1)"
  echo "RESULT dvbe_{$&j} $&dvbe"
  let j = j + 1
end
option temp=27
op
let gmid = @m.x1.xma2.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.x1.xma2.msky130_fd_pr__pfet_01v8_lvt[id])
echo "RESULT gmid $&gmid"
{{ be.done() }}
.endc
.end
