{#- The phase detector's bench frame: the block as netlisted, its supply, a CML clock at the CKP/CKN pins
    (common mode VDD - ck_cm_drop, ck_swing peak-to-peak on each pin), a differential data source at
    DINP/DINN around the CTLE's output common mode, and the next stage's load on each output. The clock
    and data shapes come from the caller's nodes `ck` (-1..+1) and `dd` (volts, differential). -#}
{% macro frame(netlist, vdd, ck_cm_drop, ck_swing, din_cm_drop, c_load) -%}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
Bcp ckp 0 v = v(vdd) - {{ ck_cm_drop }} + {{ ck_swing / 2 }} * v(ck)
Bcn ckn 0 v = v(vdd) - {{ ck_cm_drop }} - {{ ck_swing / 2 }} * v(ck)
Bdp dinp 0 v = v(vdd) - {{ din_cm_drop }} + v(dd) / 2
Bdn dinn 0 v = v(vdd) - {{ din_cm_drop }} - v(dd) / 2
X1 vdd 0 dinp dinn ckp ckn upp upn dnp dnn doutp doutn bbpd
{%- for n in ("upp", "upn", "dnp", "dnn", "doutp", "doutn") %}
C{{ n }} {{ n }} 0 {{ c_load }}
{%- endfor %}
{%- endmacro %}
{#- The sampling clock: CKP - CKN rises through zero at k UI (k = 1, 2, ...), edges ck_edge long. -#}
{% macro clock(ui, ck_edge) -%}
Vck ck 0 pulse(-1 1 {{ ui - ck_edge / 2 }} {{ ck_edge }} {{ ck_edge }} {{ ui / 2 - ck_edge }} {{ ui }})
{%- endmacro %}
{#- The toggle run's data: the pwl points tog_pwl (V, differential) from the reader's deck_params. -#}
{% macro toggle(points) -%}
Vtog tog 0 pwl(
{%- for t, v in points %}
+ {{ '%.6g' % t }} {{ '%.6g' % v }}
{%- endfor %}
+ )
{%- endmacro %}
{#- The decision stimulus: four values of one UI each, changing at the falling clock edges ((k + 0.5) UI)
    and sampled by the data flip-flop at the rising edges k UI, k = 1..4: -v_hist, Va, +v_hist, Vb.
    Va is decided after a 0 and Vb after a 1 (the history that opposes the decision: the sampler's
    worst case). Va and Vb are the DC sources Va and Vb, altered by the caller. `sel` (0/1 on Vsel)
    picks this stimulus (1) or the caller's `alt` node (0). -#}
{% macro decisions(ui, v_hist, alt='0') -%}
Vw0 w0 0 pwl(0 1 {{ 1.5 * ui - 10e-12 }} 1 {{ 1.5 * ui + 10e-12 }} 0)
Vw1 w1 0 pwl(0 0 {{ 1.5 * ui - 10e-12 }} 0 {{ 1.5 * ui + 10e-12 }} 1 {{ 2.5 * ui - 10e-12 }} 1 {{ 2.5 * ui + 10e-12 }} 0)
Vw2 w2 0 pwl(0 0 {{ 2.5 * ui - 10e-12 }} 0 {{ 2.5 * ui + 10e-12 }} 1 {{ 3.5 * ui - 10e-12 }} 1 {{ 3.5 * ui + 10e-12 }} 0)
Vw3 w3 0 pwl(0 0 {{ 3.5 * ui - 10e-12 }} 0 {{ 3.5 * ui + 10e-12 }} 1)
Va va 0 0
Vb vb 0 0
Vsel sel 0 1
Bdd dd 0 v = v(sel) * (-{{ v_hist }} * v(w0) + v(va) * v(w1) + {{ v_hist }} * v(w2) + v(vb) * v(w3)) + (1 - v(sel)) * v({{ alt }})
{%- endmacro %}
{#- bisect(n, ui, lo, hi, tstep): the inputs Va and Vb at which the data flip-flop's decision flips, by
    n halvings of lo..hi (V), both at once in each transient; leaves ta, tb (V) -#}
{% macro bisect(n, ui, lo, hi, tstep) -%}
    let loa = {{ lo }}
    let hia = {{ hi }}
    let lob = {{ lo }}
    let hib = {{ hi }}
    let it = 0
    while it < {{ n }}
      let a = (loa + hia) / 2
      let b = (lob + hib) / 2
      alter Va dc = a
      alter Vb dc = b
      tran {{ tstep }} {{ 5 * ui }} 0 {{ tstep }}
      let vq = v(doutp) - v(doutn)
      meas tran da find vq at={{ 2.75 * ui }}
      meas tran db find vq at={{ 4.75 * ui }}
      if da > 0
        let hia = a
      else
        let loa = a
      end
      if db > 0
        let hib = b
      else
        let lob = b
      end
      let it = it + 1
      destroy all
    end
    let ta = (loa + hia) / 2
    let tb = (lob + hib) / 2
{%- endmacro %}
{#- The detector behind the link's CTLE (outp/outn), its CML clock from the caller's node `ck` (-1..+1),
    the next stage's load on each output. -#}
{% macro detector(ck_cm_drop, ck_swing, c_load) -%}
Bcp ckp 0 v = v(vdd) - {{ ck_cm_drop }} + {{ ck_swing / 2 }} * v(ck)
Bcn ckn 0 v = v(vdd) - {{ ck_cm_drop }} - {{ ck_swing / 2 }} * v(ck)
X1 vdd 0 outp outn ckp ckn upp upn dnp dnn doutp doutn bbpd
{%- for n in ("upp", "upn", "dnp", "dnn", "doutp", "doutn") %}
C{{ n }} {{ n }} 0 {{ c_load }}
{%- endfor %}
{%- endmacro %}
{#- write_outputs(stem, extra): the detector's input, clock, UP, DN and DOUT (differential) to <stem>_<i>_<j>.dat -#}
{% macro write_outputs(stem, extra='') -%}
    let vrx = v(outp) - v(outn)
    let vck = v(ckp) - v(ckn)
    let vup = v(upp) - v(upn)
    let vdn = v(dnp) - v(dnn)
    let vq = v(doutp) - v(doutn)
{%- if extra %}
    let phi = {{ extra }}
{%- endif %}
    linearize vrx vck vup vdn vq{{ ' phi' if extra else '' }}
    set fn = "{{ stem }}_{$&i}_{$&j}.dat"
    wrdata $fn vrx vck vup vdn vq{{ ' phi' if extra else '' }}
    destroy all
{%- endmacro %}
