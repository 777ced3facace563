* bench-eye: the phase detector's mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, {{ temp }} C, seed {{ seed }}
* Every sample: the toggle run of the latch bench ({{ n_toggle }} UI of +-{{ v_step }} V data, clock late a quarter
* UI, then {{ n_hold }} UI held; tog_<s>.dat: clock, DOUT, UP, DN, supply current), then the data flip-flop's decision thresholds after
* a 0 and after a 1 ({{ n_bisect }} halvings of +-{{ v_hist }} V): SAMPLE <s> ta tb.
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as pd %}
{{ be.models(lib, corner) }}
{{ pd.frame(netlist, vdd, ck_cm_drop, ck_swing, din_cm_drop, c_load) }}
{{ pd.clock(ui, ck_edge) }}
{{ pd.toggle(tog_pwl) }}
{{ pd.decisions(ui, v_hist, 'tog') }}

.control
set wr_vecnames
set wr_singlescale
{% call be.samples(seed, samples, temp, first=first) %}
  alter Vdd dc = {{ vdd }}
  alter Vsel dc = 0
  op
  let idd = -i(Vdd)
  {{ be.sample_alive('idd') }}
{{ be.mismatch(probes) }}
  tran {{ t_step }} {{ (n_toggle + n_hold) * ui }} 0 {{ t_tog }}
  let vck = v(ckp) - v(ckn)
  let vq = v(doutp) - v(doutn)
  let vup = v(upp) - v(upn)
  let vdn = v(dnp) - v(dnn)
  let ivdd = -i(Vdd)
  linearize vck vq vup vdn ivdd
  set fn = "tog_{$&s}.dat"
  wrdata $fn vck vq vup vdn ivdd
  destroy all
  alter Vsel dc = 1
{{ pd.bisect(n_bisect_mc, ui, -v_hist, v_hist, t_bisect) }}
  {{ be.sample('$&ta $&tb') }}
{%- endcall %}
.endc
.end
