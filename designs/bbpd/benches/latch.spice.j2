* bench-eye: the phase detector's latches at {{ corner }}, CML clock at {{ (1 / ui / 1e9) | round(3) }} GHz on CKP/CKN
* At every supply and temperature:
*  1. toggle: data +-{{ v_step }} V differential alternating every UI, changing a quarter UI after each rising clock
*     edge (the edge flip-flop then sees the clock late), {{ n_toggle }} UI, then held for {{ n_hold }} UI (every
*     flip-flop then holds the same bit: UP and DN both settle low). Written: the clock, DOUT, UP and DN
*     differential and the supply current (tog_<i>_<j>.dat), and every MOS device's voltage peaks.
*  2. decisions: the inputs at which the data flip-flop's decision flips after a 0 (ta) and after a 1 (tb),
*     by {{ n_bisect }} halvings of +-{{ v_hist }} V: offset (ta + tb) / 2, hysteresis ta - tb. DEC <i>_<j> ta tb.
*  3. metastability: the inputs ta + d and tb - d for d in {{ deltas | join(', ') }} V (tau_<i>_<j>_<k>.dat):
*     clock-to-Q against log d gives the regeneration time constant.
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as pd %}
{{ be.models(lib, corner) }}
{{ pd.frame(netlist, vdds[0], ck_cm_drop, ck_swing, din_cm_drop, c_load) }}
{{ pd.clock(ui, ck_edge) }}
{{ pd.toggle(tog_pwl) }}
{{ pd.decisions(ui, v_hist, 'tog') }}

.control
{{ be.save_device_voltages(devices) }}
{% call be.grid(temps, vdds) %}
    alter Vsel dc = 0
    op
    let idd = -i(Vdd)
    {{ be.point_alive('idd') }}
    tran {{ t_step }} {{ (n_toggle + n_hold) * ui }} 0 {{ t_tog }}
{{ be.device_voltages(devices) }}
    let vck = v(ckp) - v(ckn)
    let vq = v(doutp) - v(doutn)
    let vup = v(upp) - v(upn)
    let vdn = v(dnp) - v(dnn)
    let ivdd = -i(Vdd)
    linearize vck vq vup vdn ivdd
    {{ be.point_file('tog') }}
    wrdata $fn vck vq vup vdn ivdd
    destroy all
    alter Vsel dc = 1
{{ pd.bisect(n_bisect, ui, -v_hist, v_hist, t_bisect) }}
    echo "DEC {$&i}_{$&j} $&ta $&tb"
{% for d in deltas %}
    let a = ta + {{ d }}
    let b = tb - {{ d }}
    alter Va dc = a
    alter Vb dc = b
    tran {{ t_step }} {{ 5 * ui }} 0 {{ t_step }}
    let vck = v(ckp) - v(ckn)
    let vq = v(doutp) - v(doutn)
    linearize vck vq
    set fn = "tau_{$&i}_{$&j}_{{ loop.index0 }}.dat"
    wrdata $fn vck vq
    destroy all
{% endfor %}
    {{ be.progress('condition') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
