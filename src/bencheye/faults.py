"""Planted faults: each is planted on a COPY of the generated netlist (never on a source), the
benches run on the copy at every corner of the plan, and the fault counts as caught only if some row
fails at every corner it was run at and a row it is expected to break is seen failing."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import pandas as pd

from . import BUILD, ctle
from .errors import BenchError
from .netlist import parallel_copy, remove_instance, set_params
from .xschem import netlist as xschem_netlist


@dataclass(frozen=True)
class Fault:
    name: str
    edits: tuple  # (instance, subckt, edit) on a copy of the netlist; edit: {param: value}, None to take the
    # device out, or "parallel" for a second identical device beside it
    expect: tuple  # spec keys whose rows the fault must break (caught if any of them fails)

    def plant(self, text: str) -> str:
        for inst, subckt, values in self.edits:
            if values is None:
                text = remove_instance(text, inst, subckt)
            elif values == "parallel":
                text = parallel_copy(text, inst, subckt)
            else:
                text = set_params(text, inst, subckt, **values)
        return text


FAULTS = (
    # resistors are edited by copies and lengths, not by m: ngspice 45 drops an m given to the kit's
    # fixed-width res_high_po wrappers two subcircuits down (measured: 8 x 1p41 strips read as one)
    Fault("degeneration resistor halved", (("XRS1", "ctle", "parallel"), ("XRS2", "ctle", "parallel")), ("dc_gain",)),
    Fault("Vittoz resistor doubled", (("XR1", "vittoz", {"L": 44}),), ("current", "peaking")),  # twice the drawn 22 um
    Fault("input pair a quarter of its area",
          (("XM1", "ctle", {"m": 2, "mult": 2}), ("XM2", "ctle", {"m": 2, "mult": 2})), ("offset_sigma",)),
    Fault("start-up device removed", (("XMS1", "vittoz", None),), ("startup",)),
)


def run(plan: ctle.Plan, build: Path = BUILD / "faults", faults=FAULTS) -> pd.DataFrame:
    """Every fault at every corner of the plan: the AC/noise sweep everywhere, the Monte Carlo at the
    nominal condition, the start-up bench at every corner for a fault aimed at it (not at all otherwise),
    the eye at the nominal condition (no fault here is aimed at it)."""
    build = Path(build)
    clean = xschem_netlist(ctle.TOP, build / "netlists").read_text()
    rows = []
    for k, fault in enumerate(faults):
        copy = build / f"fault{k}" / "ctle_top.spice"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(fault.plant(clean))
        mine = replace(plan, mc_worst=0, eye_points=(ctle.NOMINAL,),
                       startup_corners=None if "startup" in fault.expect else ())
        res = ctle.simulate(mine, build / f"fault{k}", netlist=copy, label=f"fault {k + 1}/{len(faults)}")
        failed = ctle.failures_by_corner(res)
        every = set().union(*failed.values())
        seen = [key for key in fault.expect if key in every]
        rows.append(dict(fault=fault.name, expected=" or ".join(fault.expect),
                         caught="yes" if seen and all(failed.values()) else "no",
                         expected_failed=" ".join(seen) or "none",
                         corners_caught=f"{sum(bool(v) for v in failed.values())}/{len(failed)}",
                         failed_rows="; ".join(f"{c}: {' '.join(sorted(v)) or 'none'}" for c, v in failed.items())))
    return pd.DataFrame(rows)


@dataclass(frozen=True)
class LayoutFault:
    name: str
    script: str  # designs/ctle/layout/faults/<script>.tcl, drawn on a copy of the layout
    expect: tuple  # checks that must fail: "drc", "lvs", "ring" (guard_ring.py), or spec keys of the
    # post-layout benches at tt
    pex: bool = False


LAYOUT_FAULTS = (
    LayoutFault("MiM opened in layout", "mim_open", ("lvs", "peaking"), pex=True),
    LayoutFault("one spacing cut", "spacing", ("drc",)),
    LayoutFault("a net shorted in layout (OUTN to VDD)", "short", ("lvs",)),
    LayoutFault("guard ring removed", "ring_removed", ("ring",)),
)
# the post-layout check of a layout fault: the extracted netlist at the nominal condition
LAYOUT_FAULT_PLAN = replace(ctle.POST, corners=("tt",), vdds=(1.8,), temps=(27,), mc_samples=4,
                            startup_corners=(), eye_points=())


def run_layout(build: Path = BUILD / "faults", faults=LAYOUT_FAULTS) -> pd.DataFrame:
    """Every layout fault on its own copy: caught only if EVERY expected check fails."""
    from . import layout, postlayout
    rows = []
    for fault in faults:
        folder = Path(build) / f"layout_{fault.script}"
        failed = []
        if fault.pex:
            built, res = postlayout.run(LAYOUT_FAULT_PLAN, folder / "benches", folder, fault.script, require_clean=False)
            failed += sorted(set().union(*ctle.failures_by_corner(res).values()))
        else:
            built = layout.build(folder, fault.script, pex=False)
        failed += ["drc"] * (built.drc_count > 0) + ["lvs"] * (not built.lvs.clean) + ["ring"] * (not built.ring.passed)
        rows.append(dict(fault=fault.name, expected=" and ".join(fault.expect),
                         caught="yes" if all(e in failed for e in fault.expect) else "no",
                         expected_failed=" ".join(e for e in fault.expect if e in failed) or "none",
                         corners_caught="tt" if fault.pex else "-",
                         failed_rows=f"DRC {built.drc_count}; LVS {built.lvs}; guard ring {'pass' if built.ring.passed else 'FAIL'}; "
                                     f"failed: {' '.join(failed) or 'none'}"))
    return pd.DataFrame(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Plant each fault on a copy of the netlist; fail unless all are caught")
    parser.add_argument("--samples", type=int, default=ctle.SHORT.mc_samples)
    parser.add_argument("--report", type=Path, default=BUILD / "reports/faults.csv")
    parser.add_argument("--build", type=Path, default=BUILD / "faults")
    args = parser.parse_args(argv)
    try:
        table = pd.concat([run(replace(ctle.SHORT, mc_samples=args.samples), args.build), run_layout(args.build)],
                          ignore_index=True)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    args.report.parent.mkdir(parents=True, exist_ok=True)
    table.to_csv(args.report, index=False)
    with pd.option_context("display.width", 250, "display.max_colwidth", 120):
        print(table.to_string(index=False))
    missed = table[table.caught != "yes"]
    print(f"{len(table) - len(missed)} of {len(table)} faults caught; {args.report}")
    return 0 if missed.empty else 1


if __name__ == "__main__":
    sys.exit(main())
