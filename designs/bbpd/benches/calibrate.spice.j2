* bench-eye: the technology numbers the phase detector's hand analysis needs, at {{ corner }}, {{ temp }} C, {{ vdd }} V
* - each latch device (nfet_01v8_lvt, L = 0.15, W = {{ w_unit }}, nf = 2) at half a tail ({{ i_half }} A), its
*   source at the latch's source node: gm, gds, C_gg, C_gd and its drain junction
* - the preamplifier's input device (nfet_01v8, L = {{ l_pa }}, W = {{ w_pa }}, nf = {{ nf_pa }}) at half its tail: gm
* - res_high_po_1p41 and res_xhigh_po_0p35 at two lengths (head and body)
{% import 'frame.j2' as be %}
{{ be.models(lib, corner) }}
.option temp={{ temp }}
Vd d 0 {{ vdd - 0.2 }}
Vg g 0 {{ vdd - 0.2 }}
Is s 0 {{ i_half }}
XL d g s 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W={{ w_unit }} nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
Vpd pd 0 {{ vdd - 0.3 }}
Vpg pg 0 {{ vdd - 0.31 }}
Ips ps 0 {{ i_half }}
XP pd pg ps 0 sky130_fd_pr__nfet_01v8 L={{ l_pa }} W={{ w_pa }} nf={{ nf_pa }}
{% for kind, w in (("high", "1p41"), ("xhigh", "0p35")) %}{% for l in (1, 10) %}
V{{ kind }}{{ l }} n{{ kind }}{{ l }} 0 1
X{{ kind }}{{ l }} n{{ kind }}{{ l }} 0 0 sky130_fd_pr__res_{{ kind }}_po_{{ w }} L={{ l }} mult=1 m=1
{% endfor %}{% endfor %}
.control
op
{% for q in ("gm", "gds", "cgg", "cgd", "cbd") %}
let x = abs(@m.xl.msky130_fd_pr__nfet_01v8_lvt[{{ q }}])
echo "RESULT lvt_{{ q }} $&x"
{% endfor %}
let x = v(s)
echo "RESULT lvt_vs $&x"
let x = @m.xp.msky130_fd_pr__nfet_01v8[gm]
echo "RESULT pa_gm $&x"
{% for kind in ("high", "xhigh") %}{% for l in (1, 10) %}
let x = -1 / i(V{{ kind }}{{ l }})
echo "RESULT r_{{ kind }}_{{ l }} $&x"
{% endfor %}{% endfor %}
{{ be.done() }}
.endc
.end
