"""The CTLE's benches and datasheet: one ngspice process per model corner (supply and temperature
looped inside), one fixed-seed Monte Carlo deck, every figure held against designs/ctle/spec.csv."""

from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import BUILD, DESIGNS, design, spec
from .errors import BenchError
from .netlist import devices
from .ngspice import Deck, DeckRun, run_decks
from .xschem import netlist as xschem_netlist

BLOCK = DESIGNS / "ctle"
TOP = BLOCK / "ctle_top.sch"
SPEC = BLOCK / "spec.csv"
NOMINAL = ("tt", 1.8, 27)
MC_COLUMNS = ["vos", "cmrr", "psrr", "a0", "peaking", "idd"]


@dataclass(frozen=True)
class Plan:
    corners: tuple = ("tt",)
    vdds: tuple = (1.8,)
    temps: tuple = (-40, 27, 125)
    mc_samples: int = 200
    mc_corner: str = "tt"
    seed: int = 20261216
    points_per_decade: int = 20


@dataclass
class Results:
    plan: Plan
    netlist: Path
    pvt: pd.DataFrame  # one row per (corner, vdd, temp)
    mc: pd.DataFrame  # one row per sample
    bode: dict = field(default_factory=dict)  # (corner, vdd, temp) -> DataFrame(frequency, hdb)


def bench_params(netlist: Path) -> dict:
    return dict(netlist=netlist, vicm=design.VICM, cload=design.CLOAD, f_dc=1e3, f_nyq=design.F_NYQ)


def decks(plan: Plan, netlist: Path) -> list[Deck]:
    common = bench_params(netlist)
    out = [Deck(f"pvt_{c}", "ctle_pvt.spice.j2", c, dict(
        vdds=list(plan.vdds), temps=list(plan.temps), points_per_decade=plan.points_per_decade,
        f_stop=1e10, f_noise_lo=design.NOISE_BAND[0], f_noise_hi=design.NOISE_BAND[1], **common))
        for c in plan.corners]
    out.append(Deck(f"mc_{plan.mc_corner}", "ctle_mc.spice.j2", plan.mc_corner + "_mm", dict(
        vdd=NOMINAL[1], temp=NOMINAL[2], seed=plan.seed, samples=plan.mc_samples,
        points_per_decade=10, **common)))
    return out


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


def simulate(plan: Plan = Plan(), build: Path = BUILD / "ctle", netlist: Path | None = None) -> Results:
    build = Path(build)
    netlist = Path(netlist) if netlist else xschem_netlist(TOP, build / "netlists")
    return results_from_runs(plan, netlist, run_decks(decks(plan, netlist), build))


def results_from_runs(plan: Plan, netlist: Path, runs: dict[str, DeckRun]) -> Results:
    bode: dict = {}
    pvt = [row for c in plan.corners for row in _read_pvt(runs[f"pvt_{c}"], c, plan, bode)]
    mc_run = runs[f"mc_{plan.mc_corner}"]
    mc = mc_run.samples("mc", MC_COLUMNS)
    if len(mc) != plan.mc_samples:
        raise BenchError(f"Monte Carlo wrote {len(mc)} of {plan.mc_samples} samples {mc_run.where()}")
    return Results(plan, netlist, pd.DataFrame(pvt), mc, bode)


def device_area_mm2(netlist: Path) -> float:
    """Sum of drawn device areas W L m over the netlist's sky130 devices (um^2 -> mm^2)."""
    total = sum(d["W"] * d["L"] * d.get("m", 1.0) for d in devices(netlist))
    return total * 1e-6


def _condition(row) -> str:
    return f"{row.corner} {row.vdd:g} V {row.temp:g} C"


def figures(res: Results) -> pd.DataFrame:
    """Per spec row: min, typ, max over what was simulated and the condition of the worst value."""
    table = spec.load(SPEC)
    pvt = res.pvt
    nominal = pvt[(pvt.corner == NOMINAL[0]) & (pvt.vdd == NOMINAL[1]) & (pvt.temp == NOMINAL[2])]
    if nominal.empty:
        raise BenchError(f"the plan does not simulate the nominal condition {NOMINAL}")
    out = {}

    def per_condition(key: str, column: str):
        values = pvt[column].to_numpy(float)
        limit = spec.parse_limit(table.loc[key, "limit"])
        worst = int(np.argmin([limit.margin(v) for v in values]))
        out[key] = dict(min=values.min(), typ=float(nominal[column].iloc[0]), max=values.max(),
                        worst_condition=_condition(pvt.iloc[worst]), values=values)

    for key, column in (("current", "current"), ("dc_gain", "dc_gain"), ("peaking", "peaking"), ("noise", "noise")):
        per_condition(key, column)
    spreads = []
    for (corner, vdd), part in pvt.groupby(["corner", "vdd"]):
        gm = part.gm.to_numpy(float)
        spreads.append(dict(corner=corner, vdd=vdd, temp=float("nan"), spread=100 * (gm.max() - gm.min()) / (gm.max() + gm.min())))
    spreads = pd.DataFrame(spreads)
    typ = spreads[(spreads.corner == NOMINAL[0]) & (spreads.vdd == NOMINAL[1])].spread
    worst = spreads.iloc[int(spreads.spread.argmax())]
    out["gm_spread"] = dict(min=spreads.spread.min(), typ=float(typ.iloc[0]), max=spreads.spread.max(),
                            worst_condition=f"{worst.corner} {worst.vdd:g} V over {min(res.plan.temps)}..{max(res.plan.temps)} C",
                            values=spreads.spread.to_numpy())
    mc_where = f"{res.plan.mc_corner}_mm {NOMINAL[1]:g} V {NOMINAL[2]:g} C, {len(res.mc)} samples"
    sigma = float(res.mc.vos.std(ddof=1) * 1e3)
    out["offset_sigma"] = dict(min=sigma, typ=sigma, max=sigma, worst_condition=mc_where, values=np.array([sigma]))
    for key in ("cmrr", "psrr"):
        v = res.mc[key].to_numpy(float)
        out[key] = dict(min=v.min(), typ=float(np.median(v)), max=v.max(),
                        worst_condition=f"sample {int(res.mc['sample'].iloc[int(v.argmin())])} of {mc_where}", values=v)
    area = device_area_mm2(res.netlist)
    out["area"] = dict(min=area, typ=area, max=area, worst_condition="device sizes of the netlist", values=np.array([area]))

    rows = []
    for key, row in table.iterrows():
        f = out[key]
        limit = spec.parse_limit(row.limit)
        rows.append(dict(key=key, figure=row.figure, brief=row.brief, limit=row.limit, unit=row.unit,
                         min=f["min"], typ=f["typ"], max=f["max"],
                         passed=bool(all(limit.holds(v) for v in f["values"])),
                         worst_condition=f["worst_condition"]))
    return pd.DataFrame(rows).rename(columns={"passed": "pass"}).set_index("key", drop=False)


