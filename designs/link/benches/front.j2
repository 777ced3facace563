{#- The link's front end (designs/link), shared by the benches that run it: the CML driver sending rail-to-rail
    data (a 0..1 pwl pattern scaled to the supply), its package, the kit's channel on each leg, the
    receiver's package, pads and center-tapped 50 + 50 ohm termination, and the CTLE, all transistor-level;
    the CTLE's outputs are outp/outn (cload on each, or the caller's next stage). Test currents at the
    driver's pads serve its trim. -#}
{% macro circuit(netlist, channel, vdd, pwl, c_pad, c_esd, l_pkg, c_pkg, r_term, cload=None) -%}
.include {{ netlist }}
.include {{ channel }}
Vdd vdd 0 {{ vdd }}
Vt0 t0 0 {{ vdd }}
Vt1 t1 0 {{ vdd }}
Vt2 t2 0 {{ vdd }}
* the data: a 0..1 pattern scaled to the supply of each run (rail-to-rail CMOS levels)
Vdat dat 0 pwl(
{%- for t, v in pwl %}
+ {{ '%.6g' % t }} {{ '%.6g' % v }}
{%- endfor %}
+ )
Bdp dinp 0 v = v(vdd) * v(dat)
Bdn dinn 0 v = v(vdd) * (1 - v(dat))
XTX vdd 0 dinp dinn t0 t1 t2 padp padn cml_driver
* transmitter package: pad and ESD, bond wire, package trace
Cxp padp 0 {{ c_pad + c_esd }}
Cxn padn 0 {{ c_pad + c_esd }}
Lxp padp chp {{ l_pkg }}
Lxn padn chn {{ l_pkg }}
Ckxp chp 0 {{ c_pkg }}
Ckxn chn 0 {{ c_pkg }}
XCHP chp rkp 0 channel
XCHN chn rkn 0 channel
* receiver package, then pad and ESD, the center-tapped termination, the CTLE
Ckrp rkp 0 {{ c_pkg }}
Ckrn rkn 0 {{ c_pkg }}
Lrp rkp inp {{ l_pkg }}
Lrn rkn inn {{ l_pkg }}
Crp inp 0 {{ c_pad + c_esd }}
Crn inn 0 {{ c_pad + c_esd }}
Rtp inp ct {{ r_term }}
Rtn inn ct {{ r_term }}
Cct ct 0 10p
XRX vdd 0 inp inn outp outn ctle_top
{%- if cload %}
CLP outp 0 {{ cload }}
CLN outn 0 {{ cload }}
{%- endif %}
* test currents at the driver's pads for its trim (off otherwise)
Itp 0 padp dc 0 ac 0
Itn 0 padn dc 0 ac 0
{%- endmacro %}
{#- trim(): the driver's trim code as its test floor sets it (27 C, vnom, the receiver's termination
    opened: the code whose worse leg is nearest r_target ohm); leaves it in $best -#}
{% macro trim(vnom, r_target, r_term) -%}
* ---- the driver's trim, as its test floor sets it
option temp=27
alter Vdd dc = {{ vnom }}
alter Rtp r = 1e12
alter Rtn r = 1e12
set best = 0
set err = 1e9
foreach c 0 1 2 3 4 5 6 7
  let _cv = $c
{% for b in range(3) %}
  let _bit = floor(_cv / {{ 2 ** b }}) - 2 * floor(_cv / {{ 2 ** (b + 1) }})
  alter Vt{{ b }} dc = {{ vnom }}
  if _bit > 0.5
    alter Vt{{ b }} dc = 0
  end
{% endfor %}
  op
  alter Itp ac = 1
  ac lin 1 1e3 1e3
  let _z = abs(mag(v(padp)) - {{ r_target }})
  set e1 = "$&_z"
  alter Itp ac = 0
  alter Itn ac = 1
  ac lin 1 1e3 1e3
  let _z = abs(mag(v(padn)) - {{ r_target }})
  set e2 = "$&_z"
  alter Itn ac = 0
  let _e = ($e1 + $e2 + abs($e1 - $e2)) / 2
  if _e < $err
    set err = "$&_e"
    set best = $c
  end
end
echo "TRIM code $best"
alter Rtp r = {{ r_term }}
alter Rtn r = {{ r_term }}
setplot const
destroy all
{%- endmacro %}
{#- set_code(code, high): the trim pins from a code ($best), their high level `high` ($v) -#}
{% macro set_code(code, high) -%}
    let _cv = {{ code }}
{% for b in range(3) %}
    let _bit = floor(_cv / {{ 2 ** b }}) - 2 * floor(_cv / {{ 2 ** (b + 1) }})
    alter Vt{{ b }} dc = {{ high }}
    if _bit > 0.5
      alter Vt{{ b }} dc = 0
    end
{% endfor %}
{%- endmacro %}
