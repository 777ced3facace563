* toy block cs_amp: mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, {{ temp }} C, seed {{ seed }}
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
.option temp={{ temp }}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Vin in 0 {{ vin }} ac 1
X1 vdd 0 in out cs_amp
CL out 0 {{ cload }}

.control
{% call be.samples(seed, samples, temp, first=first) %}
  op
  let idd = -i(Vdd)
  {{ be.sample_alive('idd') }}
{{ be.mismatch(probes) }}
  set pop = $curplot
  ac dec 20 {{ f_dc }} 100e9
  let hdb = db(v(out))
  meas ac h0 find hdb at={{ f_dc }}
  let idd_s = {$pop}.idd
  {{ be.sample('$&idd_s $&h0') }}
{%- endcall %}
.endc
.end
