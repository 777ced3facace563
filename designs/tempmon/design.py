"""The temperature monitor's front end sized from hand analysis.

The circuit (tempmon.sch, the device table in circuit.py): diode-connected pnp_05v5_W3p40L3p40
devices, collector and base on the substrate (VSS), Q1 one unit and Q8 p = 8 units, each fed the same
current I by one leg of a matched pfet mirror; V(VBE1) = V_BE (falling with temperature) and
V(VBE1) - V(VBE8) = Delta V_BE = n U_T ln 8 (rising). The mirror's bias is the block's own PTAT
reference (a Vittoz loop, K = 8, with self-biased cascodes and a start-up).

What the hand analysis decides (every number below is measured by calibrate() on the shipped
devices, or follows from these measurements in size() and predict()):

- The current I. Delta V_BE's slope over -40..125 C exceeds (k/q) ln 8 by the device's reverse Early
  effect (VAR = 4.3 V: I_C ~ exp(V/U_T) (1 - V/VAR), so n_eff = n_F (1 + n_F U_T/(VAR - V_BE))), by
  its knee current (IKF, high injection in the one-unit Q1) and, with the opposite sign, by the
  finite and unequal beta of the two densities. The knee term grows with I, the beta term with 1/I:
  I near 1 uA keeps the slope 1.5 % above (k/q) ln 8, inside the 2 % row with room for the mirror's
  mismatch (slope_excess()).
- The mirror. Its legs' mismatch eps (I1/I8 - 1) adds U_T eps to Delta V_BE: a gain error of the PTAT
  term of size eps/ln 8. sigma(eps) = sqrt(2) (g_m/I_D) sigma(V_T) with the model's own mismatch slope
  (sw_mm_vth0 of the pfet) over sqrt(W L) of a leg (two L = 20 um devices in series). The low-threshold
  pfet (1.09e-2 V um against 0.59e-2 for the standard one) is needed for headroom: at 1.62 V and
  -40 C the standard pfet needs |V_GS| = 1.3 to 1.46 V for 1 uA in strong inversion, which leaves no
  room under its diode for the cascoded sink that the supply row needs (the sky130 nfet's output
  conductance is 2 to 11 %/V in weak and moderate inversion whatever its length, measured).
- The trim. The spread has two parts: V_BE moves by a PTAT amount (saturation current, bias current)
  and Delta V_BE by the legs' mismatch (eps). In this kit's corners the pnp's I_S moves with the
  p+ diffusion sheet (sw_rdp) and the bias current with the poly sheet: both are in the resistor
  corner files and their V_BE shifts cancel to 0.1 mV (measured), so V_BE spreads by about 1 mV
  over the crossed corners and 0.1 mV with mismatch, while eps spreads by 0.3 % (sigma). A trim of
  V_BE (adding c Delta V_BE, as sensors with dynamic element matching do) leaves 130 eps K at 125 C
  (1.1 C at 3 sigma); a gain trim of T in kelvin leaves 65 eps K; a trim of alpha (the PTAT gain,
  the gain of Delta V_BE in the conversion) removes eps exactly and leaves 0.22 C per mV of V_BE
  shift at 125 C. trim_residuals() evaluates the three; the kit trims alpha, within +-3 % (block.toml
  trim_range: four times the largest gain the corners and the mismatch need).
- What no one-point trim removes: the pnp card draws XTI with I_S (xti = 5 (1 + mm_is)), so one unit's
  V_BE also tilts by -XTI mm_is U_T ln(T/T0), zero at the trim point. With Q1 a single unit this is
  0.2 C (sigma) of trimmed error at the ends of the range and 0.7 % (sigma) of Delta V_BE's slope
  (xti_sigma(); the Monte Carlo agrees). It is the largest term of the trimmed error's budget.
- The conversion (the kit's ideal ADC): mu = alpha Delta V_BE / (V_BE + alpha Delta V_BE),
  T = A mu + B, alpha, A and B fitted here on the hand model of V_BE(T) and Delta V_BE(T) at the
  nominal condition (minimax over -40..125 C; the choice of alpha also cancels most of V_BE's
  curvature in the ratio, conversion()). They are fixed for every part; block.toml carries them.

calibrate() runs the technology benches; size() states the sizes (Sizes); predict() the rows;
spice() writes the circuit (the schematic holds the same devices: tests/test_design.py).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from bencheye import BUILD
from bencheye.ngspice import Deck, run_decks

HERE = Path(__file__).resolve().parent
try:
    from .circuit import PINS, devices as _devices
except ImportError:  # run as a script (make design): its folder is on the path
    from circuit import PINS, devices as _devices

K_OVER_Q = 8.617333262e-5  # V/K
T0 = 300.15  # K, 27 C: the trim point and the reference temperature of the hand relations
TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
VDD_MIN, VDD_NOM, VDD_MAX = 1.62, 1.8, 1.98
P = 8  # the emitter-area ratio
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
MODELS = Path("sky130A/libs.tech/combined/continuous")
_BLOCK = tomllib.loads((HERE / "block.toml").read_text()) if (HERE / "block.toml").is_file() else {"params": {}}


@dataclass(frozen=True)
class Sizes:
    """um; m = parallel units. Reasons in the module docstring and beside each group."""

    p: int = P
    dummies: int = 16  # the ring of a 5 x 5 array around the 3 x 3 core (Q1 in the middle)
    k_vittoz: int = 8  # MN3 : MN1
    w_n: float = 5.0  # MN1, MN3, MN5, MS3 units: W/L 2.5, IC about 0.5 at 1 uA (weak to moderate)
    l_n: float = 2.0
    w_nc: float = 60.0  # MN3C, MN5C (low-threshold): weak inversion, so that their sources sit
    l_nc: float = 2.0  # 0.17 to 0.2 V above VSS; L = 2 um for their gain: at L = 0.5 (DIBL) the supply
    # reached MN3 and MN5 and the reading moved 0.33 C/V at ss/Rlo 125 C (0.10 at L = 2, 0.16 at L = 1)
    w_p: float = 4.0  # MP2, MP4 (low-threshold): moderate inversion, |V_GS| 0.8 V
    l_p: float = 8.0
    w_pc: float = 100.0  # MP2C: weak inversion, |V_GS| below MP4's by more than MP2's V_DSsat
    l_pc: float = 0.5
    l_r1: float = 70.0  # res_high_po_0p35: I about 1 uA at 27 C (length_for_current())
    k_bias: int = 4  # MN5 = 4 x MN1: the diode leg runs at 4 I, so the 15 pF of the mirror's gates
    # slew and settle in under 4 us (the settling row)
    w_out: float = 20.0  # MA1, MA2, MB1, MB2 (low-threshold): two L = 20 um in series per leg,
    l_out: float = 20.0  # 800 um2 per leg: sigma(eps) 0.29 % (mirror_sigma())
    w_d: float = 10.0  # MD: W/L of a leg (10/20 against 20/40), 4 units
    w_oc: float = 120.0  # MAC, MBC, MDC: self-biased cascodes, weak inversion
    l_oc: float = 0.5
    w_ms1: float = 1.0  # MS1: weak (1/8), so that it cannot hold the core in a second state
    l_ms1: float = 8.0
    m_ms3: int = 4  # MS3 sinks 4 I: far more than RSU's 1.5 uA at 1.98 V
    l_rsu: float = 200.0  # res_xhigh_po_0p35, about 1.1 Mohm


def circuit_devices(s: Sizes | None = None) -> list[tuple]:
    return _devices(s or Sizes())


def spice(s: Sizes | None = None) -> str:
    """The circuit as a SPICE subcircuit, the cards as xschem writes them (for the schematic test)."""
    s = s or Sizes()
    lines = [f"* tempmon sized by designs/tempmon/design.py", f".subckt tempmon {' '.join(PINS)}"]
    for name, model, nodes, par in circuit_devices(s):
        if model.startswith("pnp"):
            lines.append(f"X{name} {' '.join(nodes)} sky130_fd_pr__{model} m={par['m']} mult={par['m']}")
        elif model.startswith("res"):
            lines.append(f"X{name} {' '.join(nodes)} sky130_fd_pr__{model} L={par['L']:g} mult=1 m=1")
        else:
            lines.append(f"X{name} {' '.join(nodes)} sky130_fd_pr__{model} L={par['L']:g} W={par['W']:g} nf=1 "
                         f"mult={par['m']} m={par['m']}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def device_area_um2(s: Sizes | None = None) -> float:
    """Drawn device area: W L m of every MOS device and resistor, the emitter area of every pnp unit."""
    total = 0.0
    for _, model, _, par in circuit_devices(s):
        if model.startswith("pnp"):
            w, l = (float(x.replace("p", ".")) for x in re.search(r"W(\d+p\d+)L(\d+p\d+)", model).groups())
            total += w * l * par["m"]
        elif model.startswith("res"):
            total += float(model.rsplit("_", 1)[1].replace("p", ".")) * par["L"]
        else:
            total += par["W"] * par["L"] * par["m"]
    return total


# ------------------------------------------------------------------ technology (calibrate)
@dataclass
class Tech:
    n_fit: float  # ideality from the two-ratio measurement (p = 8 and p = 2, 27 C)
    n_model: float  # the model card's NF
    n_eff_model: float  # NF (1 + NF U_T/(VAR - V_BE)): what the card predicts the two-ratio fit to see
    var: float  # V, reverse Early voltage of the card
    eg: float  # eV
    xti: float
    vbe: dict  # T (C) -> V_BE of one unit at constant emitter current I0
    vbe_ptat: dict  # T -> V_BE at the PTAT emitter current I0 T/T0
    dvbe: dict  # (p, T) -> Delta V_BE at equal emitter currents I0
    dvbe_ic: dict  # T -> Delta V_BE (p = 8) at equal collector currents
    beta1: dict  # T -> beta of one unit at I0 (the density of Q1)
    beta8: dict  # T -> beta of one unit at I0/8 (the density of Q8)
    i0: float  # A, the emitter current of the calibration
    avt_p: float  # V um, the low-threshold pfet's V_T mismatch slope (the model's sw_mm_vth0)
    gm_id: float = float("nan")  # 1/V of an output leg's device at the nominal point (bench op)
    i_bias: dict = field(default_factory=dict)  # T -> the block's leg current at 1.8 V, tt
    vbe_block: dict = field(default_factory=dict)  # T -> the block's V(VBE1) at 1.8 V, tt
    dvbe_block: dict = field(default_factory=dict)  # T -> the block's Delta V_BE at 1.8 V, tt


def model_card(name: str = PNP) -> str:
    from bencheye.pdk import pdk_root

    text = (pdk_root() / MODELS / "models_bjt.spice").read_text()
    start = text.index(f".subckt  {name} ")
    return text[start: text.index(".ends", start)]


def card_value(card: str, key: str) -> float:
    found = re.search(rf"\b{key}\s*=\s*'?([-+0-9.eE]+)", card)
    if found is None:
        raise ValueError(f"no {key} on the model card")
    return float(found.group(1))


def mismatch_slope(model: str = "sky130_fd_pr__pfet_01v8_lvt") -> float:
    """V um: the model's V_T mismatch slope (sigma(V_T) = slope / sqrt(W L m))."""
    from bencheye.pdk import pdk_root

    text = (pdk_root() / MODELS / "models_global.spice").read_text()
    return float(re.search(rf"sw_mm_vth0_{model}\s*=\s*([-+0-9.eE]+)", text).group(1))


