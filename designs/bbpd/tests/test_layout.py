"""Release 6: the detector's layout is DRC and LVS clean, its preamplifier's input pair sits in one
guard ring, the box is inside the area row, and the extracted netlist passes every row at typical and
the two extreme crossed corners but those gaps.csv lists."""

from bencheye import datasheet, figures, gaps, spec


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors


def test_guard_ring_holds_the_preamplifier_pair_and_its_dummies(built):
    assert built.ring.passed, str(built.ring)
    assert "10 found, 10 expected" in str(built.ring)


def test_layout_area_inside_the_spec(bbpd, built):
    limit = spec.parse_limit(spec.load(bbpd.spec).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_post_layout_datasheet_passes_every_row_but_the_listed_gaps(bbpd, built, tmp_path):
    """The session's layout (clean: the tests above) extracted with R and C, on the post_short plan: every
    row passes but those gaps.csv lists; clock-to-Q, listed for the extraction's wiring capacitance, fails."""
    built, res = datasheet.run_post(bbpd, tmp_path, bbpd.plan("post_short"), built=built)
    table = figures.figures(res)
    assert set(res.grid[res.grid.quantity == "clk_q"].corner) == {"tt", "ss/Rlo/Clo", "ff/Rhi/Chi"}
    assert table.loc["area", "worst_condition"] == "layout bounding box"
    listed = {g.figure for g in gaps.load() if g.block == "bbpd"}
    failing = set(table.index[~table["pass"]])
    assert failing <= listed, table[["figure", "limit", "min", "max", "pass"]].to_string()
    assert "clk_q" in failing
