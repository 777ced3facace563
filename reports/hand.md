# Hand relations against ngspice

Written by `make hand` (profile `full`, corner tt, seed 20261216). One row per relation: its worst condition, passing only if every condition passes (all conditions: build/reports/hand_detail.csv).

| check | quantity (worst) | measured | predicted | error | band | pass |
| --- | --- | --- | --- | --- | --- | --- |
| 1 pair transfer | i_od at V_id=-382 mV, IC_q=43.5 (strong) | -0.6662 | -0.6803 | +0.0141 | 0.03 | yes |
| 2 WI linear range | V_id span for |i_od| <= tanh(1) [V], n=1.320, IC_q=0.0387 | 0.1416 | 0.1377 | +0.0285 | 0.1 | yes |
| 3 offset sigma | sigma(V_os) [V], held-out W=4 L=1, I_b=4.84e-05 A, 400 samples | 0.002661 | 0.002891 | -0.0796 | 0.206 | yes |
| 4 CMRR | CMRR at 1000 Hz, eps_gm=0.0952, Y_0=1.59e-07 S | 1151 | 1277 | -0.0984 | 0.15 | yes |
| 5 Vittoz current | I [A] at -40 C, 1.98 V (K=8, R=2.222e+04 ohm, out mirror 8:1) | 1.921e-05 | 1.513e-05 | +0.269 | 0.3 | yes |

## Fitted mismatch (nfet_01v8, tt_mm)

- A_VT = 5.78 mV*um, A_beta = 0.000 %*um, from 400 samples of 4 sizes x 2 inversion levels; held out: W=4 L=1.
- Extracted at 27 C: U_T = 26.077 mV (pnp_05v5 Gummel slope), I_spec per square = 1.209 uA (W=10 L=2, V_S = 0).
- Vittoz: measured/predicted current from 1.199 to 1.269 over 36 conditions. The 1:K pair of its own devices, outside the loop, balances at V_R = 1.183 to 1.241 x U_T ln K over temperature (BSIM4's source-referred slope factor; 1 in the hand model).

## Methods and bands

- **U_T** is extracted, at every temperature used, from the Gummel slope of the sky130 `pnp_05v5_W3p40L3p40`
  (forward ideality 1.0009 in the model file): 1/(d ln I_C / dV_EB) between 1 nA and 1 uA.
- **n** is the weak-inversion slope factor 1/(U_T max d ln I_D/dV_G) of a lone nfet_01v8 biased like the
  pair (source at the pair's common-source voltage, same V_DS), gate swept.
- **I_spec** of the same sweep: gm n U_T / I_D = 2/(1 + sqrt(1 + 4 IC)) gives IC at each point;
  I_spec = median of I_D/IC over the points between 0.3 and 3 times the pair's quiescent current (for the
  tail currents, first estimated from a sweep at V_S = 0 between IC 0.3 and 3).
- **1 pair transfer** (band 0.03 absolute on i_od over |i_od| <= 0.9): DC sweep of V_id on a W=10 L=2 pair
  with a 1:1 nfet mirror tail, at three tail currents (weak, moderate, strong inversion; IC_q re-extracted).
  The band covers mobility reduction in strong inversion, which EKV's long-channel charge model omits.
- **2 linear range** (band 10 %): V_id span between i_od = -tanh(1) and +tanh(1) in the weak-inversion case,
  against 4 n U_T; the case is at IC_q of a few percent, not the zero-IC limit, which widens the span.
- **3 offset sigma** (band 3/sqrt(2(N-1)) + 10 %): each pair sits in a bench servo that forces I1 = I2,
  so the servo voltage is V_os; `setseed` once, `reset` per sample (tt_mm). A_VT and A_beta come from a
  non-negative least-squares fit of sigma^2 W L = A_VT^2 + (I_b/G_m)^2 A_beta^2 over four sizes at two
  inversion levels; the held-out size is predicted. 3/sqrt(2(N-1)) is three standard errors of a sample
  sigma; the 10 % covers the narrow-width and short-length terms the Pelgrom law omits.
- **4 CMRR** (band 15 %): M1 is (1 + eps) wider than M2, so at V_id = 0 G_m1/G_m2 = 1 + eps in every
  inversion region and eps_gm = 2 eps/(2 + eps); Y_0 is the tail device alone, its drain swept at the
  same bias; G_m from the hand model with n and IC at the pair's bias. The relation neglects the pair's own
  output conductance, which the ~10 % systematic error reflects.
- **5 Vittoz current** (bands 30 % absolute, 5 % on shape): designs/vittoz/vittoz.sch as netlisted by
  xschem; K from the netlist's M3/M1 W*m/L; R(T) from the same res_high_po alone at the bias it sees.
  The absolute band is wide for a stated reason: with the bulk at ground, BSIM4's source-referred slope
  in weak inversion is steeper than 1/U_T predicts (the bench measures V_R/(U_T ln K) on a 1:K pair of the
  block's own M1/M3 at equal currents and reports it above), and the 1:1 pfet mirror and M3 see different V_DS (channel-length modulation, DIBL),
  which together raise the current by about 20-27 %. The shape row, (I R/(U_T ln K)) against its value
  at 27 C and 1.8 V, holds the relation's real claim, I proportional to U_T/R over temperature and supply.
