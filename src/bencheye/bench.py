"""`make bench`: the corner engine against one ngspice process per condition, in one run.

The engine runs the 45-condition CTLE sweep as 5 processes (one per corner, supply and temperature
looped inside `.control`) in parallel. The baselines run the same deck template once per condition:
one process at a time, and in parallel over the same cores."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import pandas as pd

from . import BUILD, ctle
from .ngspice import cores as nproc, run_decks
from .xschem import netlist as xschem_netlist


def per_condition_decks(plan: ctle.Plan, netlist: Path):
    decks = []
    for c in plan.corners:
        for v in plan.vdds:
            for t in plan.temps:
                decks += ctle.pvt_decks(plan, netlist, vdds=[v], temps=[t], corners=[c], prefix=f"one_{v:g}_{t:g}")
    return decks


def _timed(decks, build, jobs):
    start = time.time()
    runs = run_decks(decks, build, jobs=jobs)
    return time.time() - start, runs


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Measure the corner engine against one process per condition")
    parser.add_argument("--build", type=Path, default=BUILD / "bench")
    args = parser.parse_args(argv)
    plan = ctle.FULL
    netlist = xschem_netlist(ctle.TOP, args.build / "netlists")
    cores = nproc()
    engine = ctle.pvt_decks(plan, netlist)
    single = per_condition_decks(plan, netlist)
    t_engine, runs = _timed(engine, args.build / "engine", cores)
    t_parallel, one = _timed(single, args.build / "per_condition_parallel", cores)
    t_serial, _ = _timed(single, args.build / "per_condition_serial", 1)
    # the same numbers either way: the nominal condition's DC gain from both
    a = runs["pvt_tt"].scalar(f"h0_{plan.vdds.index(1.8)}_{plan.temps.index(27)}")
    b = one["one_1.8_27_tt"].scalar("h0_0_0")
    table = pd.DataFrame([
        dict(run="engine: one process per corner, parallel", processes=len(engine), model_loads=len(engine), wall_s=t_engine),
        dict(run="one process per condition, parallel", processes=len(single), model_loads=len(single), wall_s=t_parallel),
        dict(run="one process per condition, one at a time", processes=len(single), model_loads=len(single), wall_s=t_serial),
    ])
    table["ratio_to_engine"] = table.wall_s / t_engine
    print(f"{plan.conditions} conditions on {cores} cores")
    print(table.to_string(index=False, float_format="%.1f"))
    print(f"nominal DC gain: engine {a:.6g} dB, per-condition {b:.6g} dB")
    args.build.mkdir(parents=True, exist_ok=True)
    table.to_csv(args.build / "bench.csv", index=False)
    return 0 if abs(a - b) < 1e-6 else 1


if __name__ == "__main__":
    sys.exit(main())
