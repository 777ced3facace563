"""The CTLE's benches and datasheet over corners and mismatch.

Stage 1: one ngspice process per model corner loops supply and temperature inside `.control`
(operating point, AC, .noise); corners run in parallel. Stage 2: a fixed-seed Monte Carlo at the
nominal condition and at the worst condition of the two corners the sweep shows worst; every sample
measures every row a sample can fail. Every figure is held against designs/ctle/spec.csv.
"""

from __future__ import annotations

import argparse
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.stats import beta

from . import BUILD, DESIGNS, design, eyebench, spec, startup
from .errors import BenchError
from .netlist import devices, width
from .ngspice import Deck, DeckRun, run_decks
from .xschem import netlist as xschem_netlist

BLOCK = DESIGNS / "ctle"
TOP = BLOCK / "ctle_top.sch"
SPEC = BLOCK / "spec.csv"
CORNERS = ("tt", "ff", "ss", "fs", "sf")  # in this kit fs = slow nfet / fast pfet, sf = fast nfet / slow pfet
NOMINAL = ("tt", 1.8, 27)
GM_TEMPS = (-40, 27, 125)
MC_COLUMNS = ["vos", "cmrr", "psrr", "dc_gain", "peaking", "idd", "noise"] + [f"gm_{k}" for k in range(len(GM_TEMPS))]
PER_CONDITION = ("current", "dc_gain", "peaking", "noise")  # rows the PVT sweep measures at every condition
TRANSIENT = ("startup", "eye_h")  # rows of the transient benches: PVT only, not simulated per mismatch sample
OFFSET_WINDOW = 3.0  # a sample passes the offset row if |V_os| <= 3 x the sigma limit


@dataclass(frozen=True)
class Plan:
    corners: tuple = CORNERS
    vdds: tuple = (1.62, 1.8, 1.98)
    temps: tuple = GM_TEMPS
    mc_samples: int = 200
    mc_worst: int = 2  # Monte Carlo also at the worst condition of this many corners
    seed: int = 20261216
    points_per_decade: int = 20
    startup_corners: tuple | None = None  # None: every corner; (): none
    startup_vdds: tuple = (1.62, 1.8, 1.98)  # final supply of the ramps
    startup_temps: tuple = GM_TEMPS
    ramps: tuple = startup.RAMPS
    eye_points: tuple | None = None  # (corner, vdd, temp) conditions of the eye; None: every condition; (): none

    @property
    def conditions(self) -> int:
        return len(self.corners) * len(self.vdds) * len(self.temps)

    @property
    def startup_at(self) -> tuple:
        return self.corners if self.startup_corners is None else self.startup_corners

    @property
    def eye_at(self) -> tuple:
        if self.eye_points is not None:
            return self.eye_points
        return tuple((c, v, t) for c in self.corners for v in self.vdds for t in self.temps)


FULL = Plan()
EXTREMES = (NOMINAL, ("ss", 1.62, 125), ("ff", 1.98, -40))
# after layout: the R+C netlist at tt and the two extreme corners over supply and temperature, a
# 30-sample Monte Carlo at the nominal condition, start-up at the extremes, the eye at EXTREMES
POST = Plan(corners=("tt", "ss", "ff"), mc_samples=30, mc_worst=0, points_per_decade=10,
            startup_corners=("tt", "ss", "ff"), startup_vdds=(1.62, 1.98), startup_temps=(-40, 125),
            ramps=(1e-9, 1e-3), eye_points=EXTREMES)
SHORT = Plan(mc_samples=30, points_per_decade=10, startup_corners=("tt", "ss", "ff"), startup_vdds=(1.62, 1.98),
             startup_temps=(-40, 125), ramps=(1e-9, 1e-3), eye_points=EXTREMES)


