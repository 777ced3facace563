* bench-eye: temperature monitor over supply and temperature at model corner {{ corner }}
* First the part is trimmed as the test floor would: its operating point at {{ t_trim }} C and {{ vnom }} V
* (TRIM line: V(VBE1), V(VBE8)); then every supply x temperature point: V(VBE1), V(VBE8), the supply
* current and the device voltages. The reader converts with the kit's ideal ADC (block.toml alpha, A, B).
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as tm %}
{{ be.models(lib, corner) }}
{{ tm.frame(netlist, vnom) }}

.control
option temp={{ t_trim }}
alter Vdd dc = {{ vnom }}
op
echo "TRIM $&v(vbe1) $&v(vbe8)"
destroy all
setplot const
{% call be.grid(temps, vdds) %}
    op
    let idd = -i(Vdd)
    {{ be.point_alive('idd') }}
    echo "PVT {$&i}_{$&j} $&v(vbe1) $&v(vbe8) $&idd"
{{ be.device_voltages(devices) }}
    {{ be.progress('condition') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