def calibrate(build: Path = BUILD / "tempmon_design", netlist: Path | None = None, i0: float = 1e-6) -> Tech:
    """The technology benches at tt: the pnp units (two ratios, beta at both densities, V_BE at constant
    and PTAT current, Delta V_BE at equal emitter and at equal collector currents), and the block's own
    operating point (leg current, V_BE, Delta V_BE, g_m/I_D of a leg) when a netlist is given."""
    decks = [Deck("cal", "calibrate.spice.j2", "tt", dict(temps=list(TEMPS), i0=i0, t0=T0 - 273.15),
                  folder=HERE / "benches")]
    if netlist is not None:
        decks.append(Deck("op", "hand_op.spice.j2", "tt", dict(temps=list(TEMPS), netlist=str(netlist), vdd=VDD_NOM),
                          folder=HERE / "benches"))
    runs = run_decks(decks, Path(build))
    cal = runs["cal"]
    card = model_card()
    dk = lambda key: card_value(card, key)  # noqa: E731
    nf = dk("nf") * card_value(card, "dknfpp5x")
    var = dk("var")
    tech = Tech(n_fit=0.0, n_model=nf, n_eff_model=0.0, var=var, eg=dk("eg"), xti=dk("xti"), vbe={}, vbe_ptat={},
                dvbe={}, dvbe_ic={}, beta1={}, beta8={}, i0=i0, avt_p=mismatch_slope())
    for j, t in enumerate(TEMPS):
        q = lambda name: cal.scalar(f"{name}_{j}")  # noqa: E731
        tech.vbe[t] = q("vbe_c")
        tech.vbe_ptat[t] = q("vbe_p")
        for p in (8, 2):
            tech.dvbe[(p, t)] = q(f"dv{p}")
        tech.dvbe_ic[t] = q("dv8ic")
        tech.beta1[t] = q("beta1")
        tech.beta8[t] = q("beta8")
    ut0 = K_OVER_Q * T0
    tech.n_fit = (tech.dvbe[(8, 27.0)] - tech.dvbe[(2, 27.0)]) / (ut0 * math.log(4))
    v27 = tech.vbe[27.0]
    tech.n_eff_model = nf * (1 + nf * ut0 / (var - v27))
    if netlist is not None:
        op = runs["op"]
        tech.gm_id = op.scalar("gmid")
        for j, t in enumerate(TEMPS):
            tech.i_bias[t] = op.scalar(f"ileg_{j}")
            tech.vbe_block[t] = op.scalar(f"vbe1_{j}")
            tech.dvbe_block[t] = op.scalar(f"dvbe_{j}")
    return tech


