"""The CTLE and its bias sized from hand analysis.

calibrate() measures the technology numbers the hand analysis needs on the shipped devices (one
ngspice process per deck, in parallel): n, U_T and I_spec per square of the pair's nfet at three
temperatures, A_VT at the pair's channel length (fixed-seed Monte Carlo), res_high_po head and sheet
resistance, cap_mim_m3_1 area and perimeter capacitance, the tail's output conductance.
size() turns the design choices below into device sizes with the lecture relations, and predict()
states what the hand analysis expects of those sizes. tests/test_design.py (in this folder) holds the
schematic to size(). `make design` runs main().
"""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bencheye import BUILD, DESIGNS, ekv
from bencheye.extract import ekv_from_sweeps, ut_from_gummel
from bencheye.netlist import device
from bencheye.ngspice import Deck, run_decks
from bencheye.xschem import netlist

K_BOLTZMANN = 1.380649e-23
TEMPS = (-40, 27, 125)

# ------------------------------------------------------------------ design choices (and why)
# the bench conditions the hand analysis shares with the benches: block.toml [params]
_BENCH = tomllib.loads(Path(__file__).with_name("block.toml").read_text())["params"]
VICM = _BENCH["vicm"]  # input common mode the benches drive (V)
CLOAD = _BENCH["cload"]  # next stage's input on each output (F)
F_NYQ = _BENCH["f_nyq"]  # 1 Gb/s NRZ
NOISE_BAND = (_BENCH["f_noise_lo"], _BENCH["f_noise_hi"])  # integration band of the input-referred noise (Hz)
K_VITTOZ = 8  # M3:M1 of the reference (ln 8 = 2.08)
R_VITTOZ = (0.35, 22.0)  # W, L of the reference resistor (um): about 23 kohm, I_ref ~ 2.4 uA
MIRROR_OUT = 8  # M5:M4, the reference's output into the tail mirror
TAIL_UNIT = (8.0, 2.0)  # W, L of MB and of each tail finger (um): long L for matching and Y_0
I_TAIL_TARGET = 0.5e-3  # per side: a third of the 3 mA cap for both sides, margin for corners
L_PAIR = 0.2  # short for a small C_gs; offset sets the area
M_PAIR = 8  # fingers per side (common-centroid ABBA rows)
SIGMA_PAIR = 3.2e-3  # offset budget of the pair: 5 mV limit, loads and tails take the rest
P_TARGET = 4.15  # high-frequency over DC gain, 1 + gms Rs/2 (12.4 dB): 500 MHz sits >= 6 dB up at the slow,
# low-resistance, low-capacitance corner (ss/Rlo/Clo 125 C) and the 14 dB channel's eye opens to >= 70 mV
# (over the crossed corners; 3.5 left 5.7 dB there)
A0_TARGET_DB = -2.0  # inside the -3..0 dB window, centred low: the corners raise gm at ff/cold
FZ_TARGET = 90e6  # zero a fifth of Nyquist: most of the boost is in place by 500 MHz even when Rs and Cs
# sit 12 % and 9 % low together (Rlo/Clo); the vertical eye through the skin-effect channel wants it low
W_RD, M_RD = 1.41, 8  # load: 8 parallel strips (matching: head and body mismatch / sqrt(m))
W_RS = 2.85  # each degeneration half
GAMMA = 1.0  # channel thermal-noise factor for a short-channel device in moderate inversion
GRID = 0.1  # um, the rounding of drawn lengths and widths


@dataclass(frozen=True)
class Tech:
    """Technology numbers measured by calibrate(), each per temperature where it matters."""

    ut: dict  # temp -> U_T (V)
    n: dict  # temp -> n of the pair's nfet at its source voltage
    gms_over_gm: dict  # temp -> source over gate transconductance of the pair's nfet at I_TAIL_TARGET
    ispec_sq: dict  # temp -> I_spec per square (A)
    a_vt: float  # V um, pair nfet at L_PAIR
    r_vittoz: dict  # temp -> R of the reference resistor (ohm)
    slope_vittoz: dict  # temp -> V_R/(U_T ln K) of a 1:K pair of the reference's own M1/M3 at equal currents
    res: dict  # width -> (ohm of the heads, ohm per um of length) at 27 C
    c_area: float  # F/um^2
    c_perim: float  # F/um
    y0_tail: float  # S, one tail at I_TAIL_TARGET
    samples: int


