"""Release 3a: the layout is DRC and LVS clean, its planted faults are caught, and the extracted
netlist passes every datasheet row at tt and the two extreme corners."""

import pytest

from bencheye import ctle, faults, layout, postlayout, spec


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return layout.build(tmp_path_factory.mktemp("layout"))


def test_layout_is_drc_and_lvs_clean(built):
    assert built.drc_count == 0, built.drc_why
    assert built.lvs.match and built.lvs.unique and built.lvs.pins_match
    assert not built.lvs.property_errors
    assert "Circuits match uniquely." in built.lvs.report.read_text()


def test_layout_area_inside_the_spec(built):
    limit = spec.parse_limit(spec.load(ctle.SPEC).loc["area", "limit"])
    assert limit.holds(built.area_mm2), built.area_mm2


def test_extracted_netlist_has_parasitics(built):
    text = built.pex_netlist.read_text()
    resistors = sum(line[:1] == "R" for line in text.splitlines())
    capacitors = sum(line[:1] == "C" for line in text.splitlines())
    assert resistors > 100 and capacitors > 100, (resistors, capacitors)


def test_layout_faults_are_caught(tmp_path):
    table = faults.run_layout(tmp_path)
    assert list(table.fault) == [f.name for f in faults.LAYOUT_FAULTS]
    assert (table.caught == "yes").all(), table.to_string()


def test_post_layout_datasheet_passes_every_row(tmp_path):
    built, res = postlayout.run(ctle.POST, tmp_path / "benches", tmp_path / "layout")
    table = ctle.figures(res)
    assert set(res.pvt.corner) == {"tt", "ss", "ff"} and res.plan.mc_samples == 30
    assert table.loc["area", "worst_condition"] == "layout bounding box"
    assert table["pass"].all(), table[["figure", "limit", "min", "max", "pass"]].to_string()
