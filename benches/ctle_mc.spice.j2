* bench-eye: CTLE mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, {{ temp }} C, seed {{ seed }}
* Per sample (`reset` redraws every device): input offset = output offset / DC gain; CMRR at {{ f_dc }} Hz
* (differential gain over common-mode-to-differential gain); PSRR = the least, over {{ f_dc }} Hz to
* {{ f_nyq }} Hz, of differential gain over supply-to-differential gain.
{% import 'ctle_frame.j2' as ctle %}
.lib {{ lib }} {{ corner }}
.option temp={{ temp }}
{{ ctle.frame(netlist, vicm, cload, vdd) }}

.control
setseed {{ seed }}
let s = 0
while s < {{ samples }}
  reset
  op
  set pop = $curplot
  let vod = v(outp) - v(outn)
  let idd = -i(Vdd)
{{ ctle.drive(1, 0, 0) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let hdm = mag(v(outp) - v(outn))
  set pdm = $curplot
  let a0 = hdm[0]
  let vos = {$pop}.vod / a0
  meas ac anyq find hdm at={{ f_nyq }}
  let peaking = db(anyq / a0)
{{ ctle.drive(0, 1, 0) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let cmrr = db({$pdm}.a0 / mag(v(outp)[0] - v(outn)[0]))
  set pcm = $curplot
{{ ctle.drive(0, 0, 1) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let psrr = db(vecmin({$pdm}.hdm / mag(v(outp) - v(outn))))
  let cmrr_s = {$pcm}.cmrr
  let vos_s = {$pdm}.vos
  let a0_s = {$pdm}.a0
  let peaking_s = {$pdm}.peaking
  let idd_s = {$pop}.idd
  echo "SAMPLE $&s $&vos_s $&cmrr_s $&psrr $&a0_s $&peaking_s $&idd_s" >> mc.txt
  let s = s + 1
end
echo "RESULT samples $&s"
.endc
.end
