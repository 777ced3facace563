"""The CML output driver sized from hand analysis.

The circuit (cml_driver.sch): a CML output pair M1/M2 whose loads are the on-die 50 ohm
back-terminations RT0 (res_high_po) with a 3-bit trim (legs RT1..RT3, each switched onto the
output by a pfet ST1..ST3 whose gate is a TRIMk_N pin, low = on); a tail MT; a CML predriver P1/P2
with res_high_po loads RP and bleed sinks MB1/MB2; all tails on one gate line vg, set by a replica
loop: an OTA (O1..O4) holds the replica node x, under a replica of one termination (N times its
resistances, the switches N times narrower, the same trim code) carrying MR = MT/N, at a divider of
VDD, so that I_T R_T = alpha VDD. The swing (I_T (2 R_T || R_far)) and the common mode (VDD - I_T
R_T/2) then track the supply and not the resistor corner. The OTA's tail comes from a resistor into
an nfet diode (no zero-current state, so no start-up circuit).

calibrate() measures on the shipped devices what the sizing needs; size() turns the choices below
into sizes; predict() states what hand analysis expects of them; spice() writes the circuit as a
SPICE subcircuit (the schematic holds the same sizes: tests/test_design.py).
"""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bencheye import BUILD, ekv, em
from bencheye.errors import BenchError
from bencheye.extract import ekv_from_sweeps
from bencheye.ngspice import Deck, run_decks

HERE = Path(__file__).resolve().parent
_BENCH = tomllib.loads((HERE / "block.toml").read_text())["params"]

