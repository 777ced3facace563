"""The temperature monitor's readers: what each bench wrote, converted by the kit's ideal ADC and
trimmed per part, as long-form records; the datasheet's notes, hand analysis beside simulation and the
error plots.

The ADC (block.toml [params], from design.py conversion()): mu = alpha dV / (V + alpha dV) with
V = V(VBE1), dV = V(VBE1) - V(VBE8); T = A mu + B. The trim (one point, per part, at 27 C and the
nominal supply): the gain g of the PTAT term, alpha -> g alpha, chosen so that the part reads 27 C
there (design.trim_gain). Why alpha: the spread between parts is mostly the output legs' mismatch,
a gain error of Delta V_BE that this trim removes exactly; V_BE's own spread (I_S, the bias current:
PTAT shifts) is about 1 mV over this kit's corners (design.py's docstring)."""

from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pandas as pd

from bencheye.errors import BenchError

K_OVER_Q = 8.617333262e-5
TRIM = re.compile(r"^TRIM\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
PVT = re.compile(r"^PVT\s+(\d+)_(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
DC = re.compile(r"^DC\s+(\d+)_(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


# ---------------------------------------------------------------- the kit's ideal ADC and the trim
def mu_of(vbe, dvbe, alpha):
    vbe, dvbe = np.asarray(vbe, float), np.asarray(dvbe, float)
    return alpha * dvbe / (vbe + alpha * dvbe)


def reading(p: dict, vbe1, vbe8, gain=1.0):
    """Temperature (C) the ADC reads from V(VBE1), V(VBE8) with the part's trim gain."""
    v1 = np.asarray(vbe1, float)
    return p["a_scale"] * mu_of(v1, v1 - np.asarray(vbe8, float), p["alpha"] * gain) + p["b_offset"]


def trim_gain(p: dict, vbe1, vbe8):
    """g such that the part reads t_trim at its own trim point: g alpha dV/(V + g alpha dV) = mu_t, within
    the trim's range 1 +- trim_range (a trim register has a range: a part that needs more is set to the
    end of it and keeps the rest of its error)."""
    mu_t = (p["t_trim"] - p["b_offset"]) / p["a_scale"]
    v1 = np.asarray(vbe1, float)
    dv = v1 - np.asarray(vbe8, float)
    g = mu_t * v1 / (p["alpha"] * dv * (1 - mu_t))
    return np.clip(g, 1 - p["trim_range"], 1 + p["trim_range"])


def slope_pct(temps, dvbe, p_ratio: float) -> float:
    """Delta V_BE's least-squares slope over the temperatures, relative to (k/q) ln p, minus 1, in %."""
    return 100 * (np.polyfit(np.asarray(temps, float), np.asarray(dvbe, float), 1)[0] / (K_OVER_Q * math.log(p_ratio)) - 1)


# ---------------------------------------------------------------- readers
def read(bench: str, run) -> pd.DataFrame:
    return READERS[bench](run)


def _trim_point(run) -> tuple[float, float]:
    found = TRIM.findall(run.log_path.read_text(errors="replace"))
    if not found:
        raise BenchError(f"the trim point printed no TRIM line {run.where()}")
    return float(found[0][0]), float(found[0][1])


def _read_pvt(run) -> pd.DataFrame:
    p, corner = run.deck.params, run.deck.corner
    text = run.log_path.read_text(errors="replace")
    lines = {(int(i), int(j)): (float(a), float(b), float(c)) for i, j, a, b, c in PVT.findall(text)}
    g = float(trim_gain(p, *_trim_point(run)))
    rows, table = [], {}
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            if (i, j) not in lines:
                raise BenchError(f"no PVT line at {vdd:g} V {temp:g} C {run.where()}")
            v1, v8, idd = lines[(i, j)]
            t_trim, t_raw = float(reading(p, v1, v8, g)), float(reading(p, v1, v8))
            table[(vdd, temp)] = (v1, v8, t_trim)
            head = dict(corner=corner, vdd=vdd, temp=temp)
            rows += [dict(head, quantity="trim_err", value=t_trim - temp), dict(head, quantity="raw_err", value=t_raw - temp),
                     dict(head, quantity="idd", value=idd * 1e6), dict(head, quantity="t_read", value=t_trim),
                     dict(head, quantity="trim_gain", value=g)]
    temps, vdds = list(p["temps"]), list(p["vdds"])
    if len(temps) >= 2 and max(temps) - min(temps) >= 100:
        for vdd in vdds:  # Delta V_BE's slope over the temperatures, at each supply
            dv = [table[(vdd, t)][0] - table[(vdd, t)][1] for t in temps]
            rows.append(dict(corner=corner, vdd=vdd, temp=float("nan"), quantity="slope", value=slope_pct(temps, dv, p["p"]),
                             note=f"over {min(temps):g}..{max(temps):g} C"))
    lo, hi = min(vdds), max(vdds)
    if hi - lo > 0.1:
        for temp in temps:  # the trimmed reading's change with the supply, at each temperature
            dtdv = (table[(hi, temp)][2] - table[(lo, temp)][2]) / (hi - lo)
            rows.append(dict(corner=corner, vdd=p["vnom"], temp=temp, quantity="supply_sens", value=abs(dtdv),
                             note=f"{lo:g} to {hi:g} V, {'rising' if dtdv > 0 else 'falling'}"))
    return pd.DataFrame(rows)


def _read_mc(run) -> pd.DataFrame:
    p = run.deck.params
    temps = list(p["temps"])
    cols = ["v1t", "v8t"] + [f"{q}_{k}" for k in range(len(temps)) for q in ("v1", "v8", "idd")] + ["v1e", "v8e"]
    mc = run.samples("mc", cols)
    rows = []
    for r in mc.itertuples(index=False):
        r = r._asdict()
        moved = abs(r["v1e"] - r["v1t"]) + abs(r["v8e"] - r["v8t"])
        if moved > 1e-7:
            raise BenchError(f"sample {int(r['sample'])}: the part's 27 C reading moved by {moved * 1e6:.2f} uV over the "
                             f"temperature sweep: the mismatch draw did not hold {run.where()}")
        g = float(trim_gain(p, r["v1t"], r["v8t"]))
        head = dict(corner=run.deck.corner.removesuffix("_mm"), vdd=p["vdd"], temp=p["temp"], sample=int(r["sample"]))
        v1 = np.array([r[f"v1_{k}"] for k in range(len(temps))])
        v8 = np.array([r[f"v8_{k}"] for k in range(len(temps))])
        t_trim, t_raw = reading(p, v1, v8, g), reading(p, v1, v8)
        for k, t in enumerate(temps):
            note = f"at {t:g} C"
            rows += [dict(head, quantity="trim_err", value=float(t_trim[k] - t), note=note),
                     dict(head, quantity="raw_err", value=float(t_raw[k] - t), note=note),
                     dict(head, quantity="idd", value=r[f"idd_{k}"] * 1e6, note=note)]
        rows += [dict(head, quantity="slope", value=slope_pct(temps, v1 - v8, p["p"]), note=""),
                 dict(head, quantity="trim_gain", value=g, note="")]
    return pd.DataFrame(rows)


def settle(t: np.ndarray, reading_c: np.ndarray, ramp: float, final: float, band: float) -> float:
    """Time after the ramp's end until the reading stays within band of its operating point's value
    (0 if already there); infinite if the run ends outside the band (a circuit stuck or still moving)."""
    outside = np.flatnonzero(np.abs(reading_c - final) > band)
    if len(outside) and outside[-1] == len(t) - 1:
        return float("inf")
    last = t[outside[-1]] if len(outside) else 0.0
    return max(0.0, float(last) - ramp)


def _read_startup(run) -> pd.DataFrame:
    corner, p = run.deck.corner, run.deck.params
    dc = {(int(i), int(j)): (float(a), float(b)) for i, j, a, b in DC.findall(run.log_path.read_text(errors="replace"))}
    rows = []
    for j, temp in enumerate(p["temps"]):
        for i, vdd in enumerate(p["vdds"]):
            if (i, j) not in dc:
                raise BenchError(f"no DC line at {vdd:g} V {temp:g} C {run.where()}")
            final = float(reading(p, *dc[(i, j)]))
            for k, ramp in enumerate(p["ramps"]):
                d = run.table(f"startup_{i}_{j}_{k}")
                t = d.iloc[:, 0].to_numpy()
                r = reading(p, d["v(vbe1)"].to_numpy(), d["v(vbe8)"].to_numpy())
                ts = settle(t, r, ramp, final, p["settle_band"])
                rows += [dict(corner=corner, vdd=vdd, temp=temp, ramp=ramp, quantity="settle", value=ts * 1e6),
                         dict(corner=corner, vdd=vdd, temp=temp, ramp=ramp, quantity="stuck", value=float(not np.isfinite(ts)))]
    return pd.DataFrame(rows)


READERS = {"pvt": _read_pvt, "mc": _read_mc, "startup": _read_startup}


# ---------------------------------------------------------------- datasheet lines, hand, plots
def _q(res, quantity: str, frame: str = "grid") -> pd.DataFrame:
    f = getattr(res, frame)
    part = f[f.quantity == quantity]
    return part.assign(value=part.value.astype(float))


def mc_spread(res) -> pd.DataFrame:
    """Per Monte Carlo condition and temperature: mean and sigma of the trimmed and untrimmed error."""
    out = []
    for q in ("trim_err", "raw_err"):
        part = _q(res, q, "mc")
        for (corner, vdd, note), sub in part.groupby(["corner", "vdd", "note"], sort=False):
            out.append(dict(quantity=q, corner=corner, vdd=vdd, at=note, mean=sub.value.mean(), sigma=sub.value.std(ddof=1)))
    return pd.DataFrame(out)


def notes(res) -> list[str]:
    p = res.block.params
    lines = ["", f"Conversion (the kit's ideal ADC, block.toml): mu = {p['alpha']:g} dV/(V + {p['alpha']:g} dV), "
             f"T = {p['a_scale']:g} mu {p['b_offset']:+g} C, V = V(VBE1), dV = V(VBE1) - V(VBE8). Trim: each part "
             f"(each corner, each Monte Carlo sample) is read at {p['t_trim']:g} C and {p['vnom']:g} V and its PTAT gain "
             "(alpha) is set so that it reads that temperature; kept over supply and temperature."]
    gains = _q(res, "trim_gain")
    if len(gains):
        lines += ["", f"Trim gains over the corners: {gains.value.min():.4f} to {gains.value.max():.4f}"
                  + (f"; over the Monte Carlo samples {(_q(res, 'trim_gain', 'mc').value).min():.4f} to "
                     f"{(_q(res, 'trim_gain', 'mc').value).max():.4f}" if len(res.mc) else "") + "."]
    spread = mc_spread(res) if len(res.mc) else pd.DataFrame()
    if len(spread):
        lines += ["", "Monte Carlo, mean and sigma of the error per temperature (the 3-sigma band the specification asks for: "
                  "|mean| + 3 sigma):", "", "| condition | error | temperature | mean [°C] | sigma [°C] | abs(mean) + 3 sigma [°C] |",
                  "| --- | --- | --- | --- | --- | --- |"]
        for r in spread.itertuples():
            lines.append(f"| {r.corner} {r.vdd:g} V | {'trimmed' if r.quantity == 'trim_err' else 'untrimmed'} | {r.at} | "
                         f"{r.mean:+.3f} | {r.sigma:.3f} | {abs(r.mean) + 3 * r.sigma:.3f} |")
    slope = _q(res, "slope", "mc") if len(res.mc) else pd.DataFrame()
    if len(slope):
        inside = (slope.value.abs() <= 2.0).mean()
        lines += ["", f"Delta V_BE slope with mismatch: {len(slope)} samples, "
                  f"{slope.value.min():.2f} to {slope.value.max():.2f} %, mean {slope.value.mean():.2f} %, sigma "
                  f"{slope.value.std():.2f} %; within 2 %: {100 * inside:.1f} % of the samples. The spread is the pnp card's "
                  "XTI mismatch (drawn with I_S), which a one-point trim cannot remove either: it is also most of the "
                  "trimmed error's spread (design.py xti_sigma)."]
    stuck = _q(res, "stuck")
    if len(stuck):
        lines += ["", f"Start-up: {len(stuck)} supply ramps over {stuck.corner.nunique()} corners; never settled "
                  f"within the run: {int(stuck.value.sum())}."]
    return lines


def hand(res, table: pd.DataFrame, build: Path) -> dict:
    """design.py's predictions beside the simulation at the nominal condition."""
    from . import design

    tech = design.calibrate(Path(build) / "design", res.netlist)
    pred = design.predict(tech)
    nom = res.block.nominal
    slope = _q(res, "slope")
    slope_tt = slope[(slope.corner == nom.corner) & (slope.vdd == nom.vdd)].value
    idd = _q(res, "idd")
    idd_nom = idd[(idd.corner == nom.corner) & (idd.vdd == nom.vdd) & (idd.temp == nom.temp)].value
    spread = mc_spread(res) if len(res.mc) else pd.DataFrame()
    raw_sigma = float(spread[(spread.quantity == "raw_err")].sigma.max()) if len(spread) else float("nan")
    return {
        "Delta V_BE slope above (k/q) ln 8 [%]": (pred["slope_excess_pct"], float(slope_tt.iloc[0]) if len(slope_tt) else float("nan")),
        "n from two ratios (8 and 2, 27 C)": (pred["n_fit"], float("nan")),
        "sigma of the legs' mismatch [%]": (pred["sigma_eps_pct"], float("nan")),
        "untrimmed error, 3 sigma [°C]": (pred["untrimmed_3sigma_C"], 3 * raw_sigma),
        "trimmed error, worst [°C]": (pred["trimmed_3sigma_C"], float(table.loc["trim_err", ["min", "max"]].abs().max())),
        "supply current [µA]": (pred["supply_current_uA"], float(idd_nom.iloc[0]) if len(idd_nom) else float("nan")),
        "alpha (conversion)": (pred["alpha"], res.block.params["alpha"]),
    }


def plots(res, outdir: Path) -> None:
    """error_vs_temperature.png: the reading's error against temperature, every corner (and supply) and
    every Monte Carlo sample, before and after the trim."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(2, 2, figsize=(12, 8), sharex=True)
    limits = {"raw_err": 5.0, "trim_err": 1.0}
    for col, q in enumerate(("raw_err", "trim_err")):
        g = _q(res, q)
        ax = axes[0, col]
        for (corner, vdd), sub in g.groupby(["corner", "vdd"], sort=False):
            sub = sub.sort_values("temp")
            ax.plot(sub.temp, sub.value, lw=0.6, alpha=0.6)
        ax.set_title(f"{'untrimmed' if q == 'raw_err' else 'trimmed at 27 C'}: {g.groupby(['corner', 'vdd']).ngroups} "
                     "corner x supply curves", fontsize=9)
        ax = axes[1, col]
        m = _q(res, q, "mc")
        if len(m):
            m = m.assign(t=m.note.str.extract(r"at (\S+) C")[0].astype(float))
            for (corner, vdd, s), sub in m.groupby(["corner", "vdd", "sample"], sort=False):
                sub = sub.sort_values("t")
                ax.plot(sub.t, sub.value, lw=0.4, alpha=0.4)
            ax.set_title(f"{'untrimmed' if q == 'raw_err' else 'trimmed'}: {m.groupby(['corner', 'vdd', 'sample']).ngroups} "
                         "Monte Carlo samples", fontsize=9)
        for a in (axes[0, col], axes[1, col]):
            for b in (-limits[q], limits[q]):
                a.axhline(b, color="r", lw=1)
            a.grid(True, lw=0.3)
            a.set_ylabel("reading - temperature [°C]")
        axes[1, col].set_xlabel("temperature [°C]")
    fig.suptitle("Temperature monitor: error of the kit's ideal ADC reading, limits in red")
    fig.savefig(Path(outdir) / "error_vs_temperature.png", dpi=110, bbox_inches="tight")
    plt.close(fig)