@dataclass
class Results:
    plan: Plan
    netlist: Path
    pvt: pd.DataFrame  # one row per (corner, vdd, temp)
    mc: pd.DataFrame  # one row per sample and Monte Carlo condition
    startup: pd.DataFrame  # one row per (corner, vdd, temp, ramp)
    eye: pd.DataFrame  # one row per eye condition
    bode: dict = field(default_factory=dict)  # (corner, vdd, temp) -> DataFrame(frequency, hdb)
    waves: dict = field(default_factory=dict)  # (corner, vdd, temp) -> eye waveforms and measurements
    area: tuple | None = None  # (mm2, where): the layout's bounding box; None: device sum of the netlist

    @property
    def area_mm2(self) -> tuple:
        return self.area if self.area is not None else (device_area_mm2(self.netlist), "device sizes of the netlist")


def probes(netlist: Path) -> dict:
    """Where the benches look inside the top cell (X1): one input-pair device for g_m, and the Vittoz
    node vr for start-up. In the schematic netlist by hierarchy; in an extracted netlist (flat, nets
    named by the layout's labels) the first nfet whose gate is on INP."""
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt ctle ", text, re.MULTILINE | re.IGNORECASE):
        return dict(gm_device="m.x1.xcore.xm1.msky130_fd_pr__nfet_01v8", vr_node="x1.xbias.vr")
    for card in text.splitlines():
        words = card.split()
        if len(words) >= 6 and words[5] == "sky130_fd_pr__nfet_01v8" and re.fullmatch(r"INP(\.t\d+)?", words[2]):
            return dict(gm_device=f"m.x1.{words[0].lower()}.msky130_fd_pr__nfet_01v8", vr_node="x1.vr")
    raise BenchError(f"{netlist}: no input-pair device (an nfet gated by INP) to probe")


def _common(netlist: Path, plan: Plan) -> dict:
    return dict(netlist=netlist, **probes(netlist), vicm=design.VICM, cload=design.CLOAD, f_dc=1e3, f_nyq=design.F_NYQ,
                f_noise_lo=design.NOISE_BAND[0], f_noise_hi=design.NOISE_BAND[1],
                points_per_decade=plan.points_per_decade)


def pvt_decks(plan: Plan, netlist: Path, vdds=None, temps=None, corners=None, prefix="pvt") -> list[Deck]:
    return [Deck(f"{prefix}_{c}", "ctle_pvt.spice.j2", c, dict(
        vdds=list(vdds or plan.vdds), temps=list(temps or plan.temps), f_stop=1e10, **_common(netlist, plan)))
        for c in (corners or plan.corners)]


def mc_deck(plan: Plan, netlist: Path, condition: tuple, name: str) -> Deck:
    corner, vdd, temp = condition
    return Deck(name, "ctle_mc.spice.j2", corner + "_mm", dict(
        vdd=vdd, temp=temp, seed=plan.seed, samples=plan.mc_samples, gm_temps=list(GM_TEMPS),
        **{**_common(netlist, plan), "points_per_decade": 10}))


def _read_pvt(run: DeckRun, corner: str, plan: Plan, bode: dict) -> list[dict]:
    rows = []
    for j, temp in enumerate(plan.temps):
        for i, vdd in enumerate(plan.vdds):
            q = lambda name: run.scalar(f"{name}_{i}_{j}")  # noqa: E731
            h0 = q("h0")
            curve = run.table(f"bode_{i}_{j}")
            bode[(corner, vdd, temp)] = curve
            rows.append(dict(corner=corner, vdd=vdd, temp=temp, current=q("idd") * 1e3, dc_gain=h0,
                             peaking=q("hnyq") - h0, noise=q("noise") * 1e3, gm=q("gm"), vocm=q("vocm"),
                             f_peak=float(curve.frequency[curve.hdb.idxmax()])))
    return rows


def _mc_frame(run: DeckRun, condition: tuple, samples: int) -> pd.DataFrame:
    mc = run.samples("mc", MC_COLUMNS)
    if len(mc) != samples:
        raise BenchError(f"Monte Carlo wrote {len(mc)} of {samples} samples {run.where()}")
    gm = mc[[f"gm_{k}" for k in range(len(GM_TEMPS))]].to_numpy(float)
    return mc.assign(corner=condition[0], vdd=condition[1], temp=condition[2], vos=mc.vos * 1e3,
                     current=mc.idd * 1e3, noise=mc.noise * 1e3, offset=mc.vos * 1e3,
                     gm_spread=100 * (gm.max(1) - gm.min(1)) / (gm.max(1) + gm.min(1)))


