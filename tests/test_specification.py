"""The specification decides (docs/specification, a copy of ../shared/specification): every block folder
holds each of the specification's rows in the same unit with a limit equal or tighter, sweeps the
specification's corners, supplies and temperatures with its Monte Carlo counts, holds the device
voltage limit and the electromigration temperature, and plants every fault the specification names,
expected to fail each check that must fail. Each hold is seen failing on a planted copy just past."""

from dataclasses import replace
from pathlib import Path

import pytest

from bencheye import ROOT, spec, specification
from bencheye.block import every, load

SPEC = specification.load()
BLOCKS = [folder.name for folder in every()]
SHARED = ROOT.parent / "shared" / "specification"


def loosened(limit: str, side: str, by: float = 0.01) -> str:
    """The limit 1 % looser (by > 0) or tighter (by < 0) on one side: 1 % of the bound (of 1 when 0)."""
    held = spec.parse_limit(limit)
    step = lambda x: by * (abs(x) or 1.0)  # noqa: E731
    lo, hi = held.lo - (step(held.lo) if side == "lo" else 0), held.hi + (step(held.hi) if side == "hi" else 0)
    if lo == float("-inf"):
        return f"<= {hi:.6g}"
    if hi == float("inf"):
        return f">= {lo:.6g}"
    return f"{lo:.6g} to {hi:.6g}"


def sides(limit: str) -> list[str]:
    held = spec.parse_limit(limit)
    return [s for s, bound in (("lo", held.lo), ("hi", held.hi)) if abs(bound) != float("inf")]


# ---------------------------------------------------------------- the copy
def test_the_copy_is_the_shared_specification():
    assert SHARED.is_dir(), f"{SHARED}: the specification must sit beside the repository (../shared)"
    for name in ("README.md", "limits.csv", "conditions.csv", "faults.csv"):
        assert (ROOT / "docs/specification" / name).read_bytes() == (SHARED / name).read_bytes(), name
    assert sorted(p.name for p in (ROOT / "docs/specification").iterdir()) == sorted(p.name for p in SHARED.iterdir())


def test_every_block_of_the_specification_is_a_folder_or_listed_unbuilt():
    built = set(BLOCKS)
    unbuilt = {u.block for u in specification.unbuilt(SPEC) if u.figure == "block"}
    assert set(SPEC.blocks) == (set(SPEC.blocks) & built) | unbuilt
    assert unbuilt == {"bandgap"}


# ---------------------------------------------------------------- 1. the limits
@pytest.mark.parametrize("name", BLOCKS)
def test_every_row_of_the_specification_is_held(name):
    block = load(name)
    table = spec.load(block.spec)
    assert specification.check_limits(block.name, table, block.spec, SPEC) == []
    assert {r["key"] for r in SPEC.rows(name)} <= set(table.index)


def planted(name):
    """Every (block, key, side) of a row the specification limits."""
    out = []
    for row in SPEC.rows(name):
        if row["limit"] != "state":
            out += [(name, row["key"], side) for side in sides(row["limit"])]
    return out


@pytest.mark.parametrize("name, key, side", [p for name in BLOCKS for p in planted(name)])
def test_a_limit_one_percent_looser_fails_and_one_percent_tighter_passes(name, key, side):
    """The specification's own limit, 1 % looser on one side (the others as held), fails naming the row;
    1 % tighter on that side passes."""
    block = load(name)
    table = spec.load(block.spec).copy()
    specified = next(r["limit"] for r in SPEC.rows(name) if r["key"] == key)
    table.loc[key, "limit"] = loosened(specified, side, +0.01)
    (problem,) = specification.check_limits(name, table, "spec.csv", SPEC)
    assert f"row {key}: limit" in problem and "looser than the specification's" in problem
    table.loc[key, "limit"] = loosened(specified, side, -0.01)
    assert specification.check_limits(name, table, "spec.csv", SPEC) == []


def test_a_missing_row_or_another_unit_fails():
    table = spec.load(load("ctle").spec)
    (problem,) = specification.check_limits("ctle", table.drop(index="cmrr"), "spec.csv", SPEC)
    assert "row cmrr (CMRR at DC, >= 30 dB) of the specification is missing" in problem
    other = table.copy()
    other.loc["noise", "unit"] = "uVrms"
    (problem,) = specification.check_limits("ctle", other, "spec.csv", SPEC)
    assert "row noise: unit 'uVrms', the specification's is 'mVrms'" in problem


def test_a_state_row_holds_any_limit_and_a_limit_is_never_state():
    assert specification.held_within("state", "0.1 to 0.35") and specification.held_within("state", "state")
    assert not specification.held_within("<= 20", "state")
    assert specification.held_within("<= 3", "0.6 to 3") and not specification.held_within("0.6 to 3", "<= 3")


# ---------------------------------------------------------------- 2. the conditions
@pytest.mark.parametrize("name", BLOCKS)
def test_every_block_sweeps_the_specifications_conditions(name):
    assert specification.check_conditions(load(name), SPEC) == []