# ------------------------------------------------------------------ the hand relations
def ut(t_c: float) -> float:
    return K_OVER_Q * (t_c + 273.15)


def dvbe_hand(tech: Tech, t_c: float, p: float = P, n: float | None = None) -> float:
    """Delta V_BE = n (kT/q) ln p, n from the two-ratio fit at 27 C."""
    return (tech.n_fit if n is None else n) * ut(t_c) * math.log(p)


def bias_exponent(i_of_t: dict) -> float:
    """m of I ~ T^m, least squares over the given temperatures."""
    t = np.array([k + 273.15 for k in i_of_t])
    i = np.array(list(i_of_t.values()))
    return float(np.polyfit(np.log(t / T0), np.log(i), 1)[0])


def vbe_hand(tech: Tech, t_c: float, v0: float, m: float, beta: dict | None = None, var: bool = True) -> float:
    """V_BE(T) = (T/T0) V_BE0 + n_F E_G (1 - T/T0) - n_F (XTI - m) (kT/q) ln(T/T0)
    (+ n_F U_T ln of the collector fraction beta/(beta+1) relative to T0's, - n_F U_T ln(1 - V/VAR) of
    the reverse Early voltage relative to T0's), for an emitter current I0 (T/T0)^m; v0 = V_BE at T0.
    The ln(T/T0) term is V_BE's curvature."""
    t = t_c + 273.15
    x = t / T0
    nf = tech.n_model
    v = x * v0 + nf * tech.eg * (1 - x) - nf * (tech.xti - m) * K_OVER_Q * t * math.log(x)
    if beta is not None:  # the collector current is the emitter current times beta/(beta + 1)
        frac = lambda b: b / (b + 1)  # noqa: E731
        v += nf * ut(t_c) * math.log(frac(beta[t_c]) / frac(beta[27.0]))
    if var:  # the reverse Early voltage: I_C ~ exp(V/(n_F U_T)) (1 - V/VAR), V from the first pass
        v -= nf * (ut(t_c) * math.log(1 - v / tech.var) - x * ut(27.0) * math.log(1 - v0 / tech.var))
    return v