def worst_conditions(pvt: pd.DataFrame, count: int) -> list[tuple]:
    """The worst condition of each corner (least margin, relative to the limit's scale, over the rows
    measured at every condition); the `count` corners whose worst is worst, nominal corner excluded."""
    table = spec.load(SPEC)
    scores = []
    for _, row in pvt.iterrows():
        margins = []
        for key in PER_CONDITION:
            limit = spec.parse_limit(table.loc[key, "limit"])
            scale = (limit.hi - limit.lo) if np.isfinite(limit.hi - limit.lo) else max(abs(limit.lo), abs(limit.hi) if np.isfinite(limit.hi) else 0, 1.0)
            margins.append(limit.margin(row[key]) / scale)
        scores.append(min(margins))
    scored = pvt.assign(score=scores).sort_values("score")
    per_corner = scored.groupby("corner", sort=False).head(1)
    picked = per_corner[per_corner.corner != NOMINAL[0]].head(count)
    return [(r.corner, float(r.vdd), float(r.temp)) for r in picked.itertuples()]


def simulate(plan: Plan = FULL, build: Path = BUILD / "ctle", netlist: Path | None = None,
             label: str = "ctle") -> Results:
    build = Path(build)
    netlist = Path(netlist) if netlist else xschem_netlist(TOP, build / "netlists")
    common = _common(netlist, plan)
    su_vdds, su_temps = plan.startup_vdds, plan.startup_temps
    first = (pvt_decks(plan, netlist) + startup.decks(plan.startup_at, su_vdds, su_temps, plan.ramps, common)
             + eyebench.decks(plan.eye_at, common))
    runs = run_decks(first, build, label=label, progress={
        "condition": plan.conditions, "ramp": len(plan.startup_at) * len(su_vdds) * len(su_temps) * len(plan.ramps),
        "eye": len(plan.eye_at)})
    bode: dict = {}
    waves: dict = {}
    pvt = pd.DataFrame([row for c in plan.corners for row in _read_pvt(runs[f"pvt_{c}"], c, plan, bode)])
    su = pd.concat([pd.DataFrame(columns=["corner", "vdd", "temp", "ramp", "settle_us", "stuck"])]
                   + [startup.read(runs[f"startup_{c}"], c, su_vdds, su_temps, plan.ramps) for c in plan.startup_at],
                   ignore_index=True)
    eyes = pd.concat([pd.DataFrame(columns=["corner", "vdd", "temp", "eye_h"])]
                     + [eyebench.read(runs[f"eye_{c}"], c, waves) for c in dict.fromkeys(c for c, _, _ in plan.eye_at)],
                     ignore_index=True)
    conditions = [NOMINAL] + worst_conditions(pvt, plan.mc_worst)
    mc_runs = run_decks([mc_deck(plan, netlist, c, f"mc_{k}") for k, c in enumerate(conditions)], build,
                        progress={"sample": plan.mc_samples * len(conditions)}, label=label)
    mc = pd.concat([_mc_frame(mc_runs[f"mc_{k}"], c, plan.mc_samples) for k, c in enumerate(conditions)],
                   ignore_index=True)
    return Results(plan, netlist, pvt, mc, su, eyes, bode, waves)


def device_area_mm2(netlist: Path) -> float:
    """Sum of drawn device areas W L m over the netlist's sky130 devices (um^2 -> mm^2)."""
    return sum(width(d) * d["L"] * d.get("m", 1.0) for d in devices(netlist)) * 1e-6


def _where(corner, vdd, temp) -> str:
    return f"{corner} {vdd:g} V {temp:g} C"


def _is_nominal(frame: pd.DataFrame) -> pd.Series:
    return (frame.corner == NOMINAL[0]) & (frame.vdd == NOMINAL[1]) & (frame.temp == NOMINAL[2])


