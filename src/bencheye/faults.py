"""Planted faults: each is planted on a COPY of the generated netlist (never on a source), the checks
run on the copy, and the fault counts as caught only if a check expected to catch it fails."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from . import BUILD, ctle
from .errors import BenchError
from .netlist import set_params
from .ngspice import run_decks
from .xschem import netlist as xschem_netlist


@dataclass(frozen=True)
class Fault:
    name: str
    edits: tuple  # (instance, subckt, {param: value}) applied to a copy of the netlist
    expect: tuple  # spec keys whose rows must fail (the fault is caught if any of them does)

    def plant(self, text: str) -> str:
        for inst, subckt, values in self.edits:
            text = set_params(text, inst, subckt, **values)
        return text


FAULTS = (
    Fault("degeneration resistor halved", (("XRS1", "ctle", {"m": 2}), ("XRS2", "ctle", {"m": 2})), ("dc_gain",)),
    Fault("Vittoz resistor doubled", (("XR1", "vittoz", {"m": 0.5}),), ("current", "peaking")),
    Fault("input pair a quarter of its area",
          (("XM1", "ctle", {"m": 2, "mult": 2}), ("XM2", "ctle", {"m": 2, "mult": 2})), ("offset_sigma",)),
)


def run(plan: ctle.Plan, build: Path = BUILD / "faults", faults=FAULTS) -> pd.DataFrame:
    """Simulate every faulted copy (all decks of all faults in parallel) and judge each."""
    build = Path(build)
    clean = xschem_netlist(ctle.TOP, build / "netlists").read_text()
    copies, decks = {}, []
    for k, fault in enumerate(faults):
        folder = build / f"fault{k}"
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "ctle_top.spice"
        copy.write_text(fault.plant(clean))
        copies[fault.name] = copy
        for deck in ctle.decks(plan, copy):
            deck.name = f"fault{k}_{deck.name}"
            decks.append(deck)
    runs = run_decks(decks, build)
    rows = []
    for k, fault in enumerate(faults):
        mine = {name[len(f"fault{k}_"):]: r for name, r in runs.items() if name.startswith(f"fault{k}_")}
        res = ctle.results_from_runs(plan, copies[fault.name], mine)
        table = ctle.figures(res)
        failed = [key for key in table.index if not table.loc[key, "pass"]]
        rows.append(dict(fault=fault.name, expected=" and ".join(fault.expect),
                         caught="yes" if set(failed) & set(fault.expect) else "no",
                         failed_rows=" ".join(failed) or "none",
                         **{f"{key}": round(float(table.loc[key, 'typ']), 4) for key in fault.expect}))
    return pd.DataFrame(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plant each fault on a copy of the netlist; fail unless all are caught")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corners", nargs="+", default=["tt"])
    parser.add_argument("--report", type=Path, default=BUILD / "reports/faults.csv")
    args = parser.parse_args(argv)
    try:
        table = run(ctle.Plan(corners=tuple(args.corners), mc_samples=args.samples))
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    args.report.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(args.report, index=False)
    with pd.option_context("display.width", 200):
        print(table.to_string(index=False))
    missed = table[table.caught != "yes"]
    print(f"{len(table) - len(missed)} of {len(table)} faults caught; {args.report}")
    return 0 if missed.empty else 1


if __name__ == "__main__":
    sys.exit(main())
