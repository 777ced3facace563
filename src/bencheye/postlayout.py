"""Release 3a sign-off: the datasheet benches on the R+C extracted layout.

The layout is built and must be clean (DRC 0 with drc(full), LVS match without property errors);
its extracted netlist then runs the POST plan (tt and the two extreme corners over supply and
temperature, 30 Monte Carlo samples at the nominal condition, start-up and eye at the extremes).
The area row takes the layout's bounding box.
"""

from __future__ import annotations

from pathlib import Path

import pandas as pd

from . import BUILD, ROOT, ctle, layout
from .errors import BenchError

SIGNOFF = ROOT / "reports" / "signoff.md"
POST_COLUMNS = {"min": "post_min", "typ": "post_typ", "max": "post_max", "yield": "post_yield", "pass": "post_pass",
                "worst_condition": "post_worst_condition"}


def run(plan: ctle.Plan = ctle.POST, build: Path = BUILD / "ctle_post", layout_build: Path = BUILD / "layout",
        fault: str | None = None, require_clean: bool = True) -> tuple[layout.Built, ctle.Results]:
    built = layout.build(layout_build, fault)
    if require_clean and not built.clean:
        raise BenchError("the layout is not clean; no post-layout datasheet from it:\n" + layout.summary(built))
    res = ctle.simulate(plan, build, layout.sim_netlist(built, shunt=fault is not None), label="post-layout" + (f" ({fault})" if fault else ""))
    res.area = (built.area_mm2, "layout bounding box")
    return built, res


def merged(pre: pd.DataFrame, post: pd.DataFrame) -> pd.DataFrame:
    """The pre-layout datasheet with the post-layout figures beside it."""
    return pre.join(post[list(POST_COLUMNS)].rename(columns=POST_COLUMNS))


def table_lines(pre: pd.DataFrame, post: pd.DataFrame) -> list[str]:
    lines = ["| figure | limit | unit | pre typ | pre min..max | post typ | post min..max | post pass | post worst condition |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for key, r in post.iterrows():
        p = pre.loc[key]
        lines.append(f"| {r.figure} | {r.limit} | {r.unit} | {p.typ:.4g} | {p['min']:.4g}..{p['max']:.4g} | {r.typ:.4g} | "
                     f"{r['min']:.4g}..{r['max']:.4g} | {'yes' if r['pass'] else 'NO'} | {r.worst_condition} |")
    return lines


def section(built: layout.Built, res: ctle.Results, pre: pd.DataFrame, post: pd.DataFrame) -> list[str]:
    p = res.plan
    x0, y0, x1, y1 = built.bbox
    overall = "; ".join(f"{o['condition']}: {o['passed']}/{o['samples']}" for o in post.attrs["overall"])
    return [
        "## After layout (R+C extracted)", "",
        f"`designs/ctle/layout/` drawn in Magic: DRC {built.drc_count} errors (drc(full), flattened), LVS: "
        f"{built.lvs}; bounding box {x1 - x0:.1f} x {y1 - y0:.1f} um. The extracted netlist ran at "
        f"{', '.join(p.corners)} over {', '.join(f'{v:g}' for v in p.vdds)} V and "
        f"{', '.join(f'{t:g}' for t in p.temps)} C ({p.conditions} conditions), {p.mc_samples} Monte Carlo samples "
        f"at the nominal condition (yield over every row: {overall}), start-up and eye at the extreme conditions.",
        "", *table_lines(pre, post)]


def write_signoff(built: layout.Built, res: ctle.Results, pre: pd.DataFrame, post: pd.DataFrame,
                  path: Path = SIGNOFF) -> None:
    ring = built.ring
    lines = ["# Sign-off: CTLE with its Vittoz bias", "",
             "Written by `make datasheet` (layout built by `make layout`).", "",
             f"- DRC (Magic, drc(full), on a flattened copy): {built.drc_count} errors",
             f"- LVS (Netgen, sky130A_setup.tcl, extracted vs xschem netlist of designs/ctle/ctle_top.sch): {built.lvs}",
             f"- Guard ring around the input pair (KLayout, designs/ctle/layout/guard_ring.py): "
             f"{'closed, encloses every pair device' if ring.passed else 'FAIL'} ({ring.lines[-1]})",
             f"- Area (bounding box): {built.area_mm2:.4f} mm2",
             f"- Post-layout rows passing: {int(post['pass'].sum())} of {len(post)}", "",
             *section(built, res, pre, post)[2:]]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
