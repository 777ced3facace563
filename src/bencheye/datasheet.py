"""`make datasheet`: every block (or BLOCK=<name or folder>) over its full plan, then, for a block with
a layout, the same run on its R+C extracted netlist; the datasheet CSV and plots under
build/<block>/, the committed designs/<block>/datasheet.md and signoff.md; every failing row must be
in gaps.csv and every row there must still fail.
"""

from __future__ import annotations

import argparse
import math
import os
import shutil
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

from . import BUILD, cli, em, gaps, layout, preflight, spec, xschem
from .block import Block, selected
from .errors import BenchError
from .figures import CSV_COLUMNS, columns_of, figures, mc_wide
from .lock import BuildLock
from .pdk import corner_label
from .plan import describe
from .run import YIELD_SAMPLES, Results, simulate

POST_COLUMNS = {"min": "post_min", "typ": "post_typ", "max": "post_max", "yield": "post_yield", "pass": "post_pass",
                "worst_condition": "post_worst_condition"}
KIT_CORNERS = "(in this kit `fs` is the slow-nfet/fast-pfet corner and `sf` the fast-nfet/slow-pfet one)"


def merged(pre: pd.DataFrame, post: pd.DataFrame) -> pd.DataFrame:
    """The pre-layout datasheet with the post-layout figures beside it."""
    return pre.join(post[list(POST_COLUMNS)].rename(columns=POST_COLUMNS))


def write_csv(table: pd.DataFrame, path: Path, post: pd.DataFrame | None = None) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    frame = merged(table, post)[CSV_COLUMNS + list(POST_COLUMNS.values())] if post is not None else table[CSV_COLUMNS]
    frame.to_csv(path, index=False, float_format="%.6g")


def sample_rules(block: Block, table: pd.DataFrame) -> str:
    """How a sample is held against a sigma row (the block file may word it)."""
    out = []
    for key, row in block.rows.items():
        if row.reduce == "sigma" and key in table.index:
            text = block.texts.get("sample_rule", "A sample passes the {figure} row if |value| <= {window:g} x the sigma limit.")
            out.append(" " + text.format(figure=table.loc[key, "figure"], window=row.window))
    return "".join(out)


def pvt_only(block: Block, table: pd.DataFrame) -> str:
    rows = [table.loc[k, "figure"] for k, r in block.rows.items() if not r.mc and k in table.index]
    if not rows:
        return ""
    return " (" + block.texts.get("pvt_only", f"all but {', '.join(rows)}: PVT only, no mismatch") + ")"


def coverage(res: Results) -> str:
    """The benches that run on fewer conditions than the plan's grid, and where."""
    out = []
    for name, own in res.plan.benches.items():
        if name not in res.block.benches or res.block.benches[name].sweep != "grid":
            continue
        points = res.plan.points(name)
        if not points:
            out.append(f"{name}: not run")
        elif "points" in own:
            out.append(f"{name}: at {'; '.join(str(p) for p in points)}")
        elif {p.corner for p in points} != set(res.plan.corners) or "vdds" in own or "temps" in own:
            corners = list(dict.fromkeys(p.corner for p in points))
            out.append(f"{name}: {describe(corners)} at {', '.join(f'{v:g}' for v in dict.fromkeys(p.vdd for p in points))} V and "
                       f"{', '.join(f'{t:g}' for t in dict.fromkeys(p.temp for p in points))} C")
    return (" Benches on fewer conditions than the grid: " + "; ".join(out) + ".") if out else " Every bench runs on the whole grid."