# ------------------------------------------------------------------ design choices (and why)
VDD_MIN, VDD_NOM, VDD_MAX = 1.62, 1.8, 1.98
R_T = 50.0  # ohm, the termination per leg (the specification)
R_FAR = _BENCH["r_far"]  # ohm, the far-end differential load (the specification: 100 ohm)
SWING_MIN = 0.40  # V peak-to-peak differential at the far end (the specification)
RT_ERROR = 0.075  # the trimmed termination's error the design allows for: a half trim step, the
# resistor's drift from 27 C to -40 or 125 C, mismatch (the row's limit is 10 %)
SWING_MARGIN = 1.08  # on the minimum swing: mismatch moves it by 1.2 to 1.5 % (sigma, measured), so
# 4.5 % for 3 sigma, and the termination's trim step and drift another 3 %
N_REPLICA = 16  # replica leg = 1/16 of a termination's current at 16 times its resistance
TRIM_BITS = 3
RON_FRACTION = 0.25  # of each trim leg's resistance in its switch: the test floor's trim takes out
# the switch's process spread with the resistor's; what is left is its drift over temperature (about
# +-10 % from 27 C), a quarter of which is a few tenths of a percent of the termination
RANGE_MARGIN = 1.04  # all legs on reach R_T with the resistors this far above their high corner
L_PAIR, L_TAIL = 0.15, 1.0  # um
SWITCH, L_SW = "pfet_g5v0d10v5", 0.5  # the trim switches: thick-oxide pfets between VDD and their leg
# resistor, gate on the TRIMk_N pin. There their |V_GS| is the whole supply, which the 1.8 V devices
# may not see above 1.95 V; and there their on-resistance does not follow the output level and their
# channel's capacitance sits behind the leg resistor, not on the pad. Measured on the alternatives:
# a 1.8 V pfet at the output side had five times the on-resistance on the side whose output device
# conducts (threshold 1.09 V at -40 C, sf), the legs of one part 8 ohm apart; a low-threshold one
# there put its 1.2 pF of channel on the pad when on (return loss 13 dB).
TAIL_FINGERS = 32  # the tail MT; the replica MR is two of its fingers (N_REPLICA = 16)
SW_FINGERS = (4, 8, 16)  # fingers of the trim switches ST1..ST3 (one finger width); SR1..SR3: 1, 2, 4
PAIR_FINGER = 25.0  # um, one finger of the output pair; MD: a dummy finger at each end of its row
J_TAIL = 15e-6  # A per um of tail width: V_GS a quarter volt above threshold, L = 1 for matching
STEER = 0.95  # the output pair steers at least this much of the tail at the predriver's swing
PAIR_VIAS_PER_UM = 32 / 25.0  # via1 cuts per um of a drain stripe of the pair (Magic's nfet generator:
# one column, 32 along a 25 um finger); a device of width W has W / 2 of drain stripe
EM_TEMP = 125.0  # C, where the contacts are held to the PDK's current limits (derated: bencheye.em)
PRE_SWING = 0.5  # V per side of the predriver (1 V peak-to-peak differential at the pair's gates)
L_RES_MIN = 1.0  # um: the predriver load's least length (the narrowest res_high_po that reaches it)
PRE_RISE = 130e-12  # s, 20-80 % of the predriver at the pair's gates: with the output pole's (about
# 20 ps) the pad's edge is their root sum of squares, 131 ps, inside the 150 ps row. A faster
# predriver costs current in proportion (its loads are smaller), and the power row is the tight one.
BLEED_DROP = 0.12  # V: the predriver's high level this far under VDD, so that its off input device
# (gate at 0 V, the data being rail to rail) sees no more than VDD - 0.12 across its oxide
C_PAD, C_ESD = _BENCH["c_pad"], _BENCH["c_esd"]  # F per leg, the bench's pad and ESD capacitance
I_OTA = 20e-6  # A, the OTA's tail
W_OTA, L_OTA, NF_OTA = 16.0, 1.0, 4  # the OTA's input pair: its offset (about 1.3 mV sigma) is under
# 0.5 % of the alpha VDD it holds
W_MIRROR, L_MIRROR = 16.0, 2.0  # the OTA's pfet mirror
REPLICA_WIDTH = 2.85  # um, the replica's fixed resistor (res_high_po): 20 um2, so that its mismatch
# to the termination is a few tenths of a percent of the swing
OTA_LOAD = "pfet_01v8_lvt"  # the OTA's mirror: low-threshold pfets. Its input common mode is the
# divider, 0.73 VDD; the input device stays saturated only if the mirror's diode sits below
# VDD - (0.73 VDD - V_th,n), 1.17 V at 1.62 V. The 1.8 V pfet W=8 L=1 needs |V_GS| = 1.27 V (tt) and
# 1.31 V (ss) for 10 uA at -40 C: the loop then holds a false state with the input pair in triode
# (measured, tt/Clo 1.62 V -40 C). The lvt device needs 0.76 V (tt) and 0.85 V (ss).
DIVIDER_R = 40e3  # ohm, the VDD divider's total
RT0_UNITS = 3  # the fixed part of a termination: three res_high_po_5p73 strips in parallel
LEG_WIDTHS = (1.41, 2.85, 5.73)  # res_high_po width of the trim legs, LSB first
W_SW_UNIT = 0.42  # um, the narrowest replica switch
GRID = 0.01  # um


@dataclass(frozen=True)
class Tech:
    n: float
    ut: float
    ispec_sq: float  # A, pair nfet (L_PAIR) at its source voltage
    vgs_tail: float  # V at J_TAIL, L_TAIL
    ron_um: float  # ohm um of the switch pfet, source at VDD (nominal), gate at 0 V
    cdn_um: float  # F/um drain capacitance of the pair's nfet
    res: dict  # width -> (head ohm, ohm per um), tt 27 C
    res_corner: dict  # "lo"/"hi" -> resistance scale of the termination's strips at that corner, 27 C
    res_temp: dict  # -40/125 -> resistance scale from 27 C


def _round(x: float, step: float = GRID) -> float:
    return round(round(x / step) * step, 6)


def res_model(width: float, kind: str = "high") -> str:
    return f"sky130_fd_pr__res_{kind}_po_{width:.2f}".replace(".", "p")


