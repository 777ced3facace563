* bench-eye: CTLE mismatch Monte Carlo at {{ corner }}, {{ vdd }} V, {{ temp }} C, seed {{ seed }}
* Every sample (`reset` redraws every device) measures every row that a sample can fail:
* supply current; input offset = output offset / DC gain; DC gain at {{ f_dc }} Hz and peaking at
* {{ f_nyq }} Hz; integrated input noise {{ f_noise_lo }}..{{ f_noise_hi }} Hz; CMRR at {{ f_dc }} Hz
* (differential gain over common-mode-to-differential gain); PSRR = the least, over {{ f_dc }} Hz to
* {{ f_nyq }} Hz, of differential gain over supply-to-differential gain; pair gm at {{ gm_temps | join(', ') }} C.
{% import 'frame.j2' as be %}
{% import 'circuit.j2' as ctle %}
{{ be.models(lib, corner) }}
.option temp={{ temp }}
{{ ctle.frame(netlist, vicm, cload, vdd) }}

.control
{% call be.samples(seed, samples, temp, first=first) %}
{{ ctle.drive(1, 0, 0) }}
  op
  set pop = $curplot
  let vod = v(outp) - v(outn)
  let idd = -i(Vdd)
  {{ be.sample_alive('idd') }}
{{ be.mismatch(probes) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let hdm = mag(v(outp) - v(outn))
  set pdm = $curplot
  let a0 = hdm[0]
  let vos = {$pop}.vod / a0
  meas ac anyq find hdm at={{ f_nyq }}
  let peaking = db(anyq / a0)
  noise v(outp,outn) Vid dec {{ points_per_decade }} {{ f_noise_lo }} {{ f_noise_hi }}
  let vn_in = inoise_total
  set pnoise = $curplot
{{ ctle.drive(0, 1, 0) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let cmrr = db({$pdm}.a0 / mag(v(outp)[0] - v(outn)[0]))
  set pcm = $curplot
{{ ctle.drive(0, 0, 1) }}
  ac dec {{ points_per_decade }} {{ f_dc }} {{ f_nyq }}
  let psrr = db(vecmin({$pdm}.hdm / mag(v(outp) - v(outn))))
  set pps = $curplot
  set gms = ""
{% for t in gm_temps %}
  option temp={{ t }}
  op
  let gm = @{{ gm_device }}[gm]
  set gms = "$gms $&gm"
{% endfor %}
  let vos_s = {$pdm}.vos
  let a0_s = db({$pdm}.a0)
  let peaking_s = {$pdm}.peaking
  let idd_s = {$pop}.idd
  let cmrr_s = {$pcm}.cmrr
  let psrr_s = {$pps}.psrr
  let noise_s = {$pnoise}.vn_in
  {{ be.sample('$&vos_s $&cmrr_s $&psrr_s $&a0_s $&peaking_s $&idd_s $&noise_s $gms') }}
{%- endcall %}
.endc
.end
