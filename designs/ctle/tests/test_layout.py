"""The CTLE: the layout is DRC and LVS clean, its guard ring is there, and the extracted netlist
passes every datasheet row at tt and the two extreme corners (its planted faults: test_faults.py)."""

from bencheye import datasheet, figures, layout, spec


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors
    assert "Circuits match uniquely." in built.lvs.report.read_text()


def test_guard_ring_encloses_the_input_pair(built):
    ring = built.ring
    assert built.clean and ring.passed, str(ring)
    assert "24 found, 24 expected" in str(ring) and "encloses all 24 input-pair gates" in str(ring)


def test_guard_ring_broken_by_a_gap_fails(ctle, tmp_path):
    """The ring with a 1 um gap is open: no hole, so no enclosure (the removed ring is in test_faults.py)."""
    broken = layout.build(ctle, tmp_path, "ring_gap", lvs=False, pex=False)
    ring = broken.ring
    assert not ring.passed
    assert "no closed p-tap ring encloses every input-pair gate" in str(ring)


def test_pair_degeneration_and_loads_share_one_axis(built):
    assert set(built.axes) == {"pair", "degeneration", "loads"}
    assert max(built.axes.values()) - min(built.axes.values()) < 0.01, built.axes


def test_layout_area_inside_the_spec(ctle, built):
    limit = spec.parse_limit(spec.load(ctle.spec).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_extracted_netlist_has_parasitics(built):
    text = built.pex_netlist.read_text()
    resistors = sum(line[:1] == "R" for line in text.splitlines())
    capacitors = sum(line[:1] == "C" for line in text.splitlines())
    assert resistors > 100 and capacitors > 100, (resistors, capacitors)


def test_post_layout_datasheet_passes_every_row(ctle, tmp_path):
    built, res = datasheet.run_post(ctle, tmp_path, ctle.plan("post_short"))
    table = figures.figures(res)
    assert set(res.grid[res.grid.quantity == "dc_gain"].corner) == {"tt", "ss/Rlo/Clo", "ff/Rhi/Chi"}
    assert res.plan.mc_samples == 30
    assert table.loc["area", "worst_condition"] == "layout bounding box"
    assert table["pass"].all(), table[["figure", "limit", "min", "max", "pass"]].to_string()