def sample_passes(mc: pd.DataFrame, table: pd.DataFrame, area: float) -> pd.DataFrame:
    """Per Monte Carlo sample and spec row: does the sample pass it? (area: one value for all)."""
    out = {}
    for key in table.index:
        limit = spec.parse_limit(table.loc[key, "limit"])
        if key in TRANSIENT:
            continue
        if key == "offset_sigma":
            out[key] = mc.vos.abs() <= OFFSET_WINDOW * limit.hi
        elif key == "area":
            out[key] = pd.Series(limit.holds(area), index=mc.index)
        else:
            out[key] = mc[key].map(limit.holds)
    return pd.DataFrame(out)


def clopper_pearson(passed: int, total: int, level: float = 0.95) -> tuple[float, float]:
    a = (1 - level) / 2
    lo = 0.0 if passed == 0 else float(beta.ppf(a, passed, total - passed + 1))
    hi = 1.0 if passed == total else float(beta.ppf(1 - a, passed + 1, total - passed))
    return lo, hi


def figures(res: Results) -> pd.DataFrame:
    """Per spec row: min, typ, max over every condition and sample, the yield (worst Monte Carlo
    condition), pass (every condition and every sample inside the limit) and the worst condition."""
    table = spec.load(SPEC)
    pvt, mc = res.pvt, res.mc
    if not _is_nominal(pvt).any():
        raise BenchError(f"the plan does not simulate the nominal condition {NOMINAL}")
    area, area_where = res.area_mm2
    passes = sample_passes(mc, table, area)
    groups = list(mc.groupby(["corner", "vdd", "temp"], sort=False).groups.items())
    rows = []
    for key, row in table.iterrows():
        limit = spec.parse_limit(row.limit)
        values, wheres = [], []  # every value this row takes, with where it was taken
        if key in TRANSIENT:
            frame = startup.worst_per_condition(res.startup) if key == "startup" else res.eye
            values = np.asarray(frame[key], float)
            wheres = [_where(r.corner, r.vdd, r.temp) for r in frame.itertuples()]
            nominal = frame.loc[_is_nominal(frame), key].astype(float)
            # the short form skips the nominal point: typ is then the median over the tt conditions
            typ = float(nominal.iloc[0]) if len(nominal) else float(frame.loc[frame.corner == NOMINAL[0], key].astype(float).median())
            worst = int(np.argmin([limit.margin(v) for v in values]))
            rows.append(dict(key=key, figure=row.figure, brief=row.brief, limit=row.limit, unit=row.unit,
                             min=values.min(), typ=typ, max=values.max(), yield_=float("nan"),
                             yield_ci=(float("nan"), float("nan")),
                             passed=bool(all(limit.holds(v) for v in values)), worst_condition=wheres[worst]))
            continue
        if key in PER_CONDITION:
            values += list(pvt[key])
            wheres += [_where(r.corner, r.vdd, r.temp) for r in pvt.itertuples()]
            typ = float(pvt.loc[_is_nominal(pvt), key].iloc[0])
        if key == "gm_spread":
            for (corner, vdd), part in pvt.groupby(["corner", "vdd"], sort=False):
                g = part.gm.to_numpy(float)
                values.append(100 * (g.max() - g.min()) / (g.max() + g.min()))
                wheres.append(f"{corner} {vdd:g} V over {min(part.temp):g}..{max(part.temp):g} C")
            typ = values[[w.startswith(f"{NOMINAL[0]} {NOMINAL[1]:g} V") for w in wheres].index(True)]
        if key == "offset_sigma":
            for cond, index in groups:
                values.append(float(mc.loc[index, "vos"].std(ddof=1)))
                wheres.append(f"{_where(*cond)} mismatch")
            typ = values[0]
        elif key == "area":
            values, wheres, typ = [area], [area_where], area
        else:
            column = key
            for cond, index in groups:
                values += list(mc.loc[index, column])
                wheres += [f"{_where(*cond)} sample {int(s)}" for s in mc.loc[index, "sample"]]
            if key in ("cmrr", "psrr"):
                typ = float(mc.loc[groups[0][1], column].median())
        values = np.asarray(values, float)
        worst = int(np.argmin([limit.margin(v) for v in values]))
        yields = [passes.loc[index, key].mean() for _, index in groups]
        k = int(np.argmin(yields))
        n_pass, n_total = int(passes.loc[groups[k][1], key].sum()), len(groups[k][1])
        rows.append(dict(key=key, figure=row.figure, brief=row.brief, limit=row.limit, unit=row.unit,
                         min=values.min(), typ=typ, max=values.max(), yield_=n_pass / n_total,
                         yield_ci=clopper_pearson(n_pass, n_total),
                         passed=bool(all(limit.holds(v) for v in values) and n_pass == n_total),
                         worst_condition=wheres[worst]))
    out = pd.DataFrame(rows).rename(columns={"passed": "pass", "yield_": "yield"}).set_index("key", drop=False)
    out.attrs["overall"] = overall_yield(mc, passes)
    return out


