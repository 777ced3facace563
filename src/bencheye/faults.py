"""`make faults`: every planted fault of a block, from the block file's table of faults.

A netlist fault is planted on a COPY of the generated netlist (never on a source) and run on the
block's `fault` plan (its own bench coverage and Monte Carlo samples, if it gives them, on top); it counts as caught only if
a row it is expected to break fails and some row fails at every corner run. A layout fault is drawn
on a copy of the layout (designs/<block>/layout/faults/<script>.tcl); it counts as caught only if
every check it names fails (drc, lvs, guard_ring, or rows of the extracted netlist on the layout_fault plan).
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import replace
from pathlib import Path

import pandas as pd

from . import BUILD, cli, gaps, layout, preflight
from .lock import BuildLock
from .block import Block, selected
from .datasheet import run_post
from .errors import BenchError
from .figures import failures_by_corner
from .netlist import parallel_copy, remove_instance, replace_nodes, set_params, short_instance
from .run import NotAlive, simulate
from .xschem import netlist as xschem_netlist


def plant(text: str, fault: dict) -> str:
    """A copy of netlist `text` with the fault's edits made."""
    for edit in fault["edits"]:
        inst, subckt = edit["instance"], edit.get("subckt")
        if "set" in edit:
            text = set_params(text, inst, subckt, **edit["set"])
        elif edit.get("edit") == "remove":
            text = remove_instance(text, inst, subckt)
        elif edit.get("edit") == "parallel":
            text = parallel_copy(text, inst, subckt)
        elif edit.get("edit") == "short":
            text = short_instance(text, inst, subckt)
        elif "nodes" in edit:
            text = replace_nodes(text, inst, subckt, edit["nodes"])
        else:
            raise BenchError(f"fault {fault['name']!r}: an edit is set = {{...}}, nodes = [...], or edit = remove, "
                             "parallel or short")
    return text


def fault_plan(block: Block, fault: dict, samples: int | None = None):
    plan = block.plan("fault")
    for bench, coverage in fault.get("benches", {}).items():
        plan = plan.with_bench(bench, **coverage)
    if samples is not None:
        plan = replace(plan, mc_samples=samples)
    if "samples" in fault:  # a fault that breaks no Monte Carlo row need not run one (0), whatever the default
        plan = replace(plan, mc_samples=int(fault["samples"]))
    return plan


def _entry(block: Block, fault: dict, joined: str) -> dict:
    """A fault's first columns in the report: block, its name, the specification's fault it plants, and
    the checks it is expected to fail."""
    return dict(block=block.name, fault=fault["name"], spec=fault.get("spec", ""), expected=joined.join(fault["expect"]))


def run(block: Block, build: Path, samples: int | None = None, faults=None) -> pd.DataFrame:
    build = Path(build)
    faults = block.faults if faults is None else faults
    clean = xschem_netlist(block.schematic, build / "netlists").read_text()
    rows = []
    for k, fault in enumerate(faults):
        copy = build / f"fault{k}" / f"{block.top}.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(plant(clean, fault))
        try:
            res = simulate(block, fault_plan(block, fault, samples), build / f"fault{k}", netlist=copy,
                           label=f"{block.name} fault {k + 1}/{len(faults)}")
        except NotAlive as dead:  # the fault killed the circuit: every row is broken, nothing to measure
            rows.append(dict(**_entry(block, fault, " or "), caught="yes", expected_failed="not alive", corners_caught="-",
                             failed_rows=str(dead)))
            continue
        failed = failures_by_corner(res)
        every = set().union(*failed.values())
        seen = [key for key in fault["expect"] if key in every]
        rows.append(dict(**_entry(block, fault, " or "), caught="yes" if seen and all(failed.values()) else "no",
                         expected_failed=" ".join(seen) or "none",
                         corners_caught=f"{sum(bool(v) for v in failed.values())}/{len(failed)}",
                         failed_rows="; ".join(f"{c}: {' '.join(sorted(v)) or 'none'}" for c, v in failed.items())))
    return pd.DataFrame(rows)