# ------------------------------------------------------------------ outputs
def write_datasheet(res: Results, table: pd.DataFrame, csv: Path, markdown: Path | None, hand: dict | None = None) -> None:
    csv.parent.mkdir(parents=True, exist_ok=True)
    columns = ["figure", "brief", "limit", "unit", "min", "typ", "max", "pass", "worst_condition"]
    table[columns].to_csv(csv, index=False)
    if markdown is None:
        return
    p = res.plan
    lines = [
        "# CTLE datasheet",
        "",
        f"Written by `make datasheet` from `designs/ctle/ctle_top.sch` (CTLE core and Vittoz bias). "
        f"Corners {', '.join(p.corners)}; supply {', '.join(f'{v:g}' for v in p.vdds)} V; "
        f"temperature {', '.join(f'{t:g}' for t in p.temps)} C; typ at {NOMINAL[0]}, {NOMINAL[1]} V, {NOMINAL[2]} C. "
        f"Mismatch: {p.mc_samples} samples of {p.mc_corner}_mm, seed {p.seed}. "
        "The limit is the one held; the brief's figure stands beside it (revisions and reasons: spec.csv).",
        "",
        "| figure | brief | limit | unit | min | typ | max | pass | worst condition |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for _, r in table.iterrows():
        lines.append(f"| {r.figure} | {r.brief} | {r.limit} | {r.unit} | {r['min']:.4g} | {r.typ:.4g} | {r['max']:.4g} | "
                     f"{'yes' if r['pass'] else 'NO'} | {r.worst_condition} |")
    nom = res.pvt[(res.pvt.corner == NOMINAL[0]) & (res.pvt.vdd == NOMINAL[1]) & (res.pvt.temp == NOMINAL[2])].iloc[0]
    lines += ["", f"Peak of the transfer at the nominal condition: {nom.f_peak / 1e9:.2f} GHz; output common mode "
              f"{nom.vocm:.3f} V."]
    if hand:
        lines += ["", "## Hand analysis (src/bencheye/design.py) against simulation, nominal condition", "",
                  "| quantity | hand | simulated |", "| --- | --- | --- |"]
        for name, (h, s) in hand.items():
            lines.append(f"| {name} | {h:.4g} | {'-' if np.isnan(s) else f'{s:.4g}'} |")
    markdown.write_text("\n".join(lines) + "\n")


def bode_plot(res: Results, path: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    for cond, curve in res.bode.items():
        bold = cond == NOMINAL
        ax.semilogx(curve.frequency, curve.hdb, lw=2.0 if bold else 0.6, color="k" if bold else None,
                    alpha=1.0 if bold else 0.6, label=f"{cond[0]} {cond[1]:g} V {cond[2]:g} C" if bold else None)
    ax.axvline(design.F_NYQ, color="r", ls=":", lw=1, label="500 MHz")
    ax.set(xlabel="frequency [Hz]", ylabel="|V(outp,outn)/V_id| [dB]", title=f"CTLE, {len(res.bode)} conditions")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(fig)


def hand_vs_sim(res: Results, table: pd.DataFrame, build: Path) -> dict:
    tech = design.calibrate(build / "design")
    pred = design.predict(tech, design.size(tech))
    nom = res.pvt[(res.pvt.corner == NOMINAL[0]) & (res.pvt.vdd == NOMINAL[1]) & (res.pvt.temp == NOMINAL[2])].iloc[0]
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
    parser = argparse.ArgumentParser(description="CTLE datasheet")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--build", type=Path, default=BUILD / "ctle")
    parser.add_argument("--markdown", type=Path, default=None)
    args = parser.parse_args(argv)
    start = time.time()
    try:
        res = simulate(Plan(mc_samples=args.samples), args.build)
        table = figures(res)
        hand = hand_vs_sim(res, table, args.build) if args.markdown else None
        write_datasheet(res, table, args.build / "datasheet.csv", args.markdown, hand)
        bode_plot(res, args.build / "bode.png")
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    with pd.option_context("display.width", 200):
        print(table[["figure", "brief", "limit", "unit", "min", "typ", "max", "pass"]].to_string(index=False))
    print(f"{int(table['pass'].sum())} of {len(table)} rows pass; {time.time() - start:.0f} s; {args.build / 'datasheet.csv'}")
    return 0 if table["pass"].all() else 1


if __name__ == "__main__":
    sys.exit(main())
