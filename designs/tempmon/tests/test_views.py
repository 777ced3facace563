"""The temperature monitor's hand-over views agree with its layout: the LEF and the symbol
come out of a fresh build as committed, and the LEF's pins sit on the boundary with direction and use
(the block has no behavioural model)."""

import re

import pytest

from bencheye import views


@pytest.fixture(scope="module")
def lef(built, tmp_path_factory):
    return views.write_lef(built, tmp_path_factory.mktemp("lef") / "tempmon.lef").read_text()


def test_lef_regenerated_identically(tm, lef):
    assert lef == (tm.folder / tm.views["lef"]).read_text()


def test_lef_pins_on_the_boundary_with_direction_and_use(tm, lef):
    pins = {p.name: (p.direction, p.use) for p in views.lef_pins(lef)}
    assert list(pins) == [p.name for p in tm.pins]
    assert pins == {p.name: (p.direction.upper(), p.use.upper()) for p in tm.pins}
    x_origin, y_origin = (float(v) for v in re.search(r"ORIGIN (\S+) (\S+) ;", lef).groups())
    width, height = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    x0, y0, x1, y1 = -x_origin, -y_origin, width - x_origin, height - y_origin  # the cell's box in the LEF
    for name in pins:
        body = re.search(rf"PIN {name}\n(.*?)END {name}", lef, re.DOTALL).group(1)
        rects = [[float(v) for v in r.split()] for r in re.findall(r"RECT ([^;]+);", body)]
        assert rects, name
        on_edge = any(a - x0 < 1.0 or b - y0 < 1.0 or x1 - c < 1.0 or y1 - d < 1.0 for a, b, c, d in rects)
        assert on_edge, (name, rects)
    assert "OBS" in lef


def test_lef_is_the_layouts_box(built, lef):
    """The LEF's size is the layout's bounding box (the area row's figure after layout)."""
    width, height = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    x0, y0, x1, y1 = built.bbox
    assert width == pytest.approx(x1 - x0, abs=0.01)
    assert height == pytest.approx(y1 - y0, abs=0.01)


def test_symbol_regenerated_from_the_lef(tm, lef):
    text = views.symbol(views.lef_pins(lef))
    assert text == (tm.folder / tm.views["symbol"]).read_text()
    assert views.symbol_pins(text) == [p.name for p in tm.pins]