def res_model(width: float) -> str:
    """The kit's fixed-width res_high_po device (the one Magic draws and extracts) for a width."""
    return f"sky130_fd_pr__res_high_po_{width:.2f}".replace(".", "p")


@dataclass(frozen=True)
class Sizes:
    m_tail: int
    w_pair: float
    l_rs: float
    l_rd: float
    cs_side: float

    def schematic(self) -> dict:
        """(instance, parameter) -> value as xschem must netlist it. The loads are M_RD single strips
        (an instance array), as drawn."""
        wt, lt = TAIL_UNIT
        return {
            ("XM1", "W"): self.w_pair, ("XM1", "L"): L_PAIR, ("XM1", "m"): M_PAIR,
            ("XM2", "W"): self.w_pair, ("XM2", "L"): L_PAIR, ("XM2", "m"): M_PAIR,
            ("XMT1", "W"): wt, ("XMT1", "L"): lt, ("XMT1", "m"): self.m_tail,
            ("XMT2", "W"): wt, ("XMT2", "L"): lt, ("XMT2", "m"): self.m_tail,
            ("XMB", "W"): wt, ("XMB", "L"): lt, ("XMB", "m"): 1,
            ("XRS1", "model"): res_model(W_RS), ("XRS1", "L"): self.l_rs,
            ("XRS2", "model"): res_model(W_RS), ("XRS2", "L"): self.l_rs,
            **{(f"XRD{side}[{k}]", key): value for side in (1, 2) for k in range(M_RD)
               for key, value in (("model", res_model(W_RD)), ("L", self.l_rd), ("m", 1))},
            ("XCS", "W"): self.cs_side, ("XCS", "L"): self.cs_side,
        }


def _round(x: float, step: float = GRID) -> float:
    return round(round(x / step) * step, 6)


# ------------------------------------------------------------------ calibration
RES_LENGTHS = (2.0, 20.0)
CAP_SIDES = (10.0, 30.0)
VS_PAIR = 0.33  # source voltage of the pair at V_IC = 1.2 V (one V_GS below)
W_PAIR_CAL = 3.5  # the pair width of the previous sizing pass: sets the calibration's current density
MC_WIDTHS = (1.0, 4.0, 16.0)


