* bench-eye: the phase detector's sampling instants at {{ corner }}: the data sampler's and the edge sampler's,
* each against its own clock crossing at the CKP/CKN pins (CML clock at {{ (1 / ui / 1e9) | round(3) }} GHz,
* {{ ck_edge * 1e12 }} ps edges, exactly half a period between its rising and falling crossings).
* The data: smooth transitions (+-{{ ap_amp }} V, {{ ap_slope / 1e9 }} V/ns at the crossing) in two pulses of about one UI,
*   a rising transition at 2 UI + sa and a falling one at 3 UI + sb (the data sampler's rising clock crossings
*   at 2 and 3 UI decide them: DOUT read at 2.75 and 3.75 UI), then
*   a rising transition at 6.5 UI + ea and a falling one at 7.5 UI + eb (the edge sampler's falling crossings
*   at 6.5 and 7.5 UI decide them; its decision is read through DN = DOUT xor edge, at 6.95 and 7.95 UI,
*   while DOUT still holds the sample of 6 and 7 UI).
* sa, sb, ea, eb by {{ n_ap }} halvings of +-{{ ap_range }} UI, all four in each transient: the transition time at
* which the sampler's decision flips, after its clock crossing. SKEW <i>_<j> sa sb ea eb (s).
* The clock skew between the two samplers is (ea + eb) / 2 - (sa + sb) / 2: zero when the edge sampler samples
* exactly half a UI after the data sampler.
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as pd %}
{{ be.models(lib, corner) }}
{{ pd.frame(netlist, vdds[0], ck_cm_drop, ck_swing, din_cm_drop, c_load) }}
{{ pd.clock(ui, ck_edge) }}
Vsa sa 0 0
Vsb sb 0 0
Vea ea 0 0
Veb eb 0 0
Bdd dd 0 v = {{ ap_amp }} * (tanh((time - {{ 2 * ui }} - v(sa)) * {{ ap_slope / ap_amp }}) - tanh((time - {{ 3 * ui }} - v(sb)) * {{ ap_slope / ap_amp }}) + tanh((time - {{ 6.5 * ui }} - v(ea)) * {{ ap_slope / ap_amp }}) - tanh((time - {{ 7.5 * ui }} - v(eb)) * {{ ap_slope / ap_amp }}) - 1)

.control
{% call be.grid(temps, vdds) %}
    op
    let idd = -i(Vdd)
    {{ be.point_alive('idd') }}
    destroy all
    let lo = {{ -ap_range * ui }}
    let hi = {{ ap_range * ui }}
    let lsa = lo
    let hsa = hi
    let lsb = lo
    let hsb = hi
    let lea = lo
    let hea = hi
    let leb = lo
    let heb = hi
    let ra = 0
    let rb = 0
    let rc = 0
    let rd = 0
    let it = -1
    while it < {{ n_ap }}
      let a = (lsa + hsa) / 2
      let b = (lsb + hsb) / 2
      let c = (lea + hea) / 2
      let d = (leb + heb) / 2
      if it < 0
        let a = lo
        let b = lo
        let c = lo
        let d = lo
      end
      alter Vsa dc = a
      alter Vsb dc = b
      alter Vea dc = c
      alter Veb dc = d
      tran {{ t_step }} {{ 8 * ui }} 0 {{ t_step }}
      let vq = v(doutp) - v(doutn)
      let vdn = v(dnp) - v(dnn)
      meas tran qa find vq at={{ 2.75 * ui }}
      meas tran qb find vq at={{ 3.75 * ui }}
      meas tran qc find vdn at={{ 6.95 * ui }}
      meas tran qd find vdn at={{ 7.95 * ui }}
      if it < 0
* the decisions with every transition early (at -{{ ap_range }} UI): the side each search keeps as low
        let ra = qa gt 0
        let rb = qb gt 0
        let rc = qc gt 0
        let rd = qd gt 0
      else
        if (qa gt 0) eq ra
          let lsa = a
        else
          let hsa = a
        end
        if (qb gt 0) eq rb
          let lsb = b
        else
          let hsb = b
        end
        if (qc gt 0) eq rc
          let lea = c
        else
          let hea = c
        end
        if (qd gt 0) eq rd
          let leb = d
        else
          let heb = d
        end
      end
      let it = it + 1
      destroy all
    end
    let sa = (lsa + hsa) / 2
    let sb = (lsb + hsb) / 2
    let ea = (lea + hea) / 2
    let eb = (leb + heb) / 2
    echo "SKEW {$&i}_{$&j} $&sa $&sb $&ea $&eb"
    {{ be.progress('condition') }}
{%- endcall %}
{{ be.done() }}
.endc
.end
