"""The temperature monitor's layout is DRC and LVS clean, its bipolar array and its output
legs are common-centroid, the legs sit in the checked p-tap ring, the box is inside the area row, and
the extracted netlist passes every row at typical and the two extreme crossed corners (but the slope,
which gaps.csv lists)."""

from collections import Counter

import pytest

from bencheye import datasheet, figures, gaps, spec
from bencheye.netlist import cards


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors


def test_guard_ring_holds_the_four_leg_devices(built):
    assert built.ring.passed, str(built.ring)
    assert "4 found, 4 expected" in str(built.ring)


def test_layout_area_inside_the_spec(tm, built):
    limit = spec.parse_limit(spec.load(tm.spec).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_bipolar_array_is_drawn_unit_by_unit(built):
    """25 extracted pnp units (3.4 x 3.4 um emitters): one on VBE1, eight on VBE8, sixteen dummies with
    every terminal at VSS."""
    units = [c.split() for c in cards(built.lvs_netlist.read_text())
             if c.split() and c.split()[-1] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    assert len(units) == 25
    assert all(u[1:3] == ["VSS", "VSS"] for u in units), units  # collector and base
    assert Counter(u[3] for u in units) == {"VBE1": 1, "VBE8": 8, "VSS": 16}


def test_bipolar_array_is_common_centroid(built):
    """Q1 in the middle, Q8's eight units around it, the sixteen dummies around those: the emitter
    centroids of the three coincide (the floorplan prints them from the units' placements)."""
    a = built.axes
    assert (a["q1_n"], a["q8_n"], a["qd_n"]) == (1, 8, 16)
    for k in ("q8", "qd"):
        assert a[f"{k}_x"] == pytest.approx(a["q1_x"], abs=0.005)
        assert a[f"{k}_y"] == pytest.approx(a["q1_y"], abs=0.005)


def test_output_legs_are_common_centroid(built):
    """MA2 MB2 over MB1 MA1: the gate centroid of leg A (MA2, MA1) is leg B's (MB2, MB1), on the axis."""
    a = built.axes
    assert a["leg_a_x"] == pytest.approx(a["leg_b_x"], abs=0.005)
    assert a["leg_a_y"] == pytest.approx(a["leg_b_y"], abs=0.005)
    assert a["leg_a_x"] == pytest.approx(a["ax"], abs=0.005)


def test_post_layout_datasheet_passes_every_row_but_the_listed_gap(tm, built, tmp_path):
    """The test session's layout (clean: the tests above) extracted with R and C, on the post_short plan."""
    built, res = datasheet.run_post(tm, tmp_path, tm.plan("post_short"), built=built)
    table = figures.figures(res)
    assert set(res.grid[res.grid.quantity == "idd"].corner) == {"tt", "ss/Rhi", "ff/Rlo"}
    assert table.loc["area", "worst_condition"] == "layout bounding box"
    listed = {g.figure for g in gaps.load() if g.block == "tempmon"}  # the slope: gaps.csv, with its reason
    held = table.drop(index=[k for k in listed if k in table.index])
    assert held["pass"].all(), table[["figure", "limit", "min", "max", "pass"]].to_string()
