* bench-eye: Vittoz reference over supply and temperature at {{ corner }}
* The block as netlisted by xschem; its output mirror sinks into a bench source at {{ vout }} V.
* Beside it, alone: the same res_high_po as R1 at the bias it sees, and a pnp_05v5 for U_T(T).
.lib {{ lib }} {{ corner }}
.include {{ netlist }}

Vdd vdd 0 1.8
X1 vdd 0 iout vittoz
Vout iout 0 {{ vout }}

XRA ra 0 0 sky130_fd_pr__res_high_po W={{ r_w }} L={{ r_l }} mult=1 m=1
Vra ra 0 {{ vr_bias }}

* a 1:K pair of the block's M1/M3 devices, outside the loop: gate at the block's v(vn), M3's source
* swept to the voltage V_R where the currents are equal; V_R/(U_T ln K) is the source-slope factor
Vgk gk 0 0.5
XK1 gk gk 0 0 sky130_fd_pr__nfet_01v8 W={{ m1.W }} L={{ m1.L }} nf=1 m={{ m1.m }}
XK3 dk gk rk 0 sky130_fd_pr__nfet_01v8 W={{ m3.W }} L={{ m3.L }} nf=1 m={{ m3.m }}
Vdk dk 0 0.5
Vrk rk 0 0

Ve e 0 0.5
Vc c 0 0
XQ1 c 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set wr_vecnames
set wr_singlescale
let j = 0
foreach t {{ temps | join(' ') }}
  option temp=$t
  let i = 0
  foreach v {{ vdds | join(' ') }}
    alter Vdd dc = $v
    op
    echo "RESULT iout_{$&i}_{$&j} $&i(Vout)"
    let rlone = -v(ra)/i(Vra)
    echo "RESULT rlone_{$&j} $&rlone"
    let i = i + 1
  end
  alter Vdd dc = {{ vdd_nominal }}
  op
  set vgk = "$&v(x1.vn)"
  alter Vgk dc = $vgk
  alter Vdk dc = $vgk
  dc Vrk 0 0.15 0.0005
  let ratio = i(Vdk) / i(Vgk)
  meas dc vrk when ratio=1
  echo "RESULT vr_equal_{$&j} $&vrk"
  dc Ve 0.3 0.8 0.002
  let ic = i(Vc)
  set fn = "gummel_{$&j}.dat"
  wrdata $fn v(e) ic
  let j = j + 1
end
.endc
.end
