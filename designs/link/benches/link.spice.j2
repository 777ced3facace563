* bench-eye: the link at {{ corner }}: PRBS7 at {{ (1 / ui / 1e9) | round(3) }} Gb/s through the CML driver, the
* package, the kit's channel and the receiver's termination into the CTLE, all transistor-level.
* The driver's trim code is set first as its test floor would (27 C, {{ vnom }} V: the code whose worse leg
* is nearest {{ r_target }} ohm, the receiver's termination opened) and kept. No common-mode source at the
* receiver: the CTLE's input common mode is the driver's, through the channel. Written after
* {{ t_settle }} s of settling: the differential voltage at the driver's pads, at the CTLE's inputs and at
* its outputs, and the CTLE's input common mode.
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
{% import 'front.j2' as link %}
{{ link.circuit(netlist, channel, vdds[0], pwl, c_pad, c_esd, l_pkg, c_pkg, r_term, cload) }}

.control
{{ link.trim(vnom, r_target, r_term) }}
{{ be.save_device_voltages([]) }}
{% call be.grid(temps, vdds) %}
{{ link.set_code('$best', '$v') }}
    tran {{ t_step }} {{ t_stop }} {{ t_settle }} {{ t_step }}
    let idd = -mean(i(Vdd))
    {{ be.point_alive('idd') }}
    let vpad = v(padp) - v(padn)
    let vfar = v(inp) - v(inn)
    let vrx = v(outp) - v(outn)
    let vicm = (v(inp) + v(inn)) / 2
    linearize vpad vfar vrx vicm
    {{ be.point_file('link') }}
    wrdata $fn vpad vfar vrx vicm
    {{ be.progress('eye') }}
    destroy all
{%- endcall %}
{{ be.done() }}
.endc
.end