def failures_by_corner(res: Results) -> dict[str, set]:
    """The spec rows that fail, per model corner: every PVT condition of the corner and every Monte
    Carlo condition run at it."""
    table = spec.load(SPEC)
    limit = {key: spec.parse_limit(table.loc[key, "limit"]) for key in table.index}
    out: dict[str, set] = {c: set() for c in res.pvt.corner.unique()}
    for r in res.pvt.itertuples():
        out[r.corner] |= {key for key in PER_CONDITION if not limit[key].holds(getattr(r, key))}
    for (corner, _), part in res.pvt.groupby(["corner", "vdd"]):
        g = part.gm.to_numpy(float)
        if not limit["gm_spread"].holds(100 * (g.max() - g.min()) / (g.max() + g.min())):
            out[corner].add("gm_spread")
    for key, frame in (("startup", startup.worst_per_condition(res.startup)), ("eye_h", res.eye)):
        for r in frame.itertuples():
            if not limit[key].holds(getattr(r, key)):
                out.setdefault(r.corner, set()).add(key)
    passes = sample_passes(res.mc, table, res.area_mm2[0])
    for (corner, _, _), index in res.mc.groupby(["corner", "vdd", "temp"]).groups.items():
        out.setdefault(corner, set())
        out[corner] |= {key for key in passes.columns if key != "offset_sigma" and not passes.loc[index, key].all()}
        if not limit["offset_sigma"].holds(float(res.mc.loc[index, "vos"].std(ddof=1))):
            out[corner].add("offset_sigma")
    return out


def overall_yield(mc: pd.DataFrame, passes: pd.DataFrame) -> list[dict]:
    """Per Monte Carlo condition: the samples that pass EVERY row, with a 95 % interval."""
    out = []
    for cond, index in mc.groupby(["corner", "vdd", "temp"], sort=False).groups.items():
        every = passes.loc[index].all(axis=1)
        lo, hi = clopper_pearson(int(every.sum()), len(every))
        out.append(dict(condition=_where(*cond), passed=int(every.sum()), samples=len(every), lo=lo, hi=hi))
    return out


# ------------------------------------------------------------------ outputs
CSV_COLUMNS = ["figure", "brief", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]