def test_the_kit_holds_the_yield_count_the_device_limit_and_the_em_temperature():
    assert specification.check_kit(SPEC) == []


def with_plan(block, plan, **changes):
    return replace(block, plans={**block.plans, plan: replace(block.plans[plan], **changes)})


def test_a_missing_corner_supply_or_temperature_fails():
    ctle = load("ctle")
    full = ctle.plans["full"]
    for corner in ("ss/Rhi/Chi", "tt"):
        (problem,) = specification.check_conditions(with_plan(ctle, "full", corners=tuple(c for c in full.corners if c != corner)), SPEC)
        assert f"lacks 1 of the 45 crossed corners: {corner}" in problem
    (problem,) = specification.check_conditions(with_plan(ctle, "full", vdds=(1.62, 1.98)), SPEC)
    assert "lacks the supply point(s) 1.8" in problem
    (problem,) = specification.check_conditions(with_plan(ctle, "full", temps=(-40.0, 27.0)), SPEC)
    assert "lacks the temperature point(s) 125" in problem


@pytest.mark.parametrize("plan", specification.CI_PLANS)
def test_ci_monte_carlo_one_sample_short_fails(plan):
    ctle = load("ctle")
    (problem,) = specification.check_conditions(with_plan(ctle, plan, mc_samples=29), SPEC)
    assert f"plan {plan} (CI) runs 29 Monte Carlo samples" in problem
    assert specification.check_conditions(with_plan(ctle, plan, mc_samples=30), SPEC) == []


def test_the_em_temperature_one_degree_short_fails():
    cml = load("cml_driver")
    em = {**cml.layout["em"], "temp": 124}
    (problem,) = specification.check_conditions(replace(cml, layout={**cml.layout, "em": em}), SPEC)
    assert "derates to 124 C" in problem
    (problem,) = specification.check_kit(SPEC, em_temp=124)
    assert "em.py derates to 124 C" in problem
    assert specification.check_kit(SPEC, em_temp=126) == []  # hotter is stricter


def test_yield_count_one_short_fails():
    (problem,) = specification.check_kit(SPEC, yield_samples=499)
    assert "make yield runs 499 Monte Carlo samples" in problem
    assert specification.check_kit(SPEC, yield_samples=500) == []


@pytest.mark.parametrize("term", ["vgs", "vds", "vbs", "vgd"])
def test_a_device_limit_past_the_specifications_fails(tmp_path, term):
    path = tmp_path / "device_limits.toml"
    path.write_text(Path(specification.__file__).with_name("device_limits.toml").read_text())
    lines = path.read_text().splitlines()
    start = lines.index("[sky130_fd_pr__pfet_01v8]")
    at = next(k for k in range(start, len(lines)) if lines[k].startswith(f"{term} ="))
    lines[at] = f"{term} = 1.96"
    path.write_text("\n".join(lines) + "\n")
    (problem,) = specification.check_kit(SPEC, limits_file=path)
    assert f"sky130_fd_pr__pfet_01v8 {term} = 1.96" in problem
    lines[at] = f"{term} = 1.94"  # tighter passes
    path.write_text("\n".join(lines) + "\n")
    assert specification.check_kit(SPEC, limits_file=path) == []


# ---------------------------------------------------------------- 3. the faults
@pytest.mark.parametrize("name", BLOCKS)
def test_every_fault_of_the_specification_is_planted(name):
    assert specification.check_faults(load(name), SPEC) == []


def test_a_missing_fault_or_a_dropped_check_fails():
    ctle = load("ctle")
    without = replace(ctle, faults=tuple(f for f in ctle.faults if f.get("spec") != "Vittoz resistor doubled"))
    (problem,) = specification.check_faults(without, SPEC)
    assert "the specification's fault 'Vittoz resistor doubled' (netlist, must fail current peaking) is not in the table" in problem
    dropped = replace(ctle, faults=tuple({**f, "expect": ["current"]} if f.get("spec") == "Vittoz resistor doubled" else f
                                         for f in ctle.faults))
    (problem,) = specification.check_faults(dropped, SPEC)
    assert "is not expected to fail peaking, which the specification says must fail" in problem
    moved = replace(ctle, layout_faults=tuple(f for f in ctle.layout_faults if f.get("spec") != "a net shorted"),
                    faults=ctle.faults + tuple(f for f in ctle.layout_faults if f.get("spec") == "a net shorted"))
    (problem,) = specification.check_faults(moved, SPEC)
    assert "is planted in the netlist; the specification plants 'a net shorted' in the layout" in problem
    renamed = replace(ctle, faults=tuple({**f, "spec": "Vittoz resistor tripled"} if f.get("spec") == "Vittoz resistor doubled"
                                         else f for f in ctle.faults))
    problems = specification.check_faults(renamed, SPEC)
    assert any("names 'Vittoz resistor tripled', which is not a fault the specification" in p for p in problems)