def curvature(values: dict) -> dict:
    """V_BE(T) minus its chord from -40 to 125 C."""
    t = sorted(values)
    a, b = t[0], t[-1]
    return {k: values[k] - (values[a] + (values[b] - values[a]) * (k - a) / (b - a)) for k in t}


def beta_error_hand(tech: Tech, t_c: float) -> float:
    """Delta V_BE at equal emitter currents minus at equal collector currents:
    U_T ln[(beta1/(beta1+1)) / (beta8/(beta8+1))] (collector current = emitter current x beta/(beta+1))."""
    b1, b8 = tech.beta1[t_c], tech.beta8[t_c]
    return tech.n_model * ut(t_c) * math.log((b1 / (b1 + 1)) / (b8 / (b8 + 1)))


def mirror_sigma(tech: Tech, s: Sizes | None = None) -> float:
    """sigma(eps) of the two legs: sqrt(2) (g_m/I_D) A_VT / sqrt(W L_leg) (a leg is two devices in
    series: V_T mismatch over their combined area)."""
    s = s or Sizes()
    return math.sqrt(2) * tech.gm_id * tech.avt_p / math.sqrt(s.w_out * 2 * s.l_out)


def ratio_error_hand(tech: Tech, t_c: float, eps: float) -> float:
    """Delta V_BE's error from the legs' mismatch: U_T ln(1 + eps)."""
    return ut(t_c) * math.log(1 + eps)


