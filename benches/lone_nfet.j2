{#- A lone nfet_01v8 biased like one side of a pair: source at the pair's common source (the
    control variable vs0), drain at the supply, gate swept vs0 .. vs0+1.2 V; written to <stem>_<k>.dat. -#}
{% macro netlist(w, l, vdd) -%}
* lone device for the extraction at the pair's bias
Vgx gx 0 0
Vsx sx 0 0
Vdx dx 0 {{ vdd }}
XMX dx gx sx 0 sky130_fd_pr__nfet_01v8 W={{ w }} L={{ l }} nf=1 m=1
{%- endmacro %}
{% macro sweep(stem) -%}
  alter Vsx dc = $vs0
  let lo = $vs0
  let hi = $vs0 + 1.2
  dc Vgx $&lo $&hi 0.002
  let id = -i(Vdx)
  set fn = "{{ stem }}_{$&k}.dat"
  wrdata $fn v(gx) id
{%- endmacro %}
