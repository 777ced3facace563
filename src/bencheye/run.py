"""The engine: any block's benches over a plan, in two stages.

Stage 1: every grid bench, one ngspice process per model corner (supply, temperature and the bench's
axis looped inside `.control`), all in parallel. Stage 2: a fixed-seed Monte Carlo at the nominal
condition and at the worst condition of the plan's `mc_worst` corners the sweep shows worst; every
sample measures every row a sample can fail. The block's measure.py reads each run into long-form
records. A post-layout run is the same run on the extracted netlist.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import devices as vlimits, spec
from .block import Block
from .errors import BenchError, NotAlive  # noqa: F401 - NotAlive: raised by the decks, caught by callers
from .netlist import devices, mismatch_probes, width
from .ngspice import Deck, DeckRun, cores, run_decks
from .pdk import axes, corner_id, corner_label
from .plan import Condition, Plan
from .xschem import netlist as xschem_netlist

KEYS = ["corner", "vdd", "temp"]
YIELD_SAMPLES = 500  # Monte Carlo samples a condition under make yield (the specification's count)


@dataclass
class Results:
    block: Block
    plan: Plan
    netlist: Path
    grid: pd.DataFrame  # long form: bench, corner, vdd, temp, [axis columns], quantity, value, note
    mc: pd.DataFrame  # long form: corner, vdd, temp (the Monte Carlo condition), sample, quantity, value
    mc_conditions: list  # Conditions, nominal first
    runs: dict = field(default_factory=dict)  # deck name -> DeckRun
    area: tuple | None = None  # (mm2, where): the layout's bounding box; None: device sum of the netlist
    layout_values: dict = field(default_factory=dict)  # quantity -> (value, where): rows measured on the layout
    layout_lines: list = field(default_factory=list)  # what those checks found, a line each

    @property
    def area_mm2(self) -> tuple:
        return self.area if self.area is not None else (device_area_mm2(self.netlist), "device sizes of the netlist")

    def quantity(self, name: str, bench: str | None = None) -> pd.DataFrame:
        part = self.grid[self.grid.quantity == name]
        return part[part.bench == bench] if bench else part

    def runs_of(self, bench: str) -> list[DeckRun]:
        return [run for run in self.runs.values() if run.deck.params.get("_bench") == bench]


FIXED_SIZE = re.compile(r"_W(\d+p\d+)L(\d+p\d+)$")  # a fixed-size device's model (pnp_05v5_W3p40L3p40): its W and L


def device_area_mm2(netlist: Path) -> float:
    """Sum of drawn device areas W L m over the netlist's sky130 devices (um^2 -> mm^2); a fixed-size
    device (a bipolar) counts its emitter, W x L from its model's name."""
    def area(d: dict) -> float:
        fixed = FIXED_SIZE.search(d["model"])
        if fixed:
            return float(fixed[1].replace("p", ".")) * float(fixed[2].replace("p", "."))
        return width(d) * d["L"]

    return sum(area(d) * d.get("m", 1.0) for d in devices(netlist)) * 1e-6


def common_params(block: Block, plan: Plan, netlist: Path) -> dict:
    hook = getattr(block.measure, "bench_params", None)
    mos = vlimits.devices(netlist, block.top) if any(vlimits.QUANTITY in b.produces for b in block.benches.values()) else []
    return dict(netlist=netlist, **block.params, **(hook(netlist) if hook else {}), **plan.params, devices=mos)


def _deck_params(block: Block, bench, values: dict) -> dict:
    params = {**values, **bench.params}
    hook = getattr(block.measure, "deck_params", None)
    if hook:
        params.update(hook(bench.name, params))
    params["_bench"] = bench.name
    params["_alive"] = dict(block.alive)
    return params


def grid_decks(block: Block, plan: Plan, common: dict, benches=None) -> tuple[list[Deck], dict]:
    """One deck per (grid bench, corner) over the plan's points, and the progress each reports."""
    decks, totals = [], {}
    for bench in block.benches.values():
        if bench.sweep != "grid" or (benches is not None and bench.name not in benches):
            continue
        points = plan.points(bench.name)
        if not points:
            continue
        axis = {bench.axis: plan.axis(bench.name, bench.axis)} if bench.axis else {}
        for corner in dict.fromkeys(p.corner for p in points):
            mine = [p for p in points if p.corner == corner]
            vdds = list(dict.fromkeys(p.vdd for p in mine))
            temps = list(dict.fromkeys(p.temp for p in mine))
            if "points" in plan.benches.get(bench.name, {}):
                vdds, temps = sorted(vdds), sorted(temps)
            decks.append(Deck(f"{bench.name}_{corner_id(corner)}", bench.template, corner,
                              _deck_params(block, bench, {**common, "vdds": vdds, "temps": temps, **axis}),
                              folder=block.template_folders))
            count = len(vdds) * len(temps) * int(np.prod([len(v) for v in axis.values()]))
            totals[bench.unit] = totals.get(bench.unit, 0) + count
    return decks, totals


