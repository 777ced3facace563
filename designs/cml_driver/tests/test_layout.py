"""The CML driver's layout is DRC and LVS clean, its output pair sits in one guard ring, its
straps carry the current, and the extracted netlist passes every row but the listed gaps at tt and the
two extreme crossed corners (its planted faults: test_faults.py)."""

from bencheye import datasheet, em, figures, gaps, spec


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors


def test_guard_ring_holds_the_output_pair_and_its_dummies(built):
    assert built.ring.passed, str(built.ring)
    assert "22 found, 22 expected" in str(built.ring)


def test_layout_area_inside_the_spec(cml, built):
    limit = spec.parse_limit(spec.load(cml.spec).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_every_strap_is_found_and_wide_enough(cml, built):
    """Each strap of [layout.em] is under its label, and carries 15 mA within the derated limit."""
    found = em.widths(built.gds, cml.top, cml.layout["em"]["straps"], built.folder)
    assert all(s.width is not None for s in found), found
    j = {k: v * em.derating(125) for k, v in em.lef_limits().items()}
    assert all(15.0 <= s.width * j[s.layer] for s in found), [(s.net, s.width) for s in found]


def test_limits_come_from_the_pdk(cml):
    limits = em.lef_limits()
    assert limits["met1"] == limits["met2"] < limits["met3"] == limits["met4"] < limits["met5"]
    assert 0.25 < em.derating(125) < 0.35 and em.derating(90) == 1.0


def test_post_layout_datasheet_passes_every_row_but_the_listed_gaps(cml, tmp_path):
    built, res = datasheet.run_post(cml, tmp_path, cml.plan("post_short"))
    table = figures.figures(res)
    assert set(res.grid[res.grid.quantity == "power"].corner) == {"tt", "ss/Rhi/Chi", "ff/Rlo/Clo"}
    assert table.loc["area", "worst_condition"] == "layout bounding box"
    assert gaps.check("cml_driver", table) == [], table[["figure", "limit", "min", "max", "pass"]].to_string()
