* bench-eye: temperature monitor mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, seed {{ seed }}
* Every sample (`reset` redraws every device) is one part: trimmed at {{ t_trim }} C and {{ vnom }} V (its own
* V(VBE1), V(VBE8) there), then read at {{ vdd }} V at every temperature {{ temps | join(', ') }} C; the
* 27 C point is read again at the end (the draw must not change with the temperature sweep).
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as tm %}
{{ be.models(lib, corner) }}
{{ tm.frame(netlist, vnom) }}

.control
{% call be.samples(seed, samples, t_trim, first=first) %}
  alter Vdd dc = {{ vnom }}
  op
  let idd = -i(Vdd)
  {{ be.sample_alive('idd') }}
{{ be.mismatch(probes) }}
  set line = "$&v(vbe1) $&v(vbe8)"
  alter Vdd dc = {{ vdd }}
{% for t in temps %}
  option temp={{ t }}
  op
  let idd = -i(Vdd)
  set line = "$line $&v(vbe1) $&v(vbe8) $&idd"
{% endfor %}
  option temp={{ t_trim }}
  alter Vdd dc = {{ vnom }}
  op
  set line = "$line $&v(vbe1) $&v(vbe8)"
  {{ be.sample('$line') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