def calibrate(build: Path = BUILD / "design", samples: int = 200, seed: int = 7) -> Tech:
    vittoz_net = netlist(DESIGNS / "vittoz/vittoz.sch", build / "netlists")
    m1, m3 = device(vittoz_net, "XM1"), device(vittoz_net, "XM3")
    widths = sorted({W_RD, W_RS, R_VITTOZ[0]})
    resistors = [dict(w=w, l=l) for w in widths for l in RES_LENGTHS] + [dict(w=R_VITTOZ[0], l=R_VITTOZ[1])]
    caps = [dict(w=s, l=s) for s in CAP_SIDES]
    w_cal = 10.0
    first = run_decks([
        Deck("extract_pair", "extract.spice.j2", "tt", dict(
            temps=list(TEMPS), w=w_cal, l=L_PAIR, vs=VS_PAIR, vds=1.1, vg_source=VICM)),
        Deck("passives", "passives.spice.j2", "tt", dict(
            temps=list(TEMPS), resistors=resistors, caps=caps, v_res=0.1, f_cap=1e6,
            tail=dict(w=TAIL_UNIT[0], l=TAIL_UNIT[1], m=round(I_TAIL_TARGET / 20e-6), i_unit=20e-6, vds=0.35))),
        Deck("vittoz", "vittoz.spice.j2", "tt", dict(
            netlist=vittoz_net, vout=0.5, vr_bias=0.06, r_w=R_VITTOZ[0], r_l=R_VITTOZ[1], m1=m1, m3=m3,
            vdd_nominal=1.8, temps=list(TEMPS), vdds=[1.8])),
    ], build)
    ext, pas = first["extract_pair"], first["passives"]
    ut, n, isq, ratio = {}, {}, {}, {}
    for j, t in enumerate(TEMPS):
        g = ext.table(f"gummel_{j}")
        ut[t] = ut_from_gummel(g["v(e)"], g["ic"])
        d = ext.table(f"gate_{j}")
        p = ekv_from_sweeps(d["v(g)"] - VS_PAIR, d["id"], ut[t], w_cal, L_PAIR)
        n[t], isq[t] = p.n, p.ispec_square
        # gms/gm where the calibration device carries the tail's current density
        i_cal = I_TAIL_TARGET * (w_cal / L_PAIR) / (M_PAIR * W_PAIR_CAL / L_PAIR)
        src = ext.table(f"source_{j}")
        gms = -np.gradient(src["id"], src["v(s)"])
        gm = np.gradient(d["id"], d["v(g)"])
        ratio[t] = float(np.interp(i_cal, src["id"][::-1], gms[::-1]) / np.interp(i_cal, d["id"], gm))
    j27 = TEMPS.index(27)
    res = {}
    for w in widths:
        r_short, r_long = (pas.scalar(f"r{resistors.index(dict(w=w, l=l))}_{j27}") for l in RES_LENGTHS)
        per_um = (r_long - r_short) / (RES_LENGTHS[1] - RES_LENGTHS[0])
        res[w] = (r_short - per_um * RES_LENGTHS[0], per_um)
    c_small, c_big = (pas.scalar(f"c{k}_{j27}") for k in range(2))
    # C = c_area s^2 + 4 c_perim s for the two squares
    a = np.array([[s**2, 4 * s] for s in CAP_SIDES])
    c_area, c_perim = np.linalg.solve(a, [c_small, c_big])
    r_vit = {t: pas.scalar(f"r{len(resistors) - 1}_{j}") for j, t in enumerate(TEMPS)}
    slope = {t: first["vittoz"].scalar(f"vr_equal_{j}") / (ut[t] * math.log(K_VITTOZ)) for j, t in enumerate(TEMPS)}

    # A_VT at the pair's length: pairs at the design's current density, tt_mm, fixed seed
    density = I_TAIL_TARGET / (M_PAIR * W_PAIR_CAL / L_PAIR)  # A per square, close to the pair's own
    pairs = [dict(w=w, l=L_PAIR, ib=density * w / L_PAIR) for w in MC_WIDTHS]
    mc = run_decks([Deck("mc_pair", "offset_mc.spice.j2", "tt_mm", dict(
        temp=27, vdd=1.8, vcm=VICM, pairs=pairs, servo_gain=1e3, seed=seed, samples=samples))], build)["mc_pair"]
    sig = mc.samples("offsets", [f"p{k}" for k in range(len(pairs))]).drop(columns="sample").std(ddof=1)
    a_vt = float(np.sqrt(np.mean([(s * math.sqrt(p["w"] * p["l"])) ** 2 for s, p in zip(sig, pairs)])))
    return Tech(ut=ut, n=n, gms_over_gm=ratio, ispec_sq=isq, a_vt=a_vt, r_vittoz=r_vit, slope_vittoz=slope, res=res, c_area=float(c_area),
                c_perim=float(c_perim), y0_tail=pas.scalar(f"y0_{j27}"), samples=samples)


# ------------------------------------------------------------------ hand design
def i_ref(tech: Tech, temp: float = 27) -> float:
    """Reference output current: MIRROR_OUT x m_s U_T ln K / R, the lecture's relation with the
    source-slope factor m_s measured on the reference's own devices, as `make hand`'s Vittoz check measures
    it (1 in pure EKV)."""
    return MIRROR_OUT * tech.slope_vittoz[temp] * ekv.vittoz_current(tech.ut[temp], K_VITTOZ, tech.r_vittoz[temp])


