* bench-eye: CTLE over supply and temperature at model corner {{ corner }}
* One process, one model load; every supply x temperature point runs: operating point (supply
* current, pair gm), AC transfer (DC gain at {{ f_dc }} Hz, peaking at {{ f_nyq }} Hz, the whole Bode curve
* for the peak), .noise.
{% import 'ctle_frame.j2' as ctle %}
.lib {{ lib }} {{ corner }}
{{ ctle.frame(netlist, vicm, cload, vdds[0]) }}

.control
set wr_vecnames
set wr_singlescale
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  let i = 0
  foreach v {{ vdds | join(' ') }}
    alter Vdd dc = $v
{{ ctle.drive(1, 0, 0) }}
    op
    let idd = -i(Vdd)
    let gm = @{{ gm_device }}[gm]
    let vocm = (v(outp) + v(outn)) / 2
    echo "RESULT idd_{$&i}_{$&j} $&idd"
    echo "RESULT gm_{$&i}_{$&j} $&gm"
    echo "RESULT vocm_{$&i}_{$&j} $&vocm"
    ac dec {{ points_per_decade }} {{ f_dc }} {{ f_stop }}
    let hdb = db(v(outp) - v(outn))
    meas ac h0 find hdb at={{ f_dc }}
    meas ac hnyq find hdb at={{ f_nyq }}
    echo "RESULT h0_{$&i}_{$&j} $&h0"
    echo "RESULT hnyq_{$&i}_{$&j} $&hnyq"
    set fn = "bode_{$&i}_{$&j}.dat"
    wrdata $fn hdb
    noise v(outp,outn) Vid dec {{ points_per_decade }} {{ f_noise_lo }} {{ f_noise_hi }}
    let vn_in = inoise_total
    echo "RESULT noise_{$&i}_{$&j} $&vn_in"
    echo "condition" >> progress.txt
    let i = i + 1
  end
  let j = j + 1
end
.endc
.end
