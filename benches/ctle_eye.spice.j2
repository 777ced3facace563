* bench-eye: PRBS7 at {{ (1 / ui / 1e9) | round(3) }} Gb/s through the kit's RLC channel into the CTLE, {{ corner }}
* Differential NRZ source ({{ swing }} V peak-to-peak differential, edges {{ rise }} s) behind {{ r_term }} ohm
* on each leg, one channel per leg, {{ r_term }} ohm termination to the input common mode at the CTLE.
* Written after {{ t_settle }} s of settling: channel output (the eye without the CTLE) and CTLE output.
{% import 'ctle_frame.j2' as ctle %}
.lib {{ lib }} {{ corner }}
.include {{ channel }}
.include {{ netlist }}
Vdd vdd 0 {{ vdds[0] }}
Vcm cm 0 {{ vicm }}
Vdata data 0 pwl(
{%- for t, v in pwl %}
+ {{ '%.6g' % t }} {{ '%.6g' % v }}
{%- endfor %}
+ )
Etp txp cm data 0 0.5
Etn txn cm data 0 -0.5
Rsp txp chp {{ r_term }}
Rsn txn chn {{ r_term }}
XCHP chp inp 0 channel
XCHN chn inn 0 channel
Rtp inp cm {{ r_term }}
Rtn inn cm {{ r_term }}
X1 vdd 0 inp inn outp outn ctle_top
CLP outp 0 {{ cload }}
CLN outn 0 {{ cload }}

.control
set wr_vecnames
set wr_singlescale
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  let i = 0
  foreach v {{ vdds | join(' ') }}
    alter Vdd dc = $v
    tran {{ t_step }} {{ t_stop }} {{ t_settle }} {{ t_step }}
    let vin = v(inp) - v(inn)
    let vout = v(outp) - v(outn)
    linearize vin vout
    set fn = "eye_{$&i}_{$&j}.dat"
    wrdata $fn vin vout
    echo "eye" >> progress.txt
    destroy all
    let i = i + 1
  end
  let j = j + 1
end
echo "RESULT done 1"
.endc
.end