def calibrate(build: Path = BUILD / "cml_design") -> Tech:
    widths = sorted({0.35, 0.69, 1.41, 2.85, 5.73})
    points = [("tt", 27), ("tt/Rlo", 27), ("tt/Rhi", 27), ("tt", -40), ("tt", 125)]
    decks = [Deck("cal", "calibrate.spice.j2", "tt", dict(
        vdd=VDD_NOM, temp=27, vs_pair=0.7, l_pair=L_PAIR, l_tail=L_TAIL, l_sw=L_SW, switch=SWITCH,
        densities=[(0, J_TAIL)]), folder=HERE / "benches")]
    decks += [Deck(f"res_{k}", "resistors.spice.j2", c, dict(temp=t, widths=widths, lengths=[1.0, 10.0]),
                   folder=HERE / "benches") for k, (c, t) in enumerate(points)]
    runs = run_decks(decks, Path(build))
    cal = runs["cal"]
    g = cal.table("gate")
    p = ekv_from_sweeps(g["v(g)"] - 0.7, g["id"], 0.02585, 10.0, L_PAIR)
    res = {}
    for w in widths:
        a, b = (runs["res_0"].scalar(f"r_{w:g}_{length:g}".replace(".", "p")) for length in (1.0, 10.0))
        per = (b - a) / 9.0
        res[w] = (a - per, per)
    strip = lambda run: run.scalar("r_5p73_1")  # noqa: E731 - a termination strip, L = 1 um
    base = strip(runs["res_0"])
    return Tech(n=p.n, ut=p.ut, ispec_sq=p.ispec_square, vgs_tail=cal.scalar("vgs_tail_0"),
                ron_um=cal.scalar("ron10") * 10.0, cdn_um=cal.scalar("cdn10") / 10.0,
                res=res, res_corner={"lo": strip(runs["res_1"]) / base, "hi": strip(runs["res_2"]) / base},
                res_temp={-40: strip(runs["res_3"]) / base, 125: strip(runs["res_4"]) / base})


def resistance(tech: Tech, w: float, l: float) -> float:
    head, per = tech.res[w]
    return head + per * l


def length_for(tech: Tech, w: float, r: float) -> float:
    head, per = tech.res[w]
    return (r - head) / per


@dataclass(frozen=True)
class Sizes:
    alpha: float
    l_rt0: float  # um, each of RT0_UNITS res_high_po_5p73 strips
    l_legs: tuple  # um, trim leg resistors (LEG_WIDTHS), LSB first
    w_sw: tuple  # um, trim switches, LSB first
    l_legs_rep: tuple  # um, replica leg resistors (res_high_po_0p35)
    l_rt0_rep: float  # um, the replica's fixed part (res_high_po, REPLICA_WIDTH)
    w_sw_rep: tuple  # um
    w_pair: float  # um, each of M1, M2
    w_tail: float  # um, MT
    w_rep: float  # um, MR
    w_pre_tail: float  # um, MP
    w_bleed: float  # um, MB1, MB2
    l_rp: float  # um, RP (res_high_po of width w_rp)
    l_ra: float  # um, divider top (res_high_po_0p35)
    l_rb: float  # um, divider bottom (res_high_po_0p35)
    l_rbias: float  # um, the OTA's bias resistor (res_xhigh_po_0p35)
    w_rp: float = 1.41  # um, RP's res_high_po width
    pre_swing: float = PRE_SWING  # V per side of the predriver
    w_pre: float = 8.0  # um, P1, P2 (the data is rail to rail: they steer fully at any size)


def alpha_needed(steer: float = STEER) -> float:
    """I_T R_T = alpha VDD: the least alpha that gives SWING_MIN at VDD_MIN with R_T at +RT_ERROR and
    the pair steering `steer` of the tail (at first the least the pair is sized for, STEER)."""
    r_hi = R_T * (1 + RT_ERROR)
    return SWING_MARGIN * SWING_MIN / (VDD_MIN * steer * 2 * R_FAR / (2 * r_hi + R_FAR))