def resistance(tech: Tech, w: float, l: float) -> float:
    head, per_um = tech.res[w]
    return head + per_um * l


def length_for(tech: Tech, w: float, r: float) -> float:
    head, per_um = tech.res[w]
    return (r - head) / per_um


def pair_gm(tech: Tech, i_tail: float, w_pair: float, temp: float = 27) -> tuple[float, float]:
    ic = i_tail / (tech.ispec_sq[temp] * w_pair * M_PAIR / L_PAIR)
    return ekv.gm_one_device(i_tail, tech.n[temp], tech.ut[temp], ic), ic


def size(tech: Tech) -> Sizes:
    unit = i_ref(tech)  # MB takes the reference's output; each tail finger copies it
    m_tail = round(I_TAIL_TARGET / unit)
    i_tail = m_tail * unit
    w_pair = _round((tech.a_vt / SIGMA_PAIR) ** 2 / (L_PAIR * M_PAIR))
    gm, _ = pair_gm(tech, i_tail, w_pair)
    gms = tech.gms_over_gm[27] * gm  # the source sees the source transconductance (n gm in EKV), not gm
    rs = 2 * (P_TARGET - 1) / gms
    l_rs = _round(length_for(tech, W_RS, rs / 2))
    a0 = 10 ** (A0_TARGET_DB / 20)
    rd = a0 * P_TARGET / gm
    l_rd = _round(length_for(tech, W_RD, rd * M_RD))
    cs = 1 / (2 * math.pi * FZ_TARGET * rs)
    side = (-4 * tech.c_perim + math.sqrt(16 * tech.c_perim**2 + 4 * tech.c_area * cs)) / (2 * tech.c_area)
    return Sizes(m_tail=m_tail, w_pair=w_pair, l_rs=l_rs, l_rd=l_rd, cs_side=float(round(side)))


def transfer(tech: Tech, s: Sizes, f, temp: float = 27, i_scale: float = 1.0):
    """H(f) of the hand model: gm RD / (1 + gms Zs/2) with Zs = Rs || 1/(j w Cs), and the output pole.
    The degeneration is seen through the source transconductance gms (n gm in EKV, the body effect),
    so the peaking is 1 + gms Rs/2 rather than the textbook 1 + gm Rs/2; gms/gm is measured."""
    i_tail = s.m_tail * i_ref(tech, temp) * i_scale
    gm, _ = pair_gm(tech, i_tail, s.w_pair, temp)
    rs = 2 * resistance(tech, W_RS, s.l_rs)
    rd = resistance(tech, W_RD, s.l_rd) / M_RD
    cs = tech.c_area * s.cs_side**2 + 4 * tech.c_perim * s.cs_side
    jw = 2j * math.pi * np.asarray(f, float)
    zs = rs / (1 + jw * rs * cs)
    return gm * rd / (1 + tech.gms_over_gm[temp] * gm * zs / 2) / (1 + jw * rd * CLOAD)


