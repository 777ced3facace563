* bench-eye: power-up of the temperature monitor, {{ corner }}
* The supply ramps linearly from 0 to its final value in each ramp time, then holds for {{ hold }} s;
* written: V(VBE1), V(VBE8), the supply; after the ramps, the operating point at the same supply and
* temperature (DC line), the value the reading must settle to. Tight tolerances: 0.1 C is 18 uV of
* Delta V_BE (reltol 1e-4 left a 30 uV creep of pure integration error).
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as tm %}
{{ be.models(lib, corner) }}
.option reltol=1e-5 vntol=1e-8
.include {{ netlist }}
Vdd vdd 0 pwl(0 0 {{ ramps[0] }} {{ vdds[0] }})
X1 vdd 0 vbe1 vbe8 tempmon

.control
{{ be.save_device_voltages(devices) }}
{% call be.grid(temps, vdds, set_supply=False) %}
    let k = 0
    foreach r {{ ramps | join(' ') }}
      alter @Vdd[pwl] = [ 0 0 $r $v ]
      let tstop = $r + {{ hold }}
      let tstep = tstop / {{ points }}
      tran $&tstep $&tstop 0 $&tstep
      set fn = "startup_{$&i}_{$&j}_{$&k}.dat"
      wrdata $fn v(vbe1) v(vbe8) v(vdd)
{{ be.device_voltages(devices) }}
      {{ be.progress('ramp') }}
      destroy all
      let k = k + 1
    end
    alter @Vdd[pwl] = [ 0 $v 1 $v ]
    op
    echo "DC {$&i}_{$&j} $&v(vbe1) $&v(vbe8)"
    destroy all
{%- endcall %}
{{ be.done() }}
.endc
.end
