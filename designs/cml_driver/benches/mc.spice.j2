* bench-eye: the CML driver's mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, {{ temp }} C, seed {{ seed }}
* Every sample is trimmed as the test floor would (27 C, {{ vnom }} V, the code whose worse leg is
* nearest {{ r_target }} ohm), then measured at the condition: supply current, common mode, far-end
* swing at DC (both data polarities), the termination of each leg.
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as drv %}
{{ be.models(lib, corner) }}
{{ drv.frame(netlist, vdd, c_pad, c_esd, r_far) }}
{{ drv.static_data(vdd) }}

.control
{% call be.samples(seed, samples, temp, first=first) %}
{{ drv.calibrate(vnom, r_far, r_target) }}
  option temp={{ temp }}
  alter Vdd dc = {{ vdd }}
  alter Vdp dc = {{ vdd }}
  alter Vdn dc = 0
{{ drv.set_code(vdd) }}
  op
  let idd = -i(Vdd)
  {{ be.sample_alive('idd') }}
{{ be.mismatch(probes) }}
  let vcm = (v(outp) + v(outn)) / 2
  let vfa = v(fp) - v(fn)
  set s1 = "$&idd $&vcm $&vfa"
  alter Vdp dc = 0
  alter Vdn dc = {{ vdd }}
  op
  let vfb = v(fp) - v(fn)
  set s2 = "$&vfb"
  alter Vdp dc = {{ vdd }}
  alter Vdn dc = 0
  op
{{ drv.leg_r(r_far) }}
  {{ be.sample('$s1 $s2 $rp $rn $code') }}
{%- endcall %}
.endc
.end
