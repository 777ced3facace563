"""The bang-bang phase detector sized from hand analysis.

The circuit (bbpd.sch): a CML preamplifier XPA shared by two samplers; the data flip-flop (XDM, XDS) on
the rising clock edge, the edge flip-flop (XEM, XES) on the falling one, the data retimed on the
falling edge (XRM, XRS); UP = Q3 xor Q2 (clock late), DN = Q1 xor Q2 (clock early) from two CML XORs
(XUP, XDN) whose lower pairs take the edge sample at a common mode lowered by RCE; a CML clock
buffer XCK whose loads sit under a shift resistor RC (the clock pairs' gates below their sources'
drains); every tail on one gate line vbn from the bias XBIAS.

The bias: the OTA (MO1..MO4) holds V(vs) = V(vdiv) = VDD RB / (RA + RB) across RS (three units of a
latch load R_L, in series); MPD/MPM mirror the current into MND, and every tail is N_TAIL times MND,
so I_T = N_TAIL V(vdiv) / (3 R_L) and the swing I_T R_L = 2 V(vdiv) = ALPHA VDD: it follows the
supply, not the resistor corner or the temperature, and every shift and swing made by another
resistor of the same kind follows it.

calibrate() measures on the shipped devices what the analysis needs; size() turns the choices below
into sizes; predict() states what hand analysis expects of them; spice() writes the sized circuit's
devices (the schematic holds the same: tests/test_design.py).
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import tomllib

from bencheye import BUILD
from bencheye.ngspice import Deck, run_decks

HERE = Path(__file__).resolve().parent
_BENCH = tomllib.loads((HERE / "block.toml").read_text())["params"]

# ------------------------------------------------------------------ design choices (and why)
VDD_MIN, VDD_NOM, VDD_MAX = 1.62, 1.8, 1.98
ALPHA = 0.21  # swing I_T R_L over VDD: 340 mV at 1.62 V, over the 300 mV row with the XOR's incomplete
# steering; at 1.98 V, 416 mV still leaves the latches' track pairs (gates at VDD - ALPHA VDD) in saturation
I_T = 0.334e-3  # A per tail at 1.8 V: gm of the regenerating pair at I_T / 2 makes tau about 15 ps (the row: 60),
# and nine tails plus the clock buffer's two stay under 10 mW at 1.98 V (hand: 8 mW)
N_TAIL = 6  # each tail W over MND's: the bias branch carries I_T / 6
RS_UNITS = 3  # RS: three latch loads in series, so that V(vdiv) = N_TAIL I_B R_L ... = ALPHA VDD / 2
W_TAIL, L_TAIL, NF_TAIL = 24.0, 0.5, 4  # um: tails at about 12 uA/um, L = 0.5 for their output resistance
W_MND = W_TAIL / N_TAIL
CK_SHIFT = 0.275  # the clock buffer's shift resistor drops this much of VDD: the clock's high level at
# 0.74 VDD keeps the clock pairs' sources (the tail nodes) above 0.2 V at 1.62 V and their drains (the
# track pairs' sources, at VDD - ALPHA VDD / 2 - V_GS) above the clock's high level less a threshold
CK_SWING = 0.31  # the clock buffer's swing over VDD (two tails of current: 0.56 V at 1.8 V), full switching
EDGE_SHIFT = 0.137  # RCE lowers the edge sample's common mode by this much of VDD: the XORs' lower pairs then
# keep their drains (the upper pairs' sources) above their gates less a threshold
PRE_GAIN = 3.42  # the preamplifier's gain: the latches' own offset (about 13 mV sigma, measured without it)
# divided by it stays under the 5 mV sigma row with the preamplifier's pair
W_PA, L_PA, NF_PA = 20.0, 0.3, 4  # the preamplifier's input pair (nfet_01v8: its mismatch slope is 3.4 mV um,
# the low-threshold device's 5.5): sqrt(2) 3.356 / sqrt(20 x 0.3) = 1.9 mV sigma
W_PAD, NF_PAD = 10.0, 2  # its dummies: one finger at each end of its row
W_IN, W_X, W_CK = 8.0, 8.0, 6.0  # um, lvt, L = 0.15: sampling latch's track pair, regenerating pairs, clock pairs
W_IN_S = 4.0  # the output latches' track pairs: their input is full swing; a narrow pair kicks less charge back
# into the sampling latch as it starts to regenerate (hysteresis 4 to 5 mV with 8 um, 2 with 1 um)
W_XA = 8.0  # the XORs' upper pairs
W_CB, W_CBT = 8.0, 48.0  # the clock buffer's pair and tail (two tails)
RA_L_MIN = 8.0  # um, the divider's lower leg (res_xhigh_po_0p35): long enough for its heads to matter little
C_WIRE = 5e-15  # F per latch output node: its share of the routing (the layout's extraction checks it)
C_LOAD = _BENCH["c_load"]  # F on each output pin: the next stage's input (block.toml)
A_VT_LVT, A_VT_N = 5.456e-3, 3.356e-3  # V um: the models' mismatch slopes (continuous/models_global.spice)
GRID = 0.05  # um, the resistor lengths' grid
GRID_DIV = 1.0  # um, the divider's (res_xhigh_po, tens of microns long)


@dataclass(frozen=True)
class Tech:
    lvt_gm: float  # S, W = W_X lvt at I_T / 2, source at the latch's source node
    lvt_gds: float
    lvt_cgg: float  # F
    lvt_cgd: float
    lvt_cbd: float
    pa_gm: float  # S, the preamplifier's device at I_T / 2
    r_high: tuple  # (head ohm, ohm per um), res_high_po_1p41
    r_xhigh: tuple  # (head ohm, ohm per um), res_xhigh_po_0p35


def calibrate(build: Path = BUILD / "bbpd_design") -> Tech:
    deck = Deck("cal", "calibrate.spice.j2", "tt", dict(vdd=VDD_NOM, temp=27, w_unit=W_X, i_half=I_T / 2, w_pa=W_PA,
                                                        l_pa=L_PA, nf_pa=NF_PA), folder=HERE / "benches")
    run = run_decks([deck], Path(build))["cal"]
    r = {k: (2 * run.scalar(f"r_{k}_1") - (run.scalar(f"r_{k}_10") + 8 * run.scalar(f"r_{k}_1")) / 9,
             (run.scalar(f"r_{k}_10") - run.scalar(f"r_{k}_1")) / 9) for k in ("high", "xhigh")}
    return Tech(lvt_gm=run.scalar("lvt_gm"), lvt_gds=run.scalar("lvt_gds"), lvt_cgg=run.scalar("lvt_cgg"),
                lvt_cgd=run.scalar("lvt_cgd"), lvt_cbd=run.scalar("lvt_cbd"), pa_gm=run.scalar("pa_gm"),
                r_high=r["high"], r_xhigh=r["xhigh"])


def _grid(x: float, step: float = GRID) -> float:
    return round(round(x / step) * step, 4)


def length(rk: tuple, ohms: float, step: float = GRID) -> float:
    head, per = rk
    return _grid((ohms - head) / per, step)


def ohms(rk: tuple, l: float) -> float:
    head, per = rk
    return head + per * l


@dataclass(frozen=True)
class Sizes:
    l_rl: float  # um, every latch and XOR load, and each RS unit (res_high_po_1p41)
    l_pa: float  # um, the preamplifier's loads
    l_rc: float  # um, the clock buffer's shift resistor
    l_rcl: float  # um, the clock buffer's loads
    l_rce: float  # um, the edge sample's shift resistor
    l_ra: float  # um, the divider's upper leg (res_xhigh_po_0p35)
    l_rb: float  # um, its lower leg


def size(tech: Tech) -> Sizes:
    r_l = ALPHA * VDD_NOM / I_T
    l_rl = length(tech.r_high, r_l)
    r_l = ohms(tech.r_high, l_rl)
    # the divider: V(vdiv) = ALPHA VDD / 2, ratio of res_xhigh_po_0p35 with their heads
    rb = ohms(tech.r_xhigh, RA_L_MIN)
    ra = rb * (2 / ALPHA - 1)
    return Sizes(l_rl=l_rl, l_pa=length(tech.r_high, PRE_GAIN / tech.pa_gm),
                 l_rc=length(tech.r_high, CK_SHIFT * r_l / (2 * ALPHA)),
                 l_rcl=length(tech.r_high, CK_SWING * r_l / (2 * ALPHA)),
                 l_rce=length(tech.r_high, EDGE_SHIFT * r_l / ALPHA), l_ra=length(tech.r_xhigh, ra, GRID_DIV), l_rb=RA_L_MIN)


def predict(tech: Tech, s: Sizes) -> dict:
    """What hand analysis expects at tt, 27 C (swings and levels at each supply)."""
    r_l = ohms(tech.r_high, s.l_rl)
    ra, rb = ohms(tech.r_xhigh, s.l_ra), ohms(tech.r_xhigh, s.l_rb)
    out = {}
    for vdd in (VDD_MIN, VDD_NOM, VDD_MAX):
        vdiv = vdd * rb / (ra + rb)
        i_t = N_TAIL * vdiv / (RS_UNITS * r_l)
        out[f"swing_{vdd:g}"] = i_t * r_l  # V: the latches' and XORs' swing (differential level)
        out[f"i_tail_{vdd:g}"] = i_t
        out[f"ck_high_{vdd:g}"] = vdd - 2 * i_t * ohms(tech.r_high, s.l_rc)
        out[f"ck_swing_{vdd:g}"] = 2 * i_t * ohms(tech.r_high, s.l_rcl)
        out[f"edge_cm_{vdd:g}"] = vdd - i_t * ohms(tech.r_high, s.l_rce) - i_t * r_l / 2
        # supply current: preamplifier, six latches and two XORs (nine tails), the clock buffer (two),
        # the bias: MNV's branch and MND's (I_T / N_TAIL each), the divider, the OTA (its tail about 4 uA)
        i_all = 11 * i_t + 2 * i_t / N_TAIL + vdd / (ra + rb) + 4e-6
        out[f"power_{vdd:g}"] = vdd * i_all
    # a latch's output node: the regenerating pair's gate (one device) and drains (two), the track pair's
    # drain, the next stage's gate (a narrow output latch's track pair) and the wiring
    c_node = tech.lvt_cgg + 2 * (tech.lvt_cgd + tech.lvt_cbd) + (W_IN / W_X) * (tech.lvt_cgd + tech.lvt_cbd) \
        + (W_IN_S / W_X) * tech.lvt_cgg + C_WIRE
    g = tech.lvt_gm - 1 / r_l
    out["c_node"] = c_node
    out["tau"] = c_node / g  # s: the regeneration time constant
    out["track_bw"] = 1 / (2 * math.pi * r_l * c_node)  # Hz: a latch's tracking bandwidth
    a_pre = tech.pa_gm * ohms(tech.r_high, s.l_pa)
    out["pre_gain"] = a_pre
    a_track = tech.lvt_gm * (W_IN / W_X) * r_l  # the sampling latch's track gain (its pair at I_T / 2)
    out["track_gain"] = a_track
    # clock-to-Q at 50 mV, from the clock pins: the clock buffer's output pole (its loads into the six
    # latches' clock gates and the clock's routing), the sampling latch regenerating from A_pre A_track
    # 50 mV to half its swing (nothing when tracking already took it there), the output latch's pole
    # DOUT's node carries, beside the output latch's own devices, the pin's load, the DN XOR's upper pairs
    # and the retiming latch's track pair
    c_ck = 6 * (W_CK / W_X) * tech.lvt_cgg + 2 * (W_CB / W_X) * (tech.lvt_cgd + tech.lvt_cbd) + 6 * C_WIRE
    t_buf = 0.69 * ohms(tech.r_high, s.l_rcl) * c_ck
    c_q = tech.lvt_cgg + 2 * (tech.lvt_cgd + tech.lvt_cbd) + (W_IN_S / W_X) * (tech.lvt_cgd + tech.lvt_cbd) \
        + 2 * (W_XA / W_X) * tech.lvt_cgg + (W_IN_S / W_X) * tech.lvt_cgg + C_LOAD + C_WIRE
    v_start = min(a_pre * a_track * 0.05, out[f"swing_{VDD_NOM:g}"] / 2)
    out["t_clock_buffer"] = t_buf
    out["c_dout"] = c_q
    out["clk_q"] = t_buf + out["tau"] * math.log(out[f"swing_{VDD_NOM:g}"] / 2 / v_start) + 0.69 * r_l * c_q
    # offset: the preamplifier's pair, then the latch's pairs and loads referred through the preamplifier
    sig_pa = math.sqrt(2) * A_VT_N / math.sqrt(W_PA * L_PA)
    sig_latch = math.hypot(math.sqrt(2) * A_VT_LVT / math.sqrt(W_IN * 0.15),
                           math.sqrt(2) * A_VT_LVT / math.sqrt(W_X * 0.15) / a_track)
    out["offset_sigma"] = math.hypot(sig_pa, sig_latch / a_pre)
    return out


def _mos(name, d, g, s, model, w, l, nf):
    return f"X{name} {d} {g} {s} VSS sky130_fd_pr__{model} L={l:g} W={w:g} nf={nf}"


def _res(name, a, b, model, l):
    return f"X{name} {a} {b} VSS sky130_fd_pr__{model} L={l:g}"


def spice(s: Sizes) -> dict[str, list[str]]:
    """The sized devices of every subcircuit (instance cards, nodes as the schematic names them)."""
    lvt, n, hp, xp = "nfet_01v8_lvt", "nfet_01v8", "res_high_po_1p41", "res_xhigh_po_0p35"

    def latch(vl, w_in):
        return [_res("RL1", "QN", vl, hp, s.l_rl), _res("RL2", "QP", vl, hp, s.l_rl),
                _mos("M1", "QN", "DP", "st", lvt, w_in, 0.15, 2), _mos("M2", "QP", "DN", "st", lvt, w_in, 0.15, 2),
                _mos("M3", "QN", "QP", "sh", lvt, W_X, 0.15, 2), _mos("M4", "QP", "QN", "sh", lvt, W_X, 0.15, 2),
                _mos("M5", "st", "CKP", "tl", lvt, W_CK, 0.15, 2), _mos("M6", "sh", "CKN", "tl", lvt, W_CK, 0.15, 2),
                _mos("M7", "tl", "VBN", "VSS", n, W_TAIL, L_TAIL, NF_TAIL),
                # the dummy end fingers of the layout's common-centroid rows (input, cross, clock), at VSS
                _mos("MD1", "VSS", "VSS", "VSS", lvt, w_in, 0.15, 2), _mos("MD2", "VSS", "VSS", "VSS", lvt, W_X, 0.15, 2),
                _mos("MD3", "VSS", "VSS", "VSS", lvt, W_CK, 0.15, 2)]

    return {
        "cml_latch_m": latch("VDD", W_IN),
        "cml_latch_s": latch("VL", W_IN_S),
        "cml_preamp": [_res("RL1", "OUTN", "VDD", hp, s.l_pa), _res("RL2", "OUTP", "VDD", hp, s.l_pa),
                       _mos("M1", "OUTN", "INP", "s", n, W_PA, L_PA, NF_PA), _mos("M2", "OUTP", "INN", "s", n, W_PA, L_PA, NF_PA),
                       _mos("MD", "s", "VSS", "s", n, W_PAD, L_PA, NF_PAD), _mos("M3", "s", "VBN", "VSS", n, W_TAIL, L_TAIL, NF_TAIL)],
        "cml_xor": [_res("RL1", "YP", "VDD", hp, s.l_rl), _res("RL2", "YN", "VDD", hp, s.l_rl),
                    _mos("M1", "YP", "AP", "s1", lvt, W_XA, 0.15, 2), _mos("M2", "YN", "AN", "s1", lvt, W_XA, 0.15, 2),
                    _mos("M3", "YN", "AP", "s2", lvt, W_XA, 0.15, 2), _mos("M4", "YP", "AN", "s2", lvt, W_XA, 0.15, 2),
                    _mos("M5", "s1", "BP", "tl", lvt, W_CK, 0.15, 2), _mos("M6", "s2", "BN", "tl", lvt, W_CK, 0.15, 2),
                    _mos("M7", "tl", "VBN", "VSS", n, W_TAIL, L_TAIL, NF_TAIL)],
        "cml_clkbuf": [_res("RC", "vl", "VDD", hp, s.l_rc), _res("RL1", "CKB", "vl", hp, s.l_rcl),
                       _res("RL2", "CK", "vl", hp, s.l_rcl), _mos("M1", "CKB", "CKP", "tl", lvt, W_CB, 0.15, 2),
                       _mos("M2", "CK", "CKN", "tl", lvt, W_CB, 0.15, 2), _mos("M3", "tl", "VBN", "VSS", n, W_CBT, L_TAIL, 8)],
        "bbpd": [_res("RCE", "vle", "VDD", hp, s.l_rce)],
        "bbpd_bias": [_res("RA", "vdiv", "VDD", xp, s.l_ra), _res("RB", "VSS", "vdiv", xp, s.l_rb),
                      _res("RS1", "net1", "vs", hp, s.l_rl), _res("RS2", "net2", "net1", hp, s.l_rl),
                      _res("RS3", "VSS", "net2", hp, s.l_rl),
                      _mos("MND", "VBN", "VBN", "VSS", n, W_MND, L_TAIL, 1)],
    }


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Size the phase detector from hand analysis and state its predictions")
    ap.parse_args(argv)
    tech = calibrate()
    s = size(tech)
    print("technology:", asdict(tech))
    print("sizes:", asdict(s))
    for k, v in predict(tech, s).items():
        print(f"  {k:16s} {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