# ------------------------------------------------------------------ conversion and trim
def mu_of(vbe, dvbe, alpha):
    vbe, dvbe = np.asarray(vbe, float), np.asarray(dvbe, float)
    return alpha * dvbe / (vbe + alpha * dvbe)


def conversion(vbe: dict, dvbe: dict) -> tuple[float, float, float]:
    """alpha, A (K), B (C): the least worst-case error of T = A mu + B over the given temperatures."""
    from scipy.optimize import minimize

    t = np.array(sorted(vbe))
    v = np.array([vbe[k] for k in t])
    d = np.array([dvbe[k] for k in t])

    def fit(alpha):
        mu = mu_of(v, d, alpha)
        a, b = np.polyfit(mu, t, 1)
        return a, b, np.abs(a * mu + b - t).max()

    alphas = np.round(np.arange(5.0, 25.0, 0.005), 3)  # a fixed grid: the optimum is flat, so it is found
    alpha = float(min(alphas, key=lambda a: (round(fit(a)[2], 6), a)))  # the same way every time
    # a minimax line for that alpha (the least-squares line, then its slope and offset moved to centre the band)
    mu = mu_of(v, d, alpha)
    res2 = minimize(lambda ab: np.abs(ab[0] * mu + ab[1] - t).max(), list(np.polyfit(mu, t, 1)), method="Nelder-Mead",
                    options=dict(xatol=1e-8, fatol=1e-9, maxiter=4000))
    a, b = res2.x
    return alpha, float(a), float(b)


def temperature(vbe, dvbe, alpha, a, b, gain=1.0):
    """The kit's ideal ADC: T = A mu + B, mu with alpha x gain (gain: the part's trim, 1 untrimmed)."""
    return a * mu_of(vbe, dvbe, alpha * gain) + b


def trim_gain(vbe27, dvbe27, alpha, a, b, t_trim=27.0):
    """The alpha trim: the gain g of the PTAT term that makes the part read t_trim at its own 27 C
    point: g alpha dV/(V + g alpha dV) = mu_t  ->  g = mu_t V / (alpha dV (1 - mu_t))."""
    mu_t = (t_trim - b) / a
    return mu_t * np.asarray(vbe27) / (alpha * np.asarray(dvbe27) * (1 - mu_t))


def trim_residuals(vbe: dict, dvbe: dict, alpha, a, b, dv_shift=1e-3, eps=3e-3) -> dict:
    """The worst trimmed error over -40..125 C (K) of each trim for a V_BE shift dv_shift (PTAT, as I_S or
    the bias current move it) and for a leg mismatch eps: trims of alpha, of V_BE (+ c Delta V_BE),
    and of T in kelvin (x g)."""
    t = np.array(sorted(vbe))
    v = np.array([vbe[k] for k in t])
    d = np.array([dvbe[k] for k in t])
    k27 = int(np.flatnonzero(t == 27.0)[0])
    tk = t + 273.15
    cases = {"V_BE shift": (v + dv_shift * tk / T0, d), "leg mismatch": (v, d + K_OVER_Q * tk * math.log(1 + eps))}
    out = {}
    for what, (vv, dd) in cases.items():
        g = trim_gain(vv[k27], dd[k27], alpha, a, b)
        e_alpha = temperature(vv, dd, alpha, a, b, g) - t
        mu_t = (27.0 - b) / a
        c = alpha * dd[k27] / mu_t - alpha * dd[k27] - vv[k27]
        e_vbe = a * (alpha * dd / (vv + (c / dd[k27]) * dd + alpha * dd)) + b - t
        raw = temperature(vv, dd, alpha, a, b)
        gk = 300.15 / (raw[k27] + 273.15)
        e_gain = (raw + 273.15) * gk - 273.15 - t
        base = temperature(v, d, alpha, a, b) - t  # the systematic error of the nominal part
        out[what] = {"alpha": float(np.abs(e_alpha - base).max()), "V_BE": float(np.abs(e_vbe - base).max()),
                     "T gain": float(np.abs(e_gain - base).max())}
    return out