def i_tail(alpha: float, vdd: float, r_t: float = R_T) -> float:
    return alpha * vdd / r_t


def pair_steering(tech: Tech, w_pair: float, i_t: float, v_id: float) -> float:
    """The fraction of the tail the pair steers at a differential input v_id (the EKV differential-pair relation `make hand` checks against ngspice)."""
    ic = (i_t / 2) / (tech.ispec_sq * w_pair / L_PAIR)
    return float(ekv.iod_from_vid(v_id, tech.n, tech.ut, ic)[0])


def size(tech: Tech) -> Sizes:
    """The sizes; alpha from the steering the sized pair has (the pair sized on the tail alpha sets,
    until the two agree to 0.1 %)."""
    s = _size(tech, STEER)
    for _ in range(10):
        steer = pair_steering(tech, s.w_pair, i_tail(s.alpha, VDD_MAX, R_T * (1 - RT_ERROR)), s.pre_swing)
        again = _size(tech, min(steer, 1.0))
        if abs(again.alpha - s.alpha) < 1e-3 * s.alpha:
            return again
        s = again
    raise BenchError("the pair's steering and alpha do not settle")


def _size(tech: Tech, steer: float) -> Sizes:
    alpha = alpha_needed(steer)
    # trim: the fixed part alone must not fall below R_T at the low resistor corner (code 0 = all legs
    # off); all legs on must reach R_T at the high corner; binary legs
    s_lo, s_hi = tech.res_corner["lo"], tech.res_corner["hi"]
    r0 = R_T / s_lo
    g_unit = (s_hi * RANGE_MARGIN / R_T - 1 / r0) / (2 ** TRIM_BITS - 1)
    l_rt0 = _round(length_for(tech, 5.73, r0 * RT0_UNITS))
    legs, sws, legs_rep, sws_rep = [], [], [], []
    # the switches are one finger width in binary finger counts (SW_FINGERS), sized on the LSB leg
    f_sw = _round(tech.ron_um / (RON_FRACTION / g_unit) / SW_FINGERS[0], 0.01)
    f_rep = max(W_SW_UNIT, _round(f_sw * SW_FINGERS[0] / N_REPLICA, 0.01))
    for k, w in enumerate(LEG_WIDTHS):
        r_leg = 1 / (g_unit * 2 ** k)
        w_sw = round(f_sw * SW_FINGERS[k], 2)
        legs.append(_round(length_for(tech, w, r_leg - tech.ron_um / w_sw)))
        sws.append(w_sw)
        w_rep = round(f_rep * 2 ** k, 2)
        sws_rep.append(w_rep)
        legs_rep.append(_round(length_for(tech, 0.35, N_REPLICA * r_leg - tech.ron_um / w_rep)))
    l_rt0_rep = _round(length_for(tech, REPLICA_WIDTH, N_REPLICA * r0))
    i_max = i_tail(alpha, VDD_MAX, R_T * (1 - RT_ERROR))
    f_tail = _round(i_max / J_TAIL / TAIL_FINGERS, 0.05)
    w_tail = round(f_tail * TAIL_FINGERS, 2)
    w_rep = round(f_tail * TAIL_FINGERS / N_REPLICA, 2)  # two fingers of the tail's
    # the pair: the least width (in pairs of 25 um fingers) that steers STEER of the largest tail at
    # the predriver's swing
    # and the least that carries the largest tail through its drain stripes' via1 cuts (the narrowest
    # step of the output's path) within the PDK's limit at EM_TEMP
    w_em = 2 * i_max * 1e3 / (em.lef_limits(per="mA per via")["via"] * em.derating(EM_TEMP) * PAIR_VIAS_PER_UM)
    w_pair = PAIR_FINGER * 2
    while pair_steering(tech, w_pair, i_max, PRE_SWING) < STEER or w_pair < w_em:
        w_pair += PAIR_FINGER * 2  # an even count of fingers: the common-centroid row is A B B A groups
    pre_swing = PRE_SWING
    c_in = pair_input_cap(w_pair)
    r_p = PRE_RISE / (math.log(4) * c_in)  # 20-80 % of one pole: ln 4 tau
    w_rp = next(w for w in (0.35, 0.69, 1.41, 2.85, 5.73) if length_for(tech, w, r_p) >= L_RES_MIN)
    i_p = pre_swing / r_p  # the tail steers into one load: the swing across it
    i_b = BLEED_DROP / r_p
    i_rep = i_tail(alpha, VDD_NOM) / N_REPLICA
    w_pre_tail = _round(w_rep * i_p / i_rep, 0.5)
    w_bleed = _round(w_rep * i_b / i_rep, 0.5)
    ra = alpha * DIVIDER_R
    return Sizes(alpha=alpha, l_rt0=l_rt0, l_legs=tuple(legs), w_sw=tuple(sws), l_legs_rep=tuple(legs_rep),
                 l_rt0_rep=l_rt0_rep, w_sw_rep=tuple(sws_rep), w_pair=w_pair, w_tail=w_tail, w_rep=w_rep,
                 w_pre_tail=w_pre_tail, w_bleed=w_bleed, l_rp=_round(length_for(tech, w_rp, r_p)), w_rp=w_rp,
                 pre_swing=pre_swing,
                 l_ra=_round(length_for(tech, 0.35, ra)), l_rb=_round(length_for(tech, 0.35, DIVIDER_R - ra)),
                 l_rbias=_round((VDD_NOM - 0.75) / I_OTA / 7380.0 + 0.04))