def predict(tech: Tech, s: Sizes) -> dict:
    """What the hand analysis expects of the sized circuit, at tt, 1.8 V, 27 C unless said."""
    i_tail = s.m_tail * i_ref(tech)
    gm, ic = pair_gm(tech, i_tail, s.w_pair)
    rs = 2 * resistance(tech, W_RS, s.l_rs)
    rd = resistance(tech, W_RD, s.l_rd) / M_RD
    cs = tech.c_area * s.cs_side**2 + 4 * tech.c_perim * s.cs_side
    h0, hn = (abs(transfer(tech, s, f)) for f in (1e3, F_NYQ))
    # input-referred noise: pair (2 x 4kT gamma/gm), degeneration Rs filtered by Cs, loads over |Gm_eff|^2
    f = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 400)
    four_kt = 4 * K_BOLTZMANN * 300.15
    jw = 2j * np.pi * f
    n = tech.gms_over_gm[27]
    gm_eff = gm / (1 + n * gm * (rs / (1 + jw * rs * cs)) / 2)
    psd = four_kt * (2 * GAMMA / gm + rs / np.abs(1 + jw * rs * cs) ** 2 + 2 / (np.abs(gm_eff) ** 2 * rd))
    noise = math.sqrt(np.trapezoid(psd, f))
    # offset: pair V_T, load mismatch (head and body) times I/Gm_eff, tail V_T mismatch times gm_t/I x I/Gm_eff
    head, per_um = tech.res[W_RD]
    unit_r = head + per_um * s.l_rd
    sig_r = math.hypot(0.063 * head / math.sqrt(W_RD * M_RD), 0.0206 * per_um * s.l_rd / math.sqrt(W_RD * s.l_rd * M_RD)) / unit_r
    gm_eff0 = gm / (1 + n * gm * rs / 2)
    wt, lt = TAIL_UNIT
    tail_vt = tech.a_vt / math.sqrt(wt * lt * s.m_tail)  # per device, A_VT at L_PAIR: an upper bound at L=2
    gm_t_over_i = 1 / (tech.n[27] * tech.ut[27] * (1 + math.sqrt(1 + 4 * i_tail / (tech.ispec_sq[27] * wt * s.m_tail / lt))) / 2)
    offset = math.sqrt((tech.a_vt / math.sqrt(s.w_pair * L_PAIR * M_PAIR)) ** 2
                       + (math.sqrt(2) * sig_r * i_tail / gm_eff0) ** 2
                       + (tail_vt * gm_t_over_i * i_tail / gm_eff0 / 2) ** 2)
    # CMRR (Enz): 2 n Gm / (Y0 eps_gm), eps_gm at 3 sigma of the pair's G_m mismatch (offset x gm/I)
    eps_gm = 3 * offset * gm / i_tail
    cmrr = 2 * tech.n[27] * gm / (tech.y0_tail * eps_gm)
    gms = [pair_gm(tech, s.m_tail * i_ref(tech, t), s.w_pair, t)[0] for t in TEMPS]
    spread = (max(gms) - min(gms)) / (max(gms) + min(gms))
    area = (2 * s.w_pair * L_PAIR * M_PAIR + (2 * s.m_tail + 1) * wt * lt
            + 2 * W_RD * s.l_rd * M_RD + 2 * W_RS * s.l_rs + s.cs_side**2)
    return dict(i_tail=i_tail, ic_pair=ic, gm=gm, rs=rs, rd=rd, cs=cs,
                fz=1 / (2 * math.pi * rs * cs), fp1=(1 + n * gm * rs / 2) / (2 * math.pi * rs * cs),
                fp2=1 / (2 * math.pi * rd * CLOAD),
                dc_gain_db=20 * math.log10(h0), peaking_db=20 * math.log10(hn / h0),
                noise_vrms=noise, offset_sigma=offset, cmrr_db=20 * math.log10(cmrr), gm_spread=spread,
                core_area_um2=area, current_floor=current_floor(tech, s))


def current_floor(tech: Tech, s: Sizes) -> float:
    """Least core current (both tails) that still gives DC gain >= -3 dB: below it the bias is broken."""
    lo, hi = 0.05, 2.0
    for _ in range(60):
        mid = (lo + hi) / 2
        if 20 * math.log10(abs(transfer(tech, s, 1e3, i_scale=mid))) < -3:
            lo = mid
        else:
            hi = mid
    return 2 * s.m_tail * i_ref(tech) * hi


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Size the CTLE from hand analysis and state its predictions")
    parser.add_argument("--samples", type=int, default=200)
    args = parser.parse_args(argv)
    tech = calibrate(samples=args.samples)
    sizes = size(tech)
    print("technology:", {k: v for k, v in asdict(tech).items()})
    print("sizes:", asdict(sizes))
    for key, value in predict(tech, sizes).items():
        print(f"  {key:16s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
