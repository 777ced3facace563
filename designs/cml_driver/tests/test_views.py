"""The CML driver's hand-over views agree with its layout: the LEF and the symbol come out of a
fresh build as committed, the LEF's pins sit on the boundary with direction and use, and the symbol
in a user's bench gives the kit's own operating point."""

import re

import pytest

from bencheye import views


@pytest.fixture(scope="module")
def lef(built, tmp_path_factory):
    return views.write_lef(built, tmp_path_factory.mktemp("lef") / "cml_driver.lef").read_text()


def test_lef_regenerated_identically(cml, lef):
    assert lef == (cml.folder / cml.views["lef"]).read_text()


def test_lef_pins_on_the_boundary_with_direction_and_use(cml, lef):
    pins = {p.name: (p.direction, p.use) for p in views.lef_pins(lef)}
    assert list(pins) == [p.name for p in cml.pins]
    assert pins == {p.name: (p.direction.upper(), p.use.upper()) for p in cml.pins}
    width, height = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    for name in pins:
        body = re.search(rf"PIN {name}\n(.*?)END {name}", lef, re.DOTALL).group(1)
        rects = [[float(v) for v in r.split()] for r in re.findall(r"RECT ([^;]+);", body)]
        on_edge = any(x0 < 1.0 or y0 < 1.0 or abs(x1 - width) < 1.0 or abs(y1 - height) < 1.0 for x0, y0, x1, y1 in rects)
        assert on_edge, (name, rects)
    assert "OBS" in lef


def test_symbol_regenerated_from_the_lef(cml, lef):
    text = views.symbol(views.lef_pins(lef))
    assert text == (cml.folder / cml.views["symbol"]).read_text()
    assert views.symbol_pins(text) == [p.name for p in cml.pins]


def test_symbol_in_a_users_bench_gives_the_kits_operating_point(cml, tmp_path):
    """The bench (trim code 3, tt, 1.8 V, 27 C) against the kit's hand relation for the far-end swing
    and its own pvt bench's supply current window."""
    tb = views.run_testbench(cml, tmp_path)
    assert tb["vod1"] == pytest.approx(-tb["vod2"], rel=1e-3)  # symmetric
    design = cml.module("design")
    tech = design.calibrate(tmp_path / "design")
    hand = design.predict(tech, design.size(tech))["swing_1.8"]
    assert 2 * tb["vod1"] == pytest.approx(hand, rel=0.08)
    assert 10e-3 < tb["idd"] < 16e-3
