"""The phase detector's measurement readers: what each bench wrote, as long-form records.

latch (and mc, per sample): the data flip-flop's clock-to-Q at 50 mV, the UP/DN swing and the power from
the toggle run; its decision thresholds after a 0 and after a 1 (offset, hysteresis, sensitivity); the
regeneration time constant from clock-to-Q against the log of the input's distance from metastability.
"""

from __future__ import annotations

import math
import re

import numpy as np
import pandas as pd

from bencheye import channel
from bencheye.errors import BenchError
from bencheye.pdk import corner_label
from bencheye.prbs import nrz_pwl, prbs7

DEC = re.compile(r"^DEC\s+(\d+)_(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SKEW = re.compile(r"^SKEW\s+(\d+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SETTLE_UI = 3  # the toggle run's first UIs are the block settling after its operating point


def crossings(t, v, rising: bool | None = None):
    """Times where v crosses 0 (linear between samples); rising True/False keeps one direction."""
    s = np.signbit(v)
    k = np.flatnonzero(s[:-1] != s[1:])
    if rising is not None:
        k = k[(v[k + 1] > v[k]) == rising]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def clock_to_q(t, vck, vq, edges, ui) -> list[float]:
    """For each rising clock crossing nearest each of `edges`, the time to the next DOUT crossing within one
    UI (a UI when there is none: the flip-flop did not resolve)."""
    ck = crossings(t, vck, rising=True)
    q = crossings(t, vq)
    out = []
    for e in edges:
        tc = ck[np.argmin(abs(ck - e))]
        after = q[(q > tc) & (q < tc + ui)]
        out.append(float(after[0] - tc) if len(after) else ui)
    return out


HOLD_READ_UI = 2  # the held data's last UIs: every flip-flop holds the same bit, UP and DN are settled low


def toggle(d: pd.DataFrame, vdd: float, ui: float, n_toggle: int) -> dict:
    """clock-to-Q (the slowest DOUT transition after a rising clock edge while the data toggles), UP/DN
    swing (the settled differential level of each once the data is held: both low), power (while the
    data toggles)."""
    t = d.time.to_numpy()
    toggling = (t > SETTLE_UI * ui) & (t < n_toggle * ui)
    held = t > t[-1] - HOLD_READ_UI * ui
    edges = np.arange(SETTLE_UI + 1, n_toggle) * ui
    cq = clock_to_q(t, d.vck.to_numpy(), d.vq.to_numpy(), edges, ui)
    swing = min(-float(np.median(d.vup.to_numpy()[held])), -float(np.median(d.vdn.to_numpy()[held])))
    i_vdd = float(d.ivdd.to_numpy()[toggling].mean())
    return dict(clk_q=max(cq) * 1e12, swing=swing * 1e3, power=vdd * i_vdd * 1e3, i_vdd=i_vdd * 1e3)


def thresholds(ta: float, tb: float) -> dict:
    """The decision thresholds after a 0 (ta) and after a 1 (tb), V: offset, hysteresis, and the input
    beyond the offset a correct decision needs with either history (sens), mV."""
    vos = (ta + tb) / 2
    return dict(vos=vos * 1e3, hyst=(ta - tb) * 1e3, sens=max(ta - vos, vos - tb) * 1e3)


def tau(runs: list[pd.DataFrame], deltas: list[float], ui: float) -> float:
    """Regeneration time constant (s): minus the slope of clock-to-Q against ln(d), d the input's distance
    from the decision threshold, fitted over the deltas, for the decision after a 0 (the edge at 2 UI)
    and after a 1 (4 UI); the slower of the two. An input that has not resolved within the UI (the output
    latch re-tracks at the next edge: clock_to_q gives the whole UI) is outside the bench's window, not a
    clock-to-Q: it leaves the fit, which needs two resolved inputs a decade apart or more (with fewer the
    latch does not regenerate: infinite)."""
    taus = []
    for edge in (2 * ui, 4 * ui):
        cq = np.array([clock_to_q(r.time.to_numpy(), r.vck.to_numpy(), r.vq.to_numpy(), [edge], ui)[0] for r in runs])
        ok = cq < ui
        if ok.sum() < 2:  # it regenerates from none but the largest input within a UI: no finite time constant
            taus.append(math.inf)
            continue
        slope = np.polyfit(np.log(np.asarray(deltas)[ok]), cq[ok], 1)[0]
        taus.append(-slope)
    return float(max(taus))


# ---------------------------------------------------------------- the link benches (char, cdr)
PATTERN = prbs7()
C_PHI = 1e-12  # F: the cdr bench's phase integrator (1 V = 1 UI)
UP_AMPLITUDE = 0.36  # V: the UP/DN differential level the loop gain is set for (design.py: 2 V(vdiv) at 1.8 V)
CHECK_RANGE = 0.4  # UI: transitions whose phase error is inside +-this are held to the dead zone
BIN = 0.05  # UI: the characteristic's bins


def bench_params(netlist) -> dict:
    """The link's parts (driver and CTLE) as one netlist beside the block's, and the kit's channel."""
    from bencheye import block
    from bencheye.run import block_netlist

    return dict(link_netlist=block_netlist(block.load("link"), netlist.parent / "link"), channel=channel.CASE)


def toggle_bits(n_toggle: int, n_hold: int) -> np.ndarray:
    """The toggle run's bits: alternating for n_toggle UI, then the last one held for n_hold UI."""
    bits = np.arange(n_toggle) % 2
    return np.concatenate([bits, np.full(n_hold, bits[-1])])


def deck_params(bench: str, params: dict) -> dict:
    """The toggle run's data (latch, mc); for the link benches the driver's data (PRBS7, 0..1 pwl), the
    settling window and the clock's slide or loop."""
    if bench in ("latch", "mc"):
        bits = toggle_bits(params["n_toggle"], params["n_hold"])
        # bit k from a quarter UI after the rising clock edge k UI: the edge sampler then sees the clock late
        return dict(tog_pwl=nrz_pwl(bits, params["ui"], params["d_edge"], 2 * params["v_step"], delay=0.25 * params["ui"]))
    if bench not in ("char", "cdr"):
        return {}
    ui, n = params["ui"], len(PATTERN)
    bits = np.tile(PATTERN, params["patterns"])
    pwl = [(t, v + 0.5) for t, v in nrz_pwl(bits, ui, params["rise"], 1.0)]
    out = dict(pwl=pwl, t_settle=n * ui, t_stop=len(bits) * ui, n_slide=(len(bits) - n), t0=0.0)
    if bench == "cdr":
        # about step_ui of phase per decision: UP (or DN) at UP_AMPLITUDE for the half UI it is valid
        out["g_loop"] = params["step_ui"] * C_PHI / (UP_AMPLITUDE * 0.5 * ui)
    return out


def decisions(d: pd.DataFrame, ui: float):
    """Every transition of the detector's input in the run: its phase error (UI: the edge sampler's clock
    edge less the transition's own zero crossing, positive when the clock is late) and the detector's
    answer (+1 UP, -1 DN, 0 neither or both), read over the second half of the half UI after the next
    rising clock edge in which UP and DN are valid."""
    t = d.time.to_numpy()
    cross = crossings(t, d.vrx.to_numpy())
    fall = crossings(t, d.vck.to_numpy(), rising=False)
    rise = crossings(t, d.vck.to_numpy(), rising=True)
    up, dn = d.vup.to_numpy(), d.vdn.to_numpy()
    out = []
    for tx in cross:
        f = fall[np.argmin(abs(fall - tx))]
        later = rise[rise > f]
        if abs(f - tx) > ui / 2 + 0.05 * ui or not len(later) or later[0] + ui / 2 > t[-1]:
            continue
        r = later[0]
        window = (t > r + ui / 4) & (t < r + ui / 2)
        u, w = up[window].mean() > 0, dn[window].mean() > 0
        out.append(((f - tx) / ui, int(u) - int(w)))
    return np.array(out)


def characteristic(dec: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """The average UP - DN per phase-error bin (BIN wide over -0.5..0.5 UI); bins without a transition NaN."""
    edges = np.arange(-0.5, 0.5 + BIN / 2, BIN)
    centres = (edges[:-1] + edges[1:]) / 2
    k = np.clip(np.digitize(dec[:, 0], edges) - 1, 0, len(centres) - 1)
    avg = np.array([dec[k == b, 1].mean() if np.any(k == b) else np.nan for b in range(len(centres))])
    return centres, avg


def dead_zone(dec: np.ndarray) -> float:
    """The largest |phase error| (UI) of a transition inside +-CHECK_RANGE whose answer is wrong: not UP
    when the clock is late, not DN when early (0: every one right)."""
    e, a = dec[:, 0], dec[:, 1]
    wrong = (abs(e) <= CHECK_RANGE) & (a != np.sign(e))
    return float(abs(e[wrong]).max()) if wrong.any() else 0.0


def monotonic(dec: np.ndarray) -> float:
    """The least rise of the average UP - DN from one bin to the next inside +-CHECK_RANGE (negative: the
    characteristic falls somewhere; bins without a transition skipped)."""
    c, avg = characteristic(dec)
    avg = avg[(abs(c) <= CHECK_RANGE) & ~np.isnan(avg)]
    return float(np.diff(avg).min()) if len(avg) > 1 else float("nan")


def recovered_bits(d: pd.DataFrame, ui: float, start: float) -> np.ndarray:
    """DOUT read half a UI after every rising clock edge after `start`: the recovered data."""
    t = d.time.to_numpy()
    rise = crossings(t, d.vck.to_numpy(), rising=True)
    at = rise[(rise > start) & (rise + ui / 2 < t[-1])] + ui / 2
    return (np.interp(at, t, d.vq.to_numpy()) > 0).astype(int)


def bit_errors(bits: np.ndarray) -> tuple[int, int]:
    """Errors of the recovered bits against PRBS7 at its best alignment (the loop's latency is unknown),
    and how many bits were compared."""
    n = len(PATTERN)
    if len(bits) < n:
        raise BenchError(f"only {len(bits)} recovered bits: too few to hold against PRBS7")
    errors = [int(np.sum(bits != np.resize(np.roll(PATTERN, -s), len(bits)))) for s in range(n)]
    return min(errors), len(bits)


def _read_char(run) -> pd.DataFrame:
    p, corner = run.deck.params, run.deck.corner
    rows = []
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            dec = decisions(run.table(f"char_{i}_{j}"), p["ui"])
            if len(dec) < 32:
                raise BenchError(f"only {len(dec)} transitions read at {vdd:g} V {temp:g} C {run.where()}")
            head = dict(corner=corner, vdd=vdd, temp=temp)
            rows += [dict(head, quantity="pd_dead", value=dead_zone(dec)),
                     dict(head, quantity="pd_mono", value=monotonic(dec)),
                     dict(head, quantity="transitions", value=float(len(dec)))]
    return pd.DataFrame(rows)


def _read_cdr(run) -> pd.DataFrame:
    p, corner = run.deck.params, run.deck.corner
    rows = []
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            d = run.table(f"cdr_{i}_{j}")
            errors, n = bit_errors(recovered_bits(d, p["ui"], p["t_settle"]))
            dec = decisions(d, p["ui"])
            head = dict(corner=corner, vdd=vdd, temp=temp)
            rows += [dict(head, quantity="bit_errors", value=float(errors), note=f"{n} bits"),
                     dict(head, quantity="lock_phase", value=float(np.median(dec[:, 0])) if len(dec) else float("nan")),
                     dict(head, quantity="lock_spread", value=float(np.ptp(dec[:, 0])) if len(dec) else float("nan"))]
    return pd.DataFrame(rows)


def read(bench: str, run) -> pd.DataFrame:
    return READERS[bench](run)


def _read_latch(run) -> pd.DataFrame:
    p, corner = run.deck.params, run.deck.corner
    dec = {(int(i), int(j)): (float(a), float(b)) for i, j, a, b in DEC.findall(run.log_path.read_text(errors="replace"))}
    rows = []
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            if (i, j) not in dec:
                raise BenchError(f"no DEC line at {vdd:g} V {temp:g} C {run.where()}")
            head = dict(corner=corner, vdd=vdd, temp=temp)
            tog = toggle(run.table(f"tog_{i}_{j}"), vdd, p["ui"], p["n_toggle"])
            th = thresholds(*dec[(i, j)])
            t = tau([run.table(f"tau_{i}_{j}_{k}") for k in range(len(p["deltas"]))], p["deltas"], p["ui"])
            values = dict(tog, tau=t * 1e12, vos_sys=th["vos"], hyst=th["hyst"], sens=th["sens"])
            rows += [dict(head, quantity=q, value=v) for q, v in values.items()]
    return pd.DataFrame(rows)


def _read_mc(run) -> pd.DataFrame:
    p = run.deck.params
    mc = run.samples("mc", ["ta", "tb"])
    rows = []
    for r in mc.itertuples():
        head = dict(corner=run.deck.corner, vdd=p["vdd"], temp=p["temp"], sample=r.sample)
        tog = toggle(run.table(f"tog_{int(r.sample)}"), p["vdd"], p["ui"], p["n_toggle"])
        th = thresholds(r.ta, r.tb)
        values = dict(clk_q=tog["clk_q"], swing=tog["swing"], power=tog["power"], vos=th["vos"], sens=th["sens"],
                      hyst=th["hyst"])
        rows += [dict(head, quantity=q, value=v) for q, v in values.items()]
    return pd.DataFrame(rows)


def _read_skew(run) -> pd.DataFrame:
    """The two samplers' sampling instants (ps after their own clock crossings at the pins) and the clock skew
    between them: the edge sampler's less the data sampler's (0: the edge sampler samples exactly half a UI
    after the data sampler)."""
    p, corner = run.deck.params, run.deck.corner
    got = {(int(i), int(j)): [float(x) for x in v] for i, j, *v in SKEW.findall(run.log_path.read_text(errors="replace"))}
    rows = []
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            if (i, j) not in got:
                raise BenchError(f"no SKEW line at {vdd:g} V {temp:g} C {run.where()}")
            sa, sb, ea, eb = got[(i, j)]
            if max(abs(sa), abs(sb), abs(ea), abs(eb)) > 0.95 * p["ap_range"] * p["ui"]:
                raise BenchError(f"a sampling instant at the end of its +-{p['ap_range']:g} UI search at {vdd:g} V "
                                 f"{temp:g} C ({sa:.3g} {sb:.3g} {ea:.3g} {eb:.3g} s): a sampler did not decide {run.where()}")
            data, edge = (sa + sb) / 2 * 1e12, (ea + eb) / 2 * 1e12
            head = dict(corner=corner, vdd=vdd, temp=temp)
            rows += [dict(head, quantity="ap_data", value=data), dict(head, quantity="ap_edge", value=edge),
                     dict(head, quantity="skew", value=edge - data)]
    return pd.DataFrame(rows)


READERS = {"latch": _read_latch, "mc": _read_mc, "char": _read_char, "cdr": _read_cdr, "skew": _read_skew}


# ---------------------------------------------------------------- datasheet lines, hand analysis, plots
def _q(res, quantity: str) -> pd.DataFrame:
    return res.grid[res.grid.quantity == quantity].assign(value=lambda d: d.value.astype(float))


def _at(frame: pd.DataFrame, corner: str, vdd: float, temp: float) -> float:
    sel = frame[(frame.corner == corner) & (frame.vdd == vdd) & (frame.temp == temp)]
    return float(sel.value.mean()) if len(sel) else float("nan")


def notes(res) -> list[str]:
    """The decision thresholds, the characteristic's zero and the loop's lock, in words."""
    lines = []
    hyst, vos = _q(res, "hyst"), _q(res, "vos_sys")
    if len(hyst):
        lines += ["", f"Decisions: the data flip-flop's threshold moves with the previous decision by {hyst.value.min():.1f} to "
                  f"{hyst.value.max():.1f} mV (hysteresis, the output latch's kick-back through the preamplifier), and "
                  f"sits {vos.value.abs().max():.2f} mV at most from zero without mismatch; the sensitivity row holds half "
                  "the hysteresis, the offset row the Monte Carlo's mean of the two thresholds."]
    lock, spread, errors = _q(res, "lock_phase"), _q(res, "lock_spread"), _q(res, "bit_errors")
    if len(lock):
        lines += ["", f"Clock recovery at 1.25 Gb/s: the loop locks the edge sampler {lock.value.min():+.3f} to "
                  f"{lock.value.max():+.3f} UI from the median crossing of the detector's input (the crossings themselves "
                  f"spread {spread.value.min():.2f} to {spread.value.max():.2f} UI with the channel's inter-symbol "
                  f"interference), so the data sampler sits half a UI away, at the eye's centre; "
                  f"{int(errors.value.max())} bit errors at worst over {len(errors)} runs."]
    lines += skew_lines(res)
    dead = _q(res, "pd_dead")
    if len(dead):
        lines += ["", f"Characteristic (1 Gb/s through the link): the largest phase error answered wrongly is "
                  f"{dead.value.max():.3f} UI over {len(dead)} runs; the average UP - DN per 0.05 UI bin is plotted in "
                  "characteristic.png beside the datasheet CSV under build/."]
    return lines


def skew_lines(res) -> list[str]:
    """The samplers' instants and the clock skew between them, as the skew bench read them."""
    skew, data, edge = _q(res, "skew"), _q(res, "ap_data"), _q(res, "ap_edge")
    if not len(skew):
        return []
    nom = _at(skew, *res.block.nominal.astuple())
    worst = skew.loc[skew.value.abs().idxmax()]
    return ["", f"Sampling instants (the skew bench: a CML clock at the pins with {res.block.params['ck_edge'] * 1e12:g} ps "
            f"edges): the data sampler decides a transition {data.value.min():.1f} to {data.value.max():.1f} ps after its "
            f"rising clock crossing, the edge sampler {edge.value.min():.1f} to {edge.value.max():.1f} ps after its falling "
            f"one; the clock skew between them (edge less data) is {nom:+.2f} ps at the nominal condition and "
            f"{skew.value.min():+.2f} to {skew.value.max():+.2f} ps over {len(skew)} conditions (largest "
            f"{worst.value:+.2f} ps at {corner_label(worst.corner)} {worst.vdd:g} V {worst.temp:g} C)."]


def post_notes(res) -> list[str]:
    """After layout: what the extraction does to the samplers' instants."""
    return skew_lines(res)


def hand(res, table: pd.DataFrame, build) -> dict:
    """The hand analysis (design.py) beside the simulation at tt, 27 C."""
    from . import design

    tech = design.calibrate(build / "design")
    pred = design.predict(tech, design.size(tech))
    nom = res.block.nominal
    out = {}
    for vdd in (design.VDD_MIN, design.VDD_NOM, design.VDD_MAX):
        out[f"UP/DN swing at {vdd:g} V [mV]"] = (pred[f"swing_{vdd:g}"] * 1e3, _at(_q(res, "swing"), nom.corner, vdd, nom.temp))
    out["regeneration time constant [ps]"] = (pred["tau"] * 1e12, _at(_q(res, "tau"), nom.corner, nom.vdd, nom.temp))
    out["clock-to-Q at 50 mV [ps]"] = (pred["clk_q"] * 1e12, _at(_q(res, "clk_q"), nom.corner, nom.vdd, nom.temp))
    out["power at 1.98 V, tt [mW]"] = (pred[f"power_{design.VDD_MAX:g}"] * 1e3, _at(_q(res, "power"), nom.corner, design.VDD_MAX, nom.temp))
    mc = res.mc[(res.mc.quantity == "vos") & (res.mc.corner == nom.corner)] if len(res.mc) else res.mc
    out["offset sigma [mV]"] = (pred["offset_sigma"] * 1e3, float(mc.value.astype(float).std(ddof=1)) if len(mc) > 1 else float("nan"))
    out["preamplifier gain"] = (pred["pre_gain"], float("nan"))
    out["sampling latch's track gain"] = (pred["track_gain"], float("nan"))
    out["latch tracking bandwidth [GHz]"] = (pred["track_bw"] / 1e9, float("nan"))
    out["clock's high level at 1.62 V [V]"] = (pred[f"ck_high_{design.VDD_MIN:g}"], float("nan"))
    out["edge sample's common mode at 1.62 V [V]"] = (pred[f"edge_cm_{design.VDD_MIN:g}"], float("nan"))
    return out


def plots(res, outdir) -> None:
    """characteristic.png: the average UP - DN against phase error of every char run, and the nominal run's
    transitions one by one."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = res.runs_of("char")
    if not runs:
        return
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(12, 4.5))
    nom = res.block.nominal
    for run in runs:
        p = run.deck.params
        for j, temp in enumerate(p["temps"]):
            for i, vdd in enumerate(p["vdds"]):
                if not (run.workdir / f"char_{i}_{j}.dat").is_file():
                    continue
                dec = decisions(run.table(f"char_{i}_{j}"), p["ui"])
                c, avg = characteristic(dec)
                ax1.plot(c, avg, ".-", lw=0.8, label=f"{run.deck.corner} {vdd:g} V {temp:g} C")
                if (run.deck.corner, vdd, temp) == nom.astuple():
                    ax2.plot(dec[:, 0], dec[:, 1], "o", ms=3)
    for ax in (ax1, ax2):
        ax.axvspan(-0.05, 0.05, color="0.9")
        ax.set(xlabel="phase error (clock edge - data crossing) [UI]", xlim=(-0.5, 0.5))
    ax1.set(ylabel="average UP - DN", title="characteristic through the link, 1 Gb/s PRBS7")
    ax2.set(ylabel="answer (+1 UP, -1 DN)", title=f"each transition, {nom}")
    ax1.legend(fontsize=6)
    fig.savefig(outdir / "characteristic.png", dpi=110, bbox_inches="tight")
    plt.close(fig)
