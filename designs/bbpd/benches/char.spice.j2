* bench-eye: the phase detector's characteristic through the link at {{ corner }}: PRBS7 at {{ (1 / ui / 1e9) | round(3) }} Gb/s
* through the CML driver, the kit's channel and the CTLE (the link of designs/link, transistor-level), into the
* phase detector on the CTLE's outputs. Its clock: an ideal CML source at the bit rate whose phase slides by
* one UI over the {{ n_slide }} UI after {{ t_settle }} s of settling (every phase of the clock against the data
* once). Written: the data at the detector's input, the clock, UP, DN and DOUT, differential.
{% import 'frame.j2' as be %}
{% import 'front.j2' as link %}
{% import 'circuit.j2' as pd %}
{{ be.models(lib, corner) }}
.include {{ netlist }}
{{ link.circuit(link_netlist, channel, vdds[0], pwl, c_pad, c_esd, l_pkg, c_pkg, r_term) }}
{{ pd.detector(ck_cm_drop, ck_swing, c_load) }}
Bck ck 0 v = tanh({{ ck_sharp }} * sin(6.283185307 * ((time - {{ t0 }}) / {{ ui }} - max(0, time - {{ t_settle }}) / {{ n_slide * ui }})))

.control
{{ link.trim(vnom, r_target, r_term) }}
{% call be.grid(temps, vdds) %}
{{ link.set_code('$best', '$v') }}
    tran {{ t_step }} {{ t_stop }} {{ t_settle }} {{ t_step }}
    let idd = -mean(i(Vdd))
    {{ be.point_alive('idd') }}
{{ pd.write_outputs('char') }}
    {{ be.progress('transient') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
