* bench-eye: the temperature monitor's mismatch at 27 C for the hand relation of the ratio error, {{ corner }}
* Per sample: Delta V_BE, the two legs' emitter currents, the saturation current and collector fraction
* of Q1 and of Q8 (one unit's card values: the instance's own draw).
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
X1 vdd 0 vbe1 vbe8 tempmon
.option temp=27
.control
setseed {{ seed }}
let s = 0
while s < {{ samples }}
  reset
  op
  let dv = v(vbe1) - v(vbe8)
  let i1 = abs(@m.x1.xma2.msky130_fd_pr__pfet_01v8_lvt[id])
  let i8 = abs(@m.x1.xmb2.msky130_fd_pr__pfet_01v8_lvt[id])
  let is1 = @q.x1.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[is]
  let is8 = @q.x1.xq8.qsky130_fd_pr__pnp_05v5_w3p40l3p40[is]
  let f1 = abs(@q.x1.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]) / i1
  let f8 = abs(@q.x1.xq8.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]) / i8
  echo "HMC $&s $&dv $&i1 $&i8 $&is1 $&is8 $&f1 $&f8"
  let s = s + 1
  destroy all
end
{{ be.done() }}
.endc
.end
