* bench-eye: the phase detector closing a clock and data recovery loop through the link at {{ corner }}: PRBS7 at
* {{ (1 / ui / 1e9) | round(3) }} Gb/s through the CML driver, the kit's channel and the CTLE into the phase detector.
* Its clock: an ideal CML source at the bit rate whose phase (node phi, in UI) the detector moves: phi
* integrates -(UP - DN) from {{ t_loop }} s (a first-order bang-bang loop, about {{ step_ui }} UI a decision),
* from a start {{ phi0 }} UI off. Written after {{ t_settle }} s of settling and locking: the data at the
* detector's input, the clock, UP, DN and DOUT (the recovered data) differential, and phi.
{% import 'frame.j2' as be %}
{% import 'front.j2' as link %}
{% import 'circuit.j2' as pd %}
{{ be.models(lib, corner) }}
.include {{ netlist }}
{{ link.circuit(link_netlist, channel, vdds[0], pwl, c_pad, c_esd, l_pkg, c_pkg, r_term) }}
{{ pd.detector(ck_cm_drop, ck_swing, c_load) }}
Bck ck 0 v = tanh({{ ck_sharp }} * sin(6.283185307 * ((time - {{ t0 }}) / {{ ui }} - {{ phi0 }} - v(phi))))
Cphi phi 0 1p
Rphi phi 0 1e9
Bphi phi 0 i = {{ g_loop }} * (time > {{ t_loop }}) * (v(upp) - v(upn) - v(dnp) + v(dnn))

.control
{{ link.trim(vnom, r_target, r_term) }}
{% call be.grid(temps, vdds) %}
{{ link.set_code('$best', '$v') }}
    tran {{ t_step }} {{ t_stop }} {{ t_settle }} {{ t_step }}
    let idd = -mean(i(Vdd))
    {{ be.point_alive('idd') }}
{{ pd.write_outputs('cdr', 'v(phi)') }}
    {{ be.progress('transient') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