def xti_sigma(tech: Tech, alpha: float, a: float, b: float, p: int = P) -> float:
    """sigma (C) of the trimmed reading's error, worst over -40..125 C, from the card's XTI mismatch: the
    pnp card scales XTI with the same draw as I_S (xti = 5 (1 + mm_is)), so a unit's V_BE moves by
    -n_F XTI mm_is U_T ln(T/T0) besides its PTAT shift: zero at the trim point, not removed by any
    one-point trim. Q1's share (one unit) and Q8's (p units) add in quadrature."""
    s1, s8 = is_mismatch(p)
    t = np.array(TEMPS)
    v = np.array([tech.vbe_block[k] for k in t])
    d = np.array([tech.dvbe_block[k] for k in t])
    k27 = int(np.flatnonzero(t == 27.0)[0])
    base = temperature(v, d, alpha, a, b, trim_gain(v[k27], d[k27], alpha, a, b))
    shape = -tech.n_model * tech.xti * K_OVER_Q * (t + 273.15) * np.log((t + 273.15) / T0)
    errs = []
    for which, s in (("Q1", s1), ("Q8", s8)):
        dv1, dv8 = (shape * s, 0 * shape) if which == "Q1" else (0 * shape, shape * s)
        vv, dd = v + dv1, d + dv1 - dv8
        errs.append(temperature(vv, dd, alpha, a, b, trim_gain(vv[k27], dd[k27], alpha, a, b)) - base)
    return float(np.sqrt(errs[0] ** 2 + errs[1] ** 2).max())


# ------------------------------------------------------------------ predictions
I_LEG = 0.9e-6  # A per leg at 27 C: slope excess 1.5 % (knee and reverse Early against beta), see above


def length_for_current(tech: Tech, s: Sizes, i_target: float = I_LEG) -> float:
    """R1's length for the target leg current at 27 C, scaling the calibrated one (I ~ 1/R at the same
    V_R; the head resistance, 0.72 kohm, is a few per cent of R1 and is neglected), to 5 um."""
    i_now = tech.i_bias[27.0]
    return 5.0 * round(s.l_r1 * i_now / i_target / 5.0)


def slope_excess(tech: Tech, which: str = "block") -> float:
    """Delta V_BE's slope over -40..125 C relative to (k/q) ln 8, minus 1."""
    d = tech.dvbe_block if which == "block" else {t: tech.dvbe[(8, t)] for t in TEMPS}
    return (d[125.0] - d[-40.0]) / (165.0 * K_OVER_Q * math.log(P)) - 1


