{#- The temperature monitor's circuit frame, shared by its decks: the block as netlisted (schematic or
    extraction) with an ideal supply; VBE1 and VBE8 go to the kit's ideal ADC, which loads nothing. -#}
{% macro frame(netlist, vdd) -%}
.include {{ netlist }}
Vdd vdd 0 {{ vdd }}
X1 vdd 0 vbe1 vbe8 tempmon
{%- endmacro %}