def nominal_code(tech: Tech, s: Sizes) -> int:
    """The trim code whose termination is nearest R_T with the resistors at their nominal corner (27 C,
    the switches' on-resistance at the nominal supply): the code an untrimmed part would ship with."""
    def r(code):
        g = 1 / resistance(tech, 5.73, s.l_rt0) * RT0_UNITS
        for k, w in enumerate(LEG_WIDTHS):
            if code >> k & 1:
                g += 1 / (resistance(tech, w, s.l_legs[k]) + tech.ron_um / s.w_sw[k])
        return 1 / g
    return min(range(2 ** TRIM_BITS), key=lambda c: abs(r(c) - R_T))


def pair_input_cap(w_pair: float) -> float:
    """Gate capacitance of one output device: two thirds of W L C_ox in saturation plus the overlaps
    (C_ox 8.4 fF/um2 and 0.25 fF/um per side for the 1.8 V nfet)."""
    return w_pair * (2 / 3 * L_PAIR * 8.4e-15 + 2 * 0.25e-15)


def c_out(tech: Tech, s: Sizes) -> float:
    return C_PAD + C_ESD + tech.cdn_um * s.w_pair  # the switches sit behind their leg resistors


def predict(tech: Tech, s: Sizes) -> dict:
    """What the hand analysis expects, nominal trim (R_T = 50 ohm)."""
    out = {}
    for vdd in (VDD_MIN, VDD_NOM, VDD_MAX):
        i_t = i_tail(s.alpha, vdd)
        out[f"swing_{vdd:g}"] = i_t * (2 * R_T * R_FAR / (2 * R_T + R_FAR))
        out[f"cm_drop_{vdd:g}"] = i_t * R_T / 2
    r_p = resistance(tech, s.w_rp, s.l_rp)
    i_max = i_tail(s.alpha, VDD_MAX, R_T * (1 - RT_ERROR))
    i_rep = i_max / N_REPLICA
    i_p = i_rep * s.w_pre_tail / s.w_rep
    i_b = i_rep * s.w_bleed / s.w_rep
    i_div = VDD_MAX / DIVIDER_R
    out["current_max"] = i_max + i_rep + i_p + 2 * i_b + I_OTA * 2 + i_div
    out["power_max"] = VDD_MAX * out["current_max"]
    out["steering"] = pair_steering(tech, s.w_pair, i_max, s.pre_swing)
    tau_pre = r_p * pair_input_cap(s.w_pair)
    c = c_out(tech, s)
    tau_out = (R_T * R_FAR / 2 / (R_T + R_FAR / 2)) * c
    out["rise_20_80"] = math.log(4) * math.hypot(tau_pre, tau_out)
    z = lambda f: 1 / (1 / R_T + 2j * math.pi * f * c)  # noqa: E731
    gamma = lambda f: abs((2 * z(f) - R_FAR) / (2 * z(f) + R_FAR))  # noqa: E731
    out["return_loss_750M"] = -20 * math.log10(gamma(750e6))
    out["c_out"] = c
    out["predriver_high_drop"] = i_b * r_p
    return out


