* bench-eye: what the phase detector's Verilog-A model is fitted to, at {{ corner }} {{ vdd }} V {{ temp }} C,
* the same frame (designs/bbpd/benches/circuit.j2) for the extracted netlist and for the model:
*  1. the clock held high (the data flip-flop's output latch tracking), operating point and AC: the output
*     impedance of DOUTP with its 30 fF load (R at 1 MHz, C at 1 GHz), the differential input admittance
*     at DINP (its capacitance at 1 GHz), the supply current.
*  2. the clock as the char bench makes it (tanh({{ ck_sharp }} sin), {{ (1 / ui / 1e9) | round(3) }} GHz) and data
*     shaped like the link's at the detector's input (+-{{ ap_amp }} V, {{ ap_slope / 1e9 }} V/ns at the crossing):
*     a rising transition at 2 UI + sa and a falling one at 3 UI + sb; sa and sb found by {{ n_ap }} halvings
*     of +-{{ ap_range }} UI where the data flip-flop's decision at the rising clock edges 2 UI and 3 UI flips:
*     the sampling instant after the clock's crossing at the pins (APER sa sb, s).
*  3. the same clock, data +-{{ v_step }} V changing a quarter UI after each rising edge, {{ n_tog }} UI: the
*     clock-to-Q of every DOUT transition (tog.dat).
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as pd %}
{% if models %}{{ be.models(lib, corner) }}{% endif %}
{{ pd.frame(netlist, vdd, ck_cm_drop, ck_swing, din_cm_drop, c_load) }}
Vhold hold 0 1
Bck ck 0 v = v(hold) + (1 - v(hold)) * tanh({{ ck_sharp }} * sin(6.283185307 * time / {{ ui }}))
Vsa sa 0 0
Vsb sb 0 0
Vsel sel 0 0
Vtg tg 0 pulse(-{{ v_step }} {{ v_step }} {{ 0.25 * ui - d_edge / 2 }} {{ d_edge }} {{ d_edge }} {{ ui - d_edge }} {{ 2 * ui }})
Vac acn 0 dc 0 ac 1
Bdd dd 0 v = v(sel) * v(tg) + (1 - v(sel)) * {{ ap_amp }} * (tanh((time - {{ 2 * ui }} - v(sa)) * {{ ap_slope / ap_amp }}) - tanh((time - {{ 3 * ui }} - v(sb)) * {{ ap_slope / ap_amp }}) - 1) + v(acn)
Iz 0 doutp dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
option temp={{ temp }}
op
let idd = -i(Vdd)
echo "RESULT idd $&idd"
let vq0 = v(doutp) - v(doutn)
echo "RESULT vq_hold $&vq0"
ac lin 1 1e9 1e9
let yin = -bdp#branch / 0.5
let cin = imag(yin) / 6.283185307e9
echo "RESULT cin $&cin"
alter Vac ac = 0
alter Iz ac = 1
ac lin 1 1e6 1e6
let zr = real(v(doutp))
echo "RESULT rout $&zr"
ac lin 1 1e9 1e9
let yz = 1 / v(doutp)
let cz = imag(yz) / 6.283185307e9
echo "RESULT cout_total $&cz"
alter Iz ac = 0
destroy all
alter Vhold dc = 0
* the sampling instant: a 1 is decided when the transition comes before it
let loa = {{ -ap_range * ui }}
let hia = {{ ap_range * ui }}
let lob = {{ -ap_range * ui }}
let hib = {{ ap_range * ui }}
let it = 0
while it < {{ n_ap }}
  let a = (loa + hia) / 2
  let b = (lob + hib) / 2
  alter Vsa dc = a
  alter Vsb dc = b
  tran {{ t_step }} {{ 4 * ui }} 0 {{ t_step }}
  let vq = v(doutp) - v(doutn)
  meas tran da find vq at={{ 2.75 * ui }}
  meas tran db find vq at={{ 3.75 * ui }}
  if da > 0
    let loa = a
  else
    let hia = a
  end
  if db < 0
    let lob = b
  else
    let hib = b
  end
  let it = it + 1
  destroy all
end
let sa = (loa + hia) / 2
let sb = (lob + hib) / 2
echo "RESULT ap_rise $&sa"
echo "RESULT ap_fall $&sb"
* clock-to-Q at +-{{ v_step }} V
alter Vsel dc = 1
tran {{ t_step }} {{ n_tog * ui }} 0 {{ t_step }}
let vck = v(ckp) - v(ckn)
let vq = v(doutp) - v(doutn)
let ivdd = -i(Vdd)
linearize vck vq ivdd
wrdata tog.dat vck vq ivdd
echo "RESULT done 1"
.endc
.end