def systems_section(block: Block) -> list[str]:
    """A section for every system (a block of parts) this block is a part of: that system's table as
    its last committed datasheet has it."""
    from .block import every, load

    lines = []
    for folder in every():
        system = load(folder)
        if block.name not in system.parts or system.name == block.name:
            continue
        rel = os.path.relpath(system.datasheet_path, block.datasheet_path.parent)
        if not system.datasheet_path.is_file():
            lines += ["", f"## {system.title}", "", f"Not run yet: `make datasheet BLOCK={system.name}` writes [its datasheet]({rel})."]
            continue
        text = system.datasheet_path.read_text().splitlines()
        start = next((k for k, line in enumerate(text) if line.startswith("| figure")), None)
        table = []
        for line in text[start:] if start is not None else []:
            if not line.startswith("|"):
                break
            table.append(line)
        lines += ["", f"## {system.title}", "",
                  f"This block is one of the parts ({', '.join(system.parts)}) of `{system.name}`; its table, from "
                  f"[its datasheet]({rel}) as last written by `make datasheet BLOCK={system.name}`:", "", *table]
    return lines


def markdown(res: Results, table: pd.DataFrame, post: list[str] | None = None, hand: dict | None = None,
             sheets: list[Path] | None = None) -> str:
    block, p = res.block, res.plan
    nom = block.nominal
    mc_conditions = ", ".join(o["condition"] for o in table.attrs["overall"])
    mismatch = (f" Mismatch: {p.mc_samples} samples (seed {p.seed}) at each of {mc_conditions}."
                if table.attrs["overall"] else " No Monte Carlo.")
    about = f" ({block.about})" if block.about else ""
    lines = [
        f"# {block.title} datasheet",
        "",
        f"Written by `make datasheet` from {', '.join(f'`{block.rel(s)}`' for s in block.sources)}{about}. "
        f"Model corners: {describe(p.corners)} {KIT_CORNERS}; resistors and capacitors at their low (lo) and high (hi) "
        f"corners come from the PDK's parameter files crossed with the MOS corners; supply {', '.join(f'{v:g}' for v in p.vdds)} V; temperature "
        f"{', '.join(f'{t:g}' for t in p.temps)} C: {p.conditions} conditions. typ at {corner_label(nom.corner)}, {nom.vdd:g} V, "
        f"{nom.temp:g} C.{mismatch} "
        "min and max run over every condition and every sample; yield is the worst Monte Carlo condition's, "
        "with its 95 % interval; pass needs every condition and every sample inside the limit."
        f"{sample_rules(block, table)} The limit is the one the block holds; the specification's "
        f"(docs/specification) stands beside it, '-' for a row of the block's own (notes: spec.csv).{coverage(res)}",
        "",
        "| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |",
        "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |",
    ]
    for _, r in table.iterrows():
        lo, hi = r.yield_ci
        y = "PVT only" if np.isnan(r["yield"]) else f"{100 * r['yield']:.1f} % ({100 * lo:.1f}-{100 * hi:.1f})"
        lines.append(f"| {r.figure} | {r.specification} | {r.limit} | {r.unit} | {r['min']:.4g} | {r.typ:.4g} | {r['max']:.4g} | "
                     f"{y} | {'yes' if r['pass'] else 'NO'} | {r.worst_condition} |")
    if table.attrs["overall"]:
        lines += ["", f"Yield over every row a sample is simulated for{pvt_only(block, table)}:", ""]
        for o in table.attrs["overall"]:
            lines.append(f"- {o['condition']}: {o['passed']}/{o['samples']} = {100 * o['passed'] / o['samples']:.1f} % "
                         f"(95 % CI {100 * o['lo']:.1f}-{100 * o['hi']:.1f} %)")
    hook = getattr(block.measure, "notes", None)
    if hook:
        lines += hook(res)
    if sheets:
        links = ", ".join(f"[{p.stem}]({os.path.relpath(p, block.datasheet_path.parent)})" for p in sheets)
        lines += ["", f"Schematics (SVG, written by `make datasheet` under build/): {links}."]
    lines += systems_section(block)
    if post:
        lines += ["", *post]
    if hand:
        lines += ["", f"## Hand analysis ({block.rel(block.folder / 'design.py')}) against simulation, nominal condition", "",
                  "| quantity | hand | simulated |", "| --- | --- | --- |"]
        for name, (h, s) in hand.items():
            lines.append(f"| {name} | {h:.4g} | {'-' if np.isnan(s) else f'{s:.4g}'} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- after layout
def build_layout(block: Block, folder: Path, fault: str | None = None, require_clean: bool = True) -> layout.Built:
    print(f"[{block.name}] layout: Magic draws, extracts and checks DRC, Netgen LVS, in {folder}", flush=True)
    built = layout.build(block, folder, fault)
    if require_clean and not built.clean:
        raise BenchError(f"the layout is not clean, so no post-layout datasheet: {layout.verdict(built)}")
    return built


def schematics_of(block: Block, netlist: Path) -> list[Path]:
    found = []
    for top in block.sources:
        found += [s for s in xschem.schematics(top, netlist) if s not in found]
    return found


def has_layout_rows(block: Block) -> bool:
    return any(r.reduce == "layout" for r in block.rows.values())


def layout_values(built: layout.Built, res: Results, label: str) -> dict:
    """The rows measured on the layout (reduce = "layout"), with this run's currents: quantity ->
    (value, where). em: the straps of [layout.em] against the PDK's current-density limits."""
    out = {}
    for row in res.block.rows.values():
        if row.reduce != "layout" or row.quantity in out:
            continue
        if row.quantity == "em":
            cfg = res.block.layout.get("em", {})
            part = res.grid[res.grid.quantity == cfg.get("current")]
            if part.empty:
                raise BenchError(f"[layout.em] current {cfg.get('current')!r}: no bench of this run measured it")
            top = part.loc[part.value.astype(float).idxmax()]
            value, where, lines = em.check(built, float(top.value), f"largest {cfg['current']} of the {label} run, "
                                           f"{corner_label(top.corner)} {top.vdd:g} V {top.temp:g} C")
            res.layout_lines += lines
            out["em"] = (value, where)
    return out


def run_post(block: Block, build: Path, plan=None, fault: str | None = None, require_clean: bool = True,
             layout_build: Path | None = None, pre: pd.DataFrame | None = None,
             built: layout.Built | None = None) -> tuple[layout.Built, Results]:
    """The layout built (it must be clean; or `built`, already), then the plan (default: post) on its
    R+C netlist; the area row takes the layout's bounding box, the layout rows their checks with this
    run's currents. A plan at "worst" corners takes them from `pre`, the schematic's figures."""
    plan = plan or block.plan("post")
    if plan.needs_worst:
        if pre is None:
            raise BenchError(f"plan {plan.name} runs at the worst corners of the schematic's run; give its figures")
        plan = plan.at_worst(pre, block)
    if built is None:
        built = build_layout(block, layout_build or Path(build) / "layout", fault, require_clean)
    res = simulate(block, plan, Path(build) / "benches",
                   layout.sim_netlist(built, shunt=fault is not None),
                   label="post-layout" + (f" ({fault})" if fault else ""))
    res.area = (built.area_mm2, "layout bounding box")
    res.layout_values = layout_values(built, res, "post-layout")
    return built, res


def table_lines(pre: pd.DataFrame, post: pd.DataFrame) -> list[str]:
    lines = ["| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for key, r in post.iterrows():
        p = pre.loc[key]
        lines.append(f"| {r.figure} | {r.limit} | {r.unit} | {p.typ:.4g} | {p['min']:.4g}..{p['max']:.4g} | {r.typ:.4g} | "
                     f"{r['min']:.4g}..{r['max']:.4g} | {'yes' if r['pass'] else 'NO'} | {r.worst_condition} |")
    return lines


def post_section(built: layout.Built, res: Results, pre: pd.DataFrame, post: pd.DataFrame) -> list[str]:
    p, block = res.plan, res.block
    x0, y0, x1, y1 = built.bbox
    overall = "; ".join(f"{o['condition']}: {o['passed']}/{o['samples']}" for o in post.attrs["overall"])
    others = block.texts.get("post_benches")
    mine = {corner_label(c) for c in p.corners}
    worst = {k: pre.loc[k, "worst_condition"].split()[0] for k in pre.index
             if pre.loc[k, "worst_condition"].split()[0].count("/") == 2}
    outside = [f"{k} at {c}" for k, c in worst.items() if c not in mine]
    reduced = (f" The extracted netlist runs on fewer corners than the schematic: {describe(p.corners)}; "
               f"{len(worst) - len(outside)} of {len(worst)} rows have their pre-layout worst corner in this set"
               + (f"; outside it: {', '.join(outside)}." if outside else
                  ", so over the schematic's corners this set holds every row's worst case."))
    return [
        "## After layout (R+C extracted)", "",
        f"`{block.rel(block.folder / 'layout')}/` drawn in Magic: DRC {built.drc_count} errors (drc(full), flattened), LVS: "
        f"{built.lvs}; bounding box {x1 - x0:.1f} x {y1 - y0:.1f} um. The extracted netlist ran at "
        f"{', '.join(p.corners)} over {', '.join(f'{v:g}' for v in p.vdds)} V and "
        f"{', '.join(f'{t:g}' for t in p.temps)} C ({p.conditions} conditions), {p.mc_samples} Monte Carlo samples "
        f"at the nominal condition (yield over every row: {overall})" + (f", {others}." if others else ".") + reduced,
        "", *table_lines(pre, post)] + getattr(block.measure, "post_notes", lambda _: [])(res) + (
        ["", f"Straps against the PDK's DC current-density limits (src/bencheye/em.py, {em.TLEF} derated to "
             f"{block.layout.get('em', {}).get('temp', 125):g} C by Black's equation, Ea {em.EA:g} eV, n {em.N_EXP:g}), "
             "at the post-layout run's largest current:", ""] + [f"- {line}" for line in res.layout_lines]
        if res.layout_lines else [])


def signoff(built: layout.Built, res: Results, pre: pd.DataFrame, post: pd.DataFrame) -> str:
    block = res.block
    ring = built.ring
    lines = [f"# Sign-off: {block.title} ({block.about})" if block.about else f"# Sign-off: {block.title}", "",
             "Written by `make datasheet` (layout built by `make layout`).", "",
             f"- DRC (Magic, drc(full), on a flattened copy): {built.drc_count} errors",
             f"- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of {block.rel(block.schematic)}): {built.lvs}"]
    if ring is not None:
        lines.append(f"- Guard ring around the {block.layout['ring'].get('what', 'ringed')} devices (KLayout, "
                     f"src/bencheye/tcl/guard_ring.py): {'closed, encloses every one' if ring.passed else 'FAIL'} ({ring.lines[-1]})")
    lines += [f"- Area (bounding box): {built.area_mm2:.4f} mm2",
              f"- Post-layout rows passing: {int(post['pass'].sum())} of {len(post)}", "",
              *post_section(built, res, pre, post)[2:]]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- plots
def plots(res: Results, table: pd.DataFrame, outdir: Path) -> None:
    """mc_histograms.png (every row Monte Carlo counts for, its limit in red) and the block's own."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    outdir.mkdir(parents=True, exist_ok=True)
    block = res.block
    keys = [k for k in table.index if block.rows[k].mc and block.rows[k].reduce != "area"]
    if keys and len(res.mc):
        wide = mc_wide(res.mc)
        cols = 4
        fig, axes = plt.subplots(max(1, math.ceil(len(keys) / cols)), cols, figsize=(14, 3 * max(1, math.ceil(len(keys) / cols))),
                                 squeeze=False)
        for ax, key in zip(axes.flat, keys):
            row = block.rows[key]
            for cond, part in wide.groupby(level=["corner", "vdd", "temp"], sort=False):
                for col in columns_of(wide, row.quantity):
                    side = f" {col.split('@')[1]}" if "@" in col else ""
                    ax.hist(part[col], bins=20, alpha=0.5, label=f"{cond[0]} {cond[1]:g} V {cond[2]:g} C{side}")
            limit = spec.parse_limit(table.loc[key, "limit"])
            bounds = (-row.window * limit.hi, row.window * limit.hi) if row.reduce == "sigma" else (limit.lo, limit.hi)
            for b in bounds:
                if np.isfinite(b):
                    ax.axvline(b, color="r", lw=1.5)
            ax.set_title(f"{table.loc[key, 'figure']} [{table.loc[key, 'unit']}]", fontsize=8)
        axes.flat[0].legend(fontsize=6)
        fig.suptitle("Monte Carlo per row, limit in red (a sigma row: +-window x the sigma limit)")
        fig.savefig(outdir / "mc_histograms.png", dpi=110, bbox_inches="tight")
        plt.close(fig)
    hook = getattr(block.measure, "plots", None)
    if hook:
        hook(res, outdir)


# ---------------------------------------------------------------- make datasheet
class Outputs:
    """Outputs staged in the run folder, put in place only when every step has succeeded, each by an
    atomic rename beside its final path: a failed run leaves the last good outputs as they were."""

    def __init__(self, stage: Path):
        self.stage = Path(stage)
        self.items: list[tuple[Path, Path]] = []

    def path(self, final: Path) -> Path:
        staged = self.stage / f"{len(self.items):02d}_{Path(final).name}"
        staged.parent.mkdir(parents=True, exist_ok=True)
        self.items.append((staged, Path(final)))
        return staged

    def publish(self) -> None:
        for staged, final in self.items:
            if not staged.is_file():
                raise BenchError(f"the run staged no {staged.name} for {final}")
        for staged, final in self.items:
            final.parent.mkdir(parents=True, exist_ok=True)
            tmp = final.with_name(f".{final.name}.{os.getpid()}.new")
            shutil.copyfile(staged, tmp)
            os.replace(tmp, final)


def last_good(out: Path) -> str:
    stamp = Path(out) / "RUN.txt"
    if stamp.is_file():
        first = stamp.read_text().splitlines()[0]
        return f"the last good outputs ({first}) are unchanged"
    return "no earlier good outputs exist"


def outputs_of(block: Block, out: Path, commit: bool, post: bool) -> list[Path]:
    paths = [out / "datasheet.csv", out / "RUN.txt"]
    if commit:
        paths.append(block.datasheet_path)
        if post and block.layout:
            paths.append(block.folder / "signoff.md")
    return paths


def run_block(block: Block, plan_name: str, out: Path, samples: int | None, commit: bool, post: bool,
              gaps_file: Path) -> tuple[pd.DataFrame, pd.DataFrame | None, list[str]]:
    """One block's datasheet in a fresh run folder under `out`, published when complete."""
    start = time.time()
    out = Path(out).resolve()
    with BuildLock(out) as lock:
        if lock.took_over:
            print(f"[{block.name}] {lock.took_over}", flush=True)
        run_dir = out / "runs" / f"{time.strftime('%Y%m%d-%H%M%S')}-{os.getpid()}"
        try:
            table, post_table, staged = _run(block, plan_name, run_dir, samples, commit, post, out)
            problems = gaps.check(block.name, table, post_table, gaps_file)
            stamp = staged.path(out / "RUN.txt")
            stamp.write_text(f"run {run_dir.name} finished {time.strftime('%Y-%m-%d %H:%M:%S')}\n"
                             f"plan {plan_name}{f', {samples} samples' if samples else ''}; "
                             f"{int(table['pass'].sum())} of {len(table)} rows pass"
                             + (f"; after layout {int(post_table['pass'].sum())} of {len(post_table)}" if post_table is not None else "")
                             + f"\nfolder {run_dir}\n")
            staged.publish()
        except BenchError as exc:
            raise BenchError(f"{exc}; {last_good(out)}") from exc
        for old in sorted((out / "runs").glob("*")):
            if old != run_dir:
                shutil.rmtree(old, ignore_errors=True)
    print(f"{block.name}: {int(table['pass'].sum())} of {len(table)} rows pass; {time.time() - start:.0f} s; "
          f"{out / 'datasheet.csv'}")
    if post_table is not None:
        print(f"{block.name} after layout: {int(post_table['pass'].sum())} of {len(post_table)} rows pass")
    return table, post_table, problems


def _run(block: Block, plan_name: str, run_dir: Path, samples: int | None, commit: bool, post: bool, out: Path):
    plan = block.plan(plan_name)
    if samples is not None:
        plan = replace(plan, mc_samples=samples)
    staged = Outputs(run_dir / "outputs")
    res = simulate(block, plan, run_dir / "pre")
    built = None
    if block.layout and (post or has_layout_rows(block)):  # a row measured on the layout needs it drawn
        built = build_layout(block, run_dir / "post" / "layout")
        res.layout_values = layout_values(built, res, "schematic")
    table = figures(res)
    hand_hook = getattr(block.measure, "hand", None)
    if commit and hand_hook:
        print(f"[{block.name}] hand analysis beside the simulation (technology calibration)", flush=True)
    hand = hand_hook(res, table, run_dir) if (commit and hand_hook) else None
    post_lines, post_table = None, None
    if post and block.layout:
        built, post_res = run_post(block, run_dir / "post", pre=table, built=built)
        post_table = figures(post_res)
        post_lines = post_section(built, post_res, table, post_table)
        if commit:
            staged.path(block.folder / "signoff.md").write_text(signoff(built, post_res, table, post_table))
    write_csv(table, staged.path(out / "datasheet.csv"), post_table)
    if commit:
        sheets = [out / f"{sch.stem}.svg" for sch in schematics_of(block, res.netlist)]
        staged.path(block.datasheet_path).write_text(markdown(res, table, post_lines, hand, sheets))
    plot_dir = run_dir / "plots"
    plots(res, table, plot_dir)
    for png in sorted(plot_dir.glob("*.png")):
        shutil.copyfile(png, staged.path(out / png.name))
    for sch in schematics_of(block, res.netlist):
        shutil.copyfile(xschem.svg(sch, run_dir / "schematics" / f"{sch.stem}.svg"), staged.path(out / f"{sch.stem}.svg"))
    with pd.option_context("display.width", 220):
        print(table[["figure", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]].to_string(index=False))
    for o in table.attrs["overall"]:
        print(f"yield over every row at {o['condition']}: {o['passed']}/{o['samples']} "
              f"(95 % CI {100 * o['lo']:.1f}-{100 * o['hi']:.1f} %)")
    return table, post_table, staged


def _main(argv) -> int:
    ap = argparse.ArgumentParser(description="Datasheets over corners, supply, temperature and mismatch")
    ap.add_argument("--block", default=None, help="a block's name or folder (default: every block under designs/)")
    ap.add_argument("--plan", default="full")
    ap.add_argument("--samples", type=int, default=None, help="Monte Carlo samples per condition (default: the plan's)")
    ap.add_argument("--yield", dest="yield_run", action="store_true",
                    help=f"the yield run: {YIELD_SAMPLES} Monte Carlo samples per condition (the specification's count)")
    ap.add_argument("--build", type=Path, default=None, help="build folder of the one block run")
    ap.add_argument("--build-root", type=Path, default=BUILD, help="build/<block> under this folder (default build/)")
    ap.add_argument("--no-commit", action="store_true", help="write nothing outside build/ (datasheet.md, signoff.md)")
    ap.add_argument("--no-post", action="store_true", help="skip the layout and the post-layout run")
    ap.add_argument("--gaps", type=Path, default=gaps.GAPS)
    args = ap.parse_args(argv)
    blocks = selected(args.block)
    if args.yield_run:
        args.samples = YIELD_SAMPLES
    commit, post = not args.no_commit, not args.no_post
    outs = {b.name: (args.build or args.build_root / b.name) for b in blocks}
    targets = {"simulate"} | ({"layout"} if any(b.layout and (post or has_layout_rows(b)) for b in blocks) else set())
    preflight.check(blocks, targets, [args.plan] + (["post"] if post else []),
                    [p for b in blocks for p in outputs_of(b, outs[b.name], commit, post)] + [Path(args.gaps)])
    gaps.load(args.gaps)
    problems = []
    for block in blocks:
        _, _, found = run_block(block, args.plan, outs[block.name], args.samples, commit, post, args.gaps)
        problems += found
    for p in problems:
        print(f"bench-eye: {p}", file=sys.stderr)
    return 1 if problems else 0


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
