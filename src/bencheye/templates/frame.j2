{#- bench-eye: the bench frame every deck template imports ({% import 'frame.j2' as be %}).

    models(lib, corner)   the model deck line (the engine fills lib with the corner's composed deck)
    grid(temps, vdds)     the temperature x supply loops; the caller's body runs at every point with
                          $t, $v set, the supply source already at $v (set_supply=False leaves that to
                          the body, for a ramped supply); i indexes the supply, j the temperature
    point_result(name)    echo "RESULT <name>_<i>_<j> <value of vector name>" (var: another vector)
    point_file(stem)      set fn to "<stem>_<i>_<j>.dat", for wrdata $fn ...
    result(name)          echo "RESULT <name> <value>" outside the loops
    done()                echo "RESULT done 1": the deck reached its end
    save_device_voltages(devices)   before a transient: keep every MOS device's V_GS, V_DS, V_BS
    mismatch(probes)      inside samples(), after the operating point: one device of each model prints a
                          quantity its mismatch moves (MISMATCH lines), so that the engine can prove the
                          Monte Carlo live (a section without mismatch would give every sample the same)
    device_voltages(devices)        inside grid(): the largest |V_GS|, |V_DS|, |V_BS|, |V_GD| of every MOS
                          device since the last analysis (the operating point, or a transient's peak),
                          as VMAX lines the engine holds to the PDK's limits (device_limits.toml);
                          V_BS is taken at the terminal acting as the source at each instant, whichever
                          the netlist names so (ngspice gives a pfet's voltages sign-normalised: V_DS >= 0
                          when the netlist's source is the source, for either polarity)
    samples(seed, n, temp, first=0) the Monte Carlo loop: setseed once, reset before every sample (a new
                          draw of every device's mismatch), the caller's body, then one progress line;
                          samples first .. first + n - 1 of the seed's sequence (the first draws made
                          and skipped: a condition's samples split over processes are the same samples)
    sample(values)        the sample's line: SAMPLE <index> <values...> into mc.txt
    progress(unit)        one line per unit done, read by the engine's progress report
    point_alive(name)     echo "ALIVE <name> <value> at <v> V <t> C": checked against the block's
    sample_alive(name)    [alive] window before anything is measured (a dead circuit is reported so)
-#}
{% macro models(lib, corner) -%}
.lib {{ lib }} {{ corner }}
{%- endmacro %}
{% macro grid(temps, vdds, supply='Vdd', set_supply=True) -%}
set wr_vecnames
set wr_singlescale
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  let i = 0
  foreach v {{ vdds | join(' ') }}
{%- if set_supply %}
    alter {{ supply }} dc = $v
{%- endif %}
{{ caller() }}
    let i = i + 1
  end
  let j = j + 1
end
{%- endmacro %}
{% macro point_result(name, var=None) -%}
echo "RESULT {{ name }}_{$&i}_{$&j} $&{{ var or name }}"
{%- endmacro %}
{% macro point_file(stem) -%}
set fn = "{{ stem }}_{$&i}_{$&j}.dat"
{%- endmacro %}
{% macro result(name, var=None) -%}
echo "RESULT {{ name }} $&{{ var or name }}"
{%- endmacro %}
{% macro point_alive(name, var=None) -%}
echo "ALIVE {{ name }} $&{{ var or name }} $v V $t C"
{%- endmacro %}
{% macro sample_alive(name, var=None) -%}
echo "ALIVE {{ name }} $&{{ var or name }} in sample $&s"
{%- endmacro %}
{% macro save_device_voltages(devices) -%}
save all
{% for d in devices -%}
save {{ d.device }}[vgs] {{ d.device }}[vds] {{ d.device }}[vbs]
{% endfor -%}
{%- endmacro %}
{% macro device_voltages(devices) -%}
{% for d in devices %}
    let _vds = {{ d.device }}[vds]
    let _src = _vds ge 0
    let _vgs = vecmax(abs({{ d.device }}[vgs]))
    let _vbs = vecmax(abs(_src * {{ d.device }}[vbs] + (1 - _src) * ({{ d.device }}[vbs] - _vds)))
    let _vgd = vecmax(abs({{ d.device }}[vgs] - _vds))
    let _vds = vecmax(abs(_vds))
    echo "VMAX {$&i}_{$&j} {{ d.name }} $&_vgs $&_vds $&_vbs $&_vgd"
{%- endfor %}
{%- endmacro %}
{% macro mismatch(probes) -%}
{% for p in probes %}
  let _mm = {{ p.expr }}
  echo "MISMATCH {{ p.model }} $&_mm"
{%- endfor %}
{%- endmacro %}
{% macro done() -%}
echo "RESULT done 1"
{%- endmacro %}
{% macro progress(unit) -%}
echo "{{ unit }}" >> progress.txt
{%- endmacro %}
{% macro samples(seed, n, temp, unit='sample', first=0) -%}
setseed {{ seed }}
let s = 0
while s < {{ first }}
  reset
  let s = s + 1
end
while s < {{ first + n }}
  reset
  option temp={{ temp }}
{{ caller() }}
  {{ progress(unit) }}
  let s = s + 1
  destroy all
end
{{ result('samples', 's') }}
{%- endmacro %}
{% macro sample(values) -%}
echo "SAMPLE $&s {{ values }}" >> mc.txt
{%- endmacro %}