def predict(tech: Tech, s: Sizes | None = None) -> dict:
    s = s or Sizes()
    out = {}
    m = bias_exponent(tech.i_bias) if tech.i_bias else 1.0
    out["bias_exponent_m"] = m
    out["n_fit"] = tech.n_fit
    out["slope_excess_pct"] = 100 * slope_excess(tech) if tech.dvbe_block else float("nan")
    sig = mirror_sigma(tech, s) if np.isfinite(tech.gm_id) else float("nan")
    out["sigma_eps_pct"] = 100 * sig
    out["slope_excess_3sigma_pct"] = out["slope_excess_pct"] + 100 * 3 * sig / math.log(P)
    if tech.vbe_block:
        alpha, a, b = conversion(tech.vbe_block, tech.dvbe_block)
        out["alpha"], out["A"], out["B"] = alpha, a, b
        t = np.array(TEMPS)
        est = temperature([tech.vbe_block[k] for k in t], [tech.dvbe_block[k] for k in t], alpha, a, b)
        out["systematic_error_C"] = float(np.abs(est - t).max())
        # untrimmed: mismatch of the legs (150 K x eps at the middle of the range: T (1 - mu) eps)
        mu27 = float(mu_of(tech.vbe_block[27.0], tech.dvbe_block[27.0], alpha))
        out["untrimmed_3sigma_C"] = out["systematic_error_C"] + 3 * sig * (125 + 273.15) * (1 - mu27)
        res = trim_residuals(tech.vbe_block, tech.dvbe_block, alpha, a, b, 1e-3, 3 * sig)
        out["trim_residual_alpha_C"] = max(res["V_BE shift"]["alpha"], res["leg mismatch"]["alpha"])
        out["trim_residual_vbe_C"] = max(res["V_BE shift"]["V_BE"], res["leg mismatch"]["V_BE"])
        out["trim_residual_tgain_C"] = max(res["V_BE shift"]["T gain"], res["leg mismatch"]["T gain"])
        out["xti_sigma_C"] = xti_sigma(tech, alpha, a, b)
        out["trimmed_3sigma_C"] = out["systematic_error_C"] + math.hypot(out["trim_residual_alpha_C"], 3 * out["xti_sigma_C"])
        # supply current: the core (2 I_R), the diode leg (k_bias I), the legs (2 I), the start-up (RSU)
        i = tech.i_bias[27.0]
        out["supply_current_uA"] = 1e6 * (i * (2 + s.k_bias + 2) * 1.05 + (VDD_MAX - 0.0) / (s.l_rsu / 0.35 * 2000))
        # settling: the mirror's gates (Cox 8.4 fF/um2 over every leg's and the diode's area) slewed by
        # the diode leg's k_bias I through 0.8 V, then 4.2 time constants C/g_m (1.5 % of I: 0.1 C)
        c_g = 8.4e-15 * (4 * s.w_out * s.l_out + s.k_bias * s.w_d * s.l_out + 3 * s.w_oc * s.l_oc)
        gm = tech.gm_id * s.k_bias * i
        out["settle_bound_us"] = 1e6 * (c_g * 0.8 / (s.k_bias * i) + 4.2 * c_g / gm)  # an upper bound: the
        # gates start within a few hundred mV of their final value, not 0.8 V away
    out["area_mm2_devices"] = device_area_um2(s) * 1e-6
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Calibrate the pnp and the mirror, size the temperature monitor, predict its rows")
    ap.add_argument("--spice", type=Path, default=None, help="also write the sized circuit as SPICE here")
    args = ap.parse_args(argv)
    s = Sizes()
    build = BUILD / "tempmon_design"
    build.mkdir(parents=True, exist_ok=True)
    net = build / "tempmon.spice"
    net.write_text(spice(s))
    tech = calibrate(build, net)
    print("technology:")
    for k, v in asdict(tech).items():
        print(f"  {k}: {v}")
    print("sizes:", asdict(s))
    print(f"R1 length for {I_LEG * 1e6:g} uA per leg at 27 C: {length_for_current(tech, s):g} um (drawn {s.l_r1:g})")
    for k, v in predict(tech, s).items():
        print(f"  {k:28s} {v:.6g}")
    if args.spice:
        args.spice.write_text(spice(s))
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ------------------------------------------------------------------ the ratio error against mismatch
def mismatch_samples(netlist: Path, build: Path, samples: int = 60, seed: int = 20261216) -> np.ndarray:
    """Per Monte Carlo sample at tt_mm, 27 C, 1.8 V: Delta V_BE, I1, I8, I_S(Q1), I_S(Q8 per unit),
    the collector fractions of Q1 and Q8 (hand_mc.spice.j2)."""
    run = run_decks([Deck("hand_mc", "hand_mc.spice.j2", "tt_mm", dict(netlist=str(netlist), vdd=VDD_NOM, samples=samples,
                                                                       seed=seed), folder=HERE / "benches")], Path(build))["hand_mc"]
    rows = [[float(x) for x in line.split()[2:]] for line in run.log_path.read_text().splitlines() if line.startswith("HMC ")]
    if len(rows) != samples:
        raise ValueError(f"hand_mc wrote {len(rows)} of {samples} samples ({run.log_path})")
    return np.array(rows)


def is_mismatch(p: int = P) -> tuple[float, float]:
    """sigma of I_S of Q1 (one unit) and of Q8 (p units): the card's 0.13 sw_mm_..._is / sqrt(mult)."""
    from bencheye.pdk import pdk_root

    text = (pdk_root() / MODELS / "models_global.spice").read_text()
    sw = float(re.search(r"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\s*=\s*([-+0-9.eE]+)", text).group(1))
    card = model_card()
    k = float(re.search(r"mm_is\s*=\s*\{([0-9.]+)\*", card).group(1))
    return k * sw, k * sw / math.sqrt(p)


def dvbe_sigma_hand(tech: Tech, sigma_eps: float | None = None, p: int = P) -> float:
    """sigma of Delta V_BE at 27 C over parts: n U_T sqrt(sigma(eps)^2 + sigma(I_S1)^2 + sigma(I_S8)^2),
    the legs' ratio error and the two devices' saturation currents (ln(1 + x) ~ x)."""
    s_eps = mirror_sigma(tech) if sigma_eps is None else sigma_eps
    s1, s8 = is_mismatch(p)
    return tech.n_fit * ut(27.0) * math.sqrt(s_eps ** 2 + s1 ** 2 + s8 ** 2)