def run_layout(block: Block, build: Path, faults=None) -> pd.DataFrame:
    """Every layout fault on its own copy: caught only if EVERY expected check fails."""
    rows = []
    for fault in (block.layout_faults if faults is None else faults):
        folder = Path(build) / f"layout_{fault['script']}"
        failed = []
        if fault.get("pex"):
            built, res = run_post(block, folder, block.plan("layout_fault"), fault["script"], require_clean=False,
                                  layout_build=folder)
            failed += sorted(set().union(*failures_by_corner(res).values()))
        else:
            built = layout.build(block, folder, fault["script"], pex=False)
        ring = built.ring is not None and not built.ring.passed
        failed += ["drc"] * (built.drc_count > 0) + ["lvs"] * (not built.lvs.clean) + ["guard_ring"] * ring
        rows.append(dict(**_entry(block, fault, " and "), caught="yes" if all(e in failed for e in fault["expect"]) else "no",
                         expected_failed=" ".join(e for e in fault["expect"] if e in failed) or "none",
                         corners_caught="tt" if fault.get("pex") else "-",
                         failed_rows=f"DRC {built.drc_count}; LVS {built.lvs}; guard ring "
                                     f"{'-' if built.ring is None else 'pass' if built.ring.passed else 'FAIL'}; "
                                     f"failed: {' '.join(failed) or 'none'}"))
    return pd.DataFrame(rows)


def planted(table: pd.DataFrame) -> set[str]:
    """The specification's faults a fault run planted (its table's spec column)."""
    return {s for s in table.get("spec", pd.Series(dtype=str)).dropna() if s}


def unmet(block: Block, table: pd.DataFrame) -> dict[str, list[str]]:
    """The specification's faults of `block` that a fault run (`table`, run/run_layout) did not see
    fail every check the specification says must fail: fault -> the checks not seen failing. A fault
    that killed the circuit (no row measurable) fails them all."""
    from . import specification

    out = {}
    for f in specification.load().faults_of(block.name):
        rows = table[table.spec == f["fault"]] if "spec" in table else table.iloc[:0]
        if rows.empty:
            continue
        if rows.iloc[0].expected_failed == "not alive":
            continue
        seen = set(str(rows.iloc[0].expected_failed).split())
        missing = [c for c in f["must_fail"] if c not in seen]
        if missing:
            out[f["fault"]] = missing
    return out


def _main(argv) -> int:
    parser = argparse.ArgumentParser(description="Plant each fault on a copy; fail unless all are caught")
    parser.add_argument("--block", default=None, help="a block's name or folder (default: every block)")
    parser.add_argument("--samples", type=int, default=None, help="Monte Carlo samples (default: the fault plan's)")
    parser.add_argument("--report", type=Path, default=BUILD / "reports/faults.csv")
    parser.add_argument("--build", type=Path, default=None)
    args = parser.parse_args(argv)
    blocks = [b for b in selected(args.block) if b.faults or b.layout_faults]
    for b in blocks:
        preflight.check([b], {"simulate"} | ({"layout"} if b.layout_faults else set()),
                        (["fault"] if b.faults else []) + (["layout_fault"] if b.layout_faults else []), [args.report])
    try:
        tables = []
        for block in blocks:
            build = args.build or BUILD / block.name / "faults"
            with BuildLock(build):
                tables += [run(block, build, args.samples)]
                if block.layout_faults:
                    tables.append(run_layout(block, build))
        table = pd.concat(tables, ignore_index=True)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    args.report.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(args.report, index=False)
    with pd.option_context("display.width", 250, "display.max_colwidth", 120):
        print(table.to_string(index=False))
    missed = table[table.caught != "yes"]
    print(f"{len(table) - len(missed)} of {len(table)} faults caught; {args.report}")
    short = [p for block in blocks for p in gaps.check_faults(block.name, unmet(block, table[table.block == block.name]),
                                                               planted(table[table.block == block.name]))]
    for p in short:
        print(f"bench-eye: {p}", file=sys.stderr)
    return 0 if missed.empty and not short else 1


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