# ------------------------------------------------------------------ the circuit as SPICE (development)
def spice(s: Sizes) -> str:
    nf_pair = int(round(s.w_pair / PAIR_FINGER))
    nf_tail = TAIL_FINGERS
    lines = [f"* cml_driver sized by designs/cml_driver/design.py (alpha {s.alpha:.4f})",
             ".subckt cml_driver VDD VSS DINP DINN TRIM0_N TRIM1_N TRIM2_N OUTP OUTN"]
    nfet = lambda n, d, g, src, w, l, nf=1: f"X{n} {d} {g} {src} VSS sky130_fd_pr__nfet_01v8 L={l} W={w:g} nf={nf} m=1"  # noqa: E731
    pfet = lambda n, d, g, src, w, l, nf=1, kind="pfet_01v8": f"X{n} {d} {g} {src} VDD sky130_fd_pr__{kind} L={l} W={w:g} nf={nf} m=1"  # noqa: E731
    res = lambda n, a, b, model, l: f"X{n} {a} {b} VSS {model} L={l:g} mult=1 m=1"  # noqa: E731
    lines += [res("RBIAS", "VDD", "nb", res_model(0.35, "xhigh"), s.l_rbias), nfet("MBD", "nb", "nb", "VSS", 2, 2),
              nfet("MBT", "ntail", "nb", "VSS", 2, 2),
              res("RA", "VDD", "vdiv", res_model(0.35), s.l_ra), res("RB", "vdiv", "VSS", res_model(0.35), s.l_rb),
              nfet("O1", "od", "x", "ntail", W_OTA, L_OTA, NF_OTA), nfet("O2", "vg", "vdiv", "ntail", W_OTA, L_OTA, NF_OTA),
              pfet("O3", "od", "od", "VDD", W_MIRROR, L_MIRROR, 2, OTA_LOAD),
              pfet("O4", "vg", "od", "VDD", W_MIRROR, L_MIRROR, 2, OTA_LOAD),
              "XCC vg VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1",
              res("RR0", "VDD", "x", res_model(REPLICA_WIDTH), s.l_rt0_rep)]
    for k in range(TRIM_BITS):
        lines += [pfet(f"SR{k + 1}", f"rr{k + 1}", f"TRIM{k}_N", "VDD", s.w_sw_rep[k], L_SW, 2 ** k, SWITCH),
                  res(f"RR{k + 1}", f"rr{k + 1}", "x", res_model(0.35), s.l_legs_rep[k])]
    lines += [nfet("MR", "x", "vg", "VSS", s.w_rep, L_TAIL, TAIL_FINGERS // N_REPLICA),
              nfet("P1", "pn", "DINP", "sp", s.w_pre, L_PAIR, 2), nfet("P2", "pp", "DINN", "sp", s.w_pre, L_PAIR, 2),
              res("RP1", "VDD", "pn", res_model(s.w_rp), s.l_rp), res("RP2", "VDD", "pp", res_model(s.w_rp), s.l_rp),
              nfet("MP", "sp", "vg", "VSS", s.w_pre_tail, L_TAIL), nfet("MB1", "pn", "vg", "VSS", s.w_bleed, L_TAIL),
              nfet("MB2", "pp", "vg", "VSS", s.w_bleed, L_TAIL),
              nfet("M1", "OUTN", "pp", "so", s.w_pair, L_PAIR, nf_pair), nfet("M2", "OUTP", "pn", "so", s.w_pair, L_PAIR, nf_pair),
              nfet("MD", "VSS", "VSS", "VSS", 2 * PAIR_FINGER, L_PAIR, 2),
              nfet("MT", "so", "vg", "VSS", s.w_tail, L_TAIL, nf_tail)]
    for side in ("P", "N"):
        lines += [res(f"RT0{side}{u}", "VDD", f"OUT{side}", res_model(5.73), s.l_rt0) for u in range(RT0_UNITS)]
        for k, w in enumerate(LEG_WIDTHS):
            lines += [pfet(f"ST{k + 1}{side}", f"a{k + 1}{side.lower()}", f"TRIM{k}_N", "VDD", s.w_sw[k], L_SW,
                           SW_FINGERS[k], SWITCH),
                      res(f"RT{k + 1}{side}", f"a{k + 1}{side.lower()}", f"OUT{side}", res_model(w), s.l_legs[k])]
    lines.append(".ends cml_driver")
    return "\n".join(lines) + "\n"


def sync_schematic(path: Path, s: Sizes) -> int:
    """Carry the sizes into the drawn schematic (its W, L, nf and resistor models; the drawing, wires
    and names stay as drawn); returns how many devices changed."""
    text = Path(path).read_text()
    changed = 0
    for card in spice(s).splitlines():
        words = card.split()
        if not words or words[0][0] != "X":
            continue
        name, model = words[0][1:], next(w for w in words if w.startswith("sky130_fd_pr__"))
        if "cap_mim" in model:
            continue  # the MiM is drawn at its fixed size
        params = dict(w.split("=", 1) for w in words if "=" in w)
        m = re.search(rf"^C \{{sky130_fd_pr/(\S+)\.sym\}}([^{{]*)\{{name={name}\n(.*?)\}}$", text, re.MULTILINE | re.DOTALL)
        if m is None:
            raise BenchError(f"{path}: no device {name}")
        body = m.group(3)
        short = model.replace("sky130_fd_pr__", "")
        new = re.sub(r"^model=\S+$", f"model={short}", body, flags=re.MULTILINE)
        for key in ("W", "L", "nf"):
            if key in params:
                new = re.sub(rf"^{key}=\S+$", f"{key}={params[key]}", new, flags=re.MULTILINE)
        block = f"C {{sky130_fd_pr/{short}.sym}}{m.group(2)}{{name={name}\n{new}}}"
        if block != m.group(0):
            text = text[:m.start()] + block + text[m.end():]
            changed += 1
    Path(path).write_text(text)
    return changed


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Size the CML driver from hand analysis and state its predictions")
    ap.add_argument("--spice", type=Path, default=None, help="also write the sized circuit as SPICE here")
    ap.add_argument("--sync", action="store_true", help="carry the sizes into cml_driver.sch")
    args = ap.parse_args(argv)
    tech = calibrate()
    s = size(tech)
    print("technology:", asdict(tech))
    print("sizes:", asdict(s))
    print("untrimmed code:", nominal_code(tech, s))
    for k, v in predict(tech, s).items():
        print(f"  {k:22s} {v:.4g}")
    if args.spice:
        args.spice.write_text(spice(s))
    if args.sync:
        print(f"cml_driver.sch: {sync_schematic(HERE / 'cml_driver.sch', s)} devices resized")
    return 0


if __name__ == "__main__":
    sys.exit(main())