def write_datasheet(res: Results, table: pd.DataFrame, csv: Path, markdown: Path | None, hand: dict | None = None,
                    post: list | None = None, post_table: pd.DataFrame | None = None) -> None:
    """post: the markdown lines of the post-layout section; post_table: its figures (CSV columns post_*)."""
    csv.parent.mkdir(parents=True, exist_ok=True)
    if post_table is not None:
        from .postlayout import POST_COLUMNS, merged
        merged(table, post_table)[CSV_COLUMNS + list(POST_COLUMNS.values())].to_csv(csv, index=False, float_format="%.6g")
    else:
        table[CSV_COLUMNS].to_csv(csv, index=False, float_format="%.6g")
    if markdown is None:
        return
    p = res.plan
    mc_conditions = ", ".join(o["condition"] for o in table.attrs["overall"])
    lines = [
        "# CTLE datasheet",
        "",
        f"Written by `make datasheet` from `designs/ctle/ctle_top.sch` (CTLE core and Vittoz bias). "
        f"Model corners {', '.join(p.corners)} (in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` "
        f"the fast-nfet/slow-pfet one); supply {', '.join(f'{v:g}' for v in p.vdds)} V; temperature "
        f"{', '.join(f'{t:g}' for t in p.temps)} C: {p.conditions} conditions. typ at {NOMINAL[0]}, {NOMINAL[1]} V, "
        f"{NOMINAL[2]} C. Mismatch: {p.mc_samples} samples (seed {p.seed}) at each of {mc_conditions}. "
        "min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, "
        "with its 95 % interval; pass needs every condition and every sample inside the limit. A sample "
        f"passes the offset row if |V_os| <= {OFFSET_WINDOW:g} x the sigma limit. The limit is the one held; the "
        "brief's figure stands beside it (revisions and reasons: spec.csv).",
        "",
        "| figure | brief | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for _, r in table.iterrows():
        lo, hi = r.yield_ci
        y = "PVT only" if np.isnan(r["yield"]) else f"{100 * r['yield']:.1f} % ({100 * lo:.1f}-{100 * hi:.1f})"
        lines.append(f"| {r.figure} | {r.brief} | {r.limit} | {r.unit} | {r['min']:.4g} | {r.typ:.4g} | {r['max']:.4g} | "
                     f"{y} | {'yes' if r['pass'] else 'NO'} | {r.worst_condition} |")
    lines += ["", "Yield over every row a sample is simulated for (all but start-up and the eye, which are "
              "transient benches run over PVT without mismatch):", ""]
    for o in table.attrs["overall"]:
        lines.append(f"- {o['condition']}: {o['passed']}/{o['samples']} = {100 * o['passed'] / o['samples']:.1f} % "
                     f"(95 % CI {100 * o['lo']:.1f}-{100 * o['hi']:.1f} %)")
    e = res.eye
    en = e[_is_nominal(e)]
    if len(en):
        en = en.iloc[0]
        lines += ["", f"What the CTLE buys (PRBS7 through the 10 dB channel, nominal condition): horizontal opening "
                  f"{en.channel_h:.0f} % UI and vertical {en.channel_v:.1f} mV at the channel's output, "
                  f"{en.eye_h:.0f} % UI and {en.eye_v:.1f} mV after the CTLE; over {len(e)} conditions the channel "
                  f"alone gives {e.channel_h.min():.0f}-{e.channel_h.max():.0f} % UI, with the CTLE "
                  f"{e.eye_h.min():.0f}-{e.eye_h.max():.0f} % UI."]
    s_su = res.startup
    lines += ["", f"Start-up: {len(s_su)} supply ramps ({', '.join(f'{r:g}' for r in p.ramps)} s) over "
              f"{len(set(s_su.corner))} corners; stuck in the zero-current state: {int(s_su.stuck.sum())}."]
    nom = res.pvt[_is_nominal(res.pvt)].iloc[0]
    lines += ["", f"Peak of the transfer at the nominal condition: {nom.f_peak / 1e9:.2f} GHz; output common mode "
              f"{nom.vocm:.3f} V."]
    if post:
        lines += ["", *post]
    if hand:
        lines += ["", "## Hand analysis (src/bencheye/design.py) against simulation, nominal condition", "",
                  "| quantity | hand | simulated |", "| --- | --- | --- |"]
        for name, (h, s) in hand.items():
            lines.append(f"| {name} | {h:.4g} | {'-' if np.isnan(s) else f'{s:.4g}'} |")
    markdown.write_text("\n".join(lines) + "\n")


def plots(res: Results, table: pd.DataFrame, outdir: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for cond, curve in res.bode.items():
        bold = cond == NOMINAL
        ax.semilogx(curve.frequency, curve.hdb, lw=2.0 if bold else 0.6, color="k" if bold else None,
                    alpha=1.0 if bold else 0.6, label=_where(*cond) if bold else None)
    ax.axvline(design.F_NYQ, color="r", ls=":", lw=1, label="500 MHz")
    ax.set(xlabel="frequency [Hz]", ylabel="|V(outp,outn)/V_id| [dB]", title=f"CTLE, {len(res.bode)} conditions")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    fig.savefig(outdir / "bode.png", dpi=120, bbox_inches="tight")
    plt.close(fig)

    spec_table = spec.load(SPEC)
    keys = [k for k in spec_table.index if k != "area" and k not in TRANSIENT]
    fig, axes = plt.subplots(2, 4, figsize=(14, 6))
    for ax, key in zip(axes.flat, keys):
        column = "vos" if key == "offset_sigma" else key
        for cond, part in res.mc.groupby(["corner", "vdd", "temp"], sort=False):
            ax.hist(part[column], bins=20, alpha=0.5, label=_where(*cond))
        limit = spec.parse_limit(spec_table.loc[key, "limit"])
        bounds = (-OFFSET_WINDOW * limit.hi, OFFSET_WINDOW * limit.hi) if key == "offset_sigma" else (limit.lo, limit.hi)
        for b in bounds:
            if np.isfinite(b):
                ax.axvline(b, color="r", lw=1.5)
        unit = "mV" if key == "offset_sigma" else spec_table.loc[key, "unit"]
        ax.set_title(f"{spec_table.loc[key, 'figure']} [{unit}]", fontsize=8)
    axes.flat[0].legend(fontsize=6)
    fig.suptitle("Monte Carlo per row, limit in red (offset: +-3 x the sigma limit)")
    fig.savefig(outdir / "mc_histograms.png", dpi=110, bbox_inches="tight")
    plt.close(fig)
    if NOMINAL in res.waves:
        eyebench.save_plot(res.waves, NOMINAL, outdir / "eye.png")


def hand_vs_sim(res: Results, table: pd.DataFrame, build: Path) -> dict:
    tech = design.calibrate(build / "design")
    pred = design.predict(tech, design.size(tech))
    nom = res.pvt[_is_nominal(res.pvt)].iloc[0]
    return {
        "DC gain [dB]": (pred["dc_gain_db"], nom.dc_gain),
        "peaking [dB]": (pred["peaking_db"], nom.peaking),
        "pair gm [mS]": (pred["gm"] * 1e3, nom.gm * 1e3),
        "input noise [mVrms]": (pred["noise_vrms"] * 1e3, nom.noise),
        "offset sigma [mV]": (pred["offset_sigma"] * 1e3, table.loc["offset_sigma", "typ"]),
        "core current floor [mA]": (pred["current_floor"] * 1e3, float("nan")),
        "tail current, each [mA]": (pred["i_tail"] * 1e3, float("nan")),
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="CTLE datasheet over corners, supply, temperature and mismatch")
    parser.add_argument("--samples", type=int, default=FULL.mc_samples)
    parser.add_argument("--build", type=Path, default=BUILD / "ctle")
    parser.add_argument("--markdown", type=Path, default=None, help="also write the committed datasheet here")
    parser.add_argument("--signoff", type=Path, default=None, help="also lay out, extract and re-run (reports/signoff.md)")
    args = parser.parse_args(argv)
    start = time.time()
    try:
        res = simulate(replace(FULL, mc_samples=args.samples), args.build)
        table = figures(res)
        hand = hand_vs_sim(res, table, args.build) if args.markdown else None
        post_lines, post = None, None
        if args.signoff:
            from . import postlayout
            built, post_res = postlayout.run()
            post = figures(post_res)
            post_lines = postlayout.section(built, post_res, table, post)
            postlayout.write_signoff(built, post_res, table, post, args.signoff)
        write_datasheet(res, table, args.build / "datasheet.csv", args.markdown, hand, post_lines, post)
        plots(res, table, args.build)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    with pd.option_context("display.width", 220):
        print(table[["figure", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]].to_string(index=False))
    for o in table.attrs["overall"]:
        print(f"yield over every row at {o['condition']}: {o['passed']}/{o['samples']} "
              f"(95 % CI {100 * o['lo']:.1f}-{100 * o['hi']:.1f} %)")
    print(f"{int(table['pass'].sum())} of {len(table)} rows pass; {time.time() - start:.0f} s; {args.build / 'datasheet.csv'}")
    if post is not None:
        print(f"after layout: {int(post['pass'].sum())} of {len(post)} rows pass ({args.signoff})")
        return 0 if table["pass"].all() and post["pass"].all() else 1
    return 0 if table["pass"].all() else 1


if __name__ == "__main__":
    sys.exit(main())