def mc_bench(block: Block):
    found = [b for b in block.benches.values() if b.sweep == "mc"]
    return found[0] if found else None


MIN_CHUNK = 4  # samples: the least a Monte Carlo deck runs when a condition's samples are split over processes
MAX_CHUNK = 25  # samples: the most one deck runs (a long sample, a transient or a search, stays inside the
                # driver's time limit per deck, and the decks balance over the cores)


def mc_chunks(samples: int, conditions: int, jobs: int) -> list[tuple[int, int]]:
    """A condition's samples split over processes so that every core has a deck and no deck runs more than
    MAX_CHUNK samples: (first, count) each, in order, none under MIN_CHUNK samples unless the condition has
    fewer (the seed's sequence is the same however it is split)."""
    parts = max(1, min(max(-(-jobs // max(conditions, 1)), -(-samples // MAX_CHUNK)), samples // MIN_CHUNK))
    bounds = [round(k * samples / parts) for k in range(parts + 1)]
    return [(a, b - a) for a, b in zip(bounds, bounds[1:])]


def mc_decks(block: Block, plan: Plan, common: dict, conditions: list[Condition], jobs: int | None = None) -> list[list[Deck]]:
    """Per condition, the Monte Carlo decks that run its samples (one, or its samples split over processes)."""
    bench = mc_bench(block)
    probes = mismatch_probes(common["netlist"], block.top)
    chunks = mc_chunks(plan.mc_samples, len(conditions), jobs or cores())
    return [[Deck(f"{bench.name}_{k}" + (f"_{first}" if len(chunks) > 1 else ""), bench.template, c.corner + "_mm",
                  _deck_params(block, bench, {**common, "vdd": c.vdd, "temp": c.temp, "seed": plan.seed, "first": first,
                                              "samples": count, "probes": probes}), folder=block.template_folders)
             for first, count in chunks] for k, c in enumerate(conditions)]


MISMATCH = re.compile(r"^MISMATCH\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def live_mismatch(run: DeckRun) -> None:
    """Every device model's probe moved between samples: the section's mismatch was live."""
    values: dict[str, list[float]] = {p["model"]: [] for p in run.deck.params["probes"]}
    for model, value in MISMATCH.findall(run.log_path.read_text(errors="replace")):
        values.setdefault(model, []).append(float(value))
    samples = run.deck.params["samples"]
    for model, seen in values.items():
        if len(seen) != samples:
            raise BenchError(f"the Monte Carlo printed {len(seen)} mismatch probes of {model} for {samples} samples: the "
                             f"template must call the frame's mismatch(probes) in every sample {run.where()}")
        if samples > 1 and float(np.std(seen)) <= 1e-12 * max(abs(np.mean(seen)), 1e-30):
            raise BenchError(f"mismatch is not live for {model} in model section {corner_label(run.deck.corner)} mismatch "
                             f"({run.deck.corner}): every one of {samples} samples gave {seen[0]:g}; no Monte Carlo figure "
                             f"from it {run.where()}")


def _read(block: Block, run: DeckRun, points: list[Condition] | None) -> pd.DataFrame:
    bench = run.deck.params["_bench"]
    frame = block.measure.read(bench, run)
    if vlimits.QUANTITY in block.benches[bench].produces:
        frame = pd.concat([frame, vlimits.records(run)], ignore_index=True)
    for column in ("corner", "vdd", "temp", "quantity", "value"):
        if column not in frame.columns:
            raise BenchError(f"{block.folder / 'measure.py'}: read({bench!r}) gave no {column!r} column {run.where()}")
    declared = set(block.benches[bench].produces) | set(block.benches[bench].info)
    unknown = sorted(set(frame.quantity) - declared)
    if unknown:
        raise BenchError(f"{block.folder / 'measure.py'}: read({bench!r}) reports {', '.join(unknown)}, which bench "
                         f"{bench} does not declare (block.toml produces or info)")
    frame = frame.assign(bench=bench)
    frame["note"] = frame["note"].fillna("") if "note" in frame.columns else ""
    if points is not None:  # a deck over a listed set of points also simulated the grid between them
        wanted = {p.astuple() for p in points}
        keep = [np.isnan(t) or (c, v, t) in wanted for c, v, t in zip(frame.corner, frame.vdd, frame.temp)]
        frame = frame[keep]
    return frame


def worst_conditions(block: Block, grid: pd.DataFrame, count: int) -> list[Condition]:
    """The worst condition of each corner (least margin, relative to the limit's scale, over the rows
    that Monte Carlo samples also measure and that the sweep measures at every condition); the
    `count` corners whose worst is worst, the nominal corner excluded."""
    if count == 0:
        return []
    table = spec.load(block.spec)
    keys = [r.key for r in block.rows.values() if r.mc and r.reduce == "each" and r.key in table.index
            and not grid[(grid.quantity == r.quantity) & grid.temp.notna()].empty]
    if not keys:
        raise BenchError(f"{block.name}: no row measured at every condition to find the worst corners by")
    wide = {}
    for key in keys:  # each row's least margin at each condition (a quantity may be read more than once there)
        part = grid[(grid.quantity == block.rows[key].quantity) & grid.temp.notna()]
        limit = spec.parse_limit(table.loc[key, "limit"])
        scale = (limit.hi - limit.lo) if np.isfinite(limit.hi - limit.lo) else max(
            abs(limit.lo), abs(limit.hi) if np.isfinite(limit.hi) else 0, 1.0)
        margin = part.value.astype(float).map(limit.margin) / scale
        wide[key] = margin.groupby([part[k] for k in KEYS]).min()
    pvt = pd.DataFrame(wide).reset_index()
    scores = pvt[keys].min(axis=1).tolist()
    scored = pvt.assign(score=scores).sort_values("score")
    per_corner = scored.groupby("corner", sort=False).head(1)
    picked = []
    for r in per_corner[per_corner.corner != block.nominal.corner].itertuples():
        if len(picked) == count:
            break
        # a corner that differs from one already picked only in its capacitor axis, worst at the same
        # supply and temperature by the same margin (to 0.5 % of the limit's scale), is the same
        # condition for the samples: the first stands for it
        if any(axes(r.corner)[:2] == axes(p.corner)[:2] and (r.vdd, r.temp) == (p.vdd, p.temp)
               and abs(r.score - p.score) < 0.005 for p in picked):
            continue
        picked.append(r)
    return [Condition(r.corner, r.vdd, r.temp) for r in picked]


def block_netlist(block: Block, folder: Path) -> Path:
    """The block's xschem netlist; a system of parts: its parts' netlists, one after the other."""
    if not block.parts:
        return xschem_netlist(block.schematic, folder)
    texts = [xschem_netlist(sch, folder / Path(sch).stem).read_text() for sch in block.sources]
    out = Path(folder) / f"{block.top}.spice"
    out.write_text(f"* {block.top}: the netlists of {', '.join(block.parts)}\n" + "\n".join(texts))
    return out


def simulate(block: Block, plan: Plan, build: Path, netlist: Path | None = None, label: str | None = None) -> Results:
    build = Path(build).resolve()
    label = label or block.name
    netlist = Path(netlist) if netlist else block_netlist(block, build / "netlists")
    common = common_params(block, plan, netlist)
    decks, totals = grid_decks(block, plan, common)
    listed = {b for b, v in plan.benches.items() if "points" in v}
    reader = lambda run: _read(block, run, plan.points(run.deck.params["_bench"])  # noqa: E731
                               if run.deck.params["_bench"] in listed else None)
    runs = run_decks(decks, build, label=label, progress=totals, after=reader) if decks else {}
    frames = [runs[d.name].result for d in decks]
    grid = pd.concat(frames, ignore_index=True) if frames else pd.DataFrame(columns=["bench", *KEYS, "quantity", "value", "note"])
    mc = pd.DataFrame(columns=[*KEYS, "sample", "quantity", "value"])
    conditions = []
    if mc_bench(block) is not None and plan.mc_samples > 0:
        conditions = [block.nominal] + worst_conditions(block, grid, plan.mc_worst)
        more = mc_decks(block, plan, common, conditions)
        def read_mc(run):
            live_mismatch(run)
            return _read(block, run, None)

        mc_runs = run_decks([d for decks in more for d in decks], build, label=label, after=read_mc,
                            progress={mc_bench(block).unit: plan.mc_samples * len(conditions)})
        runs.update(mc_runs)
        parts = []
        for decks, cond in zip(more, conditions):
            part = pd.concat([mc_runs[d.name].result for d in decks], ignore_index=True)
            got = sorted(part["sample"].unique()) if "sample" in part.columns else []
            if got != list(range(plan.mc_samples)):
                raise BenchError(f"Monte Carlo wrote {len(got)} of {plan.mc_samples} samples at {cond} "
                                 f"{mc_runs[decks[0].name].where()}")
            parts.append(part.assign(corner=cond.corner, vdd=cond.vdd, temp=cond.temp))
        mc = pd.concat(parts, ignore_index=True)
    return Results(block, plan, netlist, grid, mc, conditions, runs)
