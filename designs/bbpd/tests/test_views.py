"""The phase detector's hand-over views agree with its layout: the LEF and the symbol come out of a
fresh build as committed, the LEF's pins sit on the boundary with direction and use, and the symbol in
a user's bench gives the kit's own figures (the behavioural model: test_model.py)."""

import re

import pytest

from bencheye import views
from bencheye.plan import Plan
from bencheye.run import simulate


@pytest.fixture(scope="module")
def lef(built, tmp_path_factory):
    return views.write_lef(built, tmp_path_factory.mktemp("lef") / "bbpd.lef").read_text()


def test_lef_regenerated_identically(bbpd, lef):
    assert lef == (bbpd.folder / bbpd.views["lef"]).read_text()


def test_lef_pins_on_the_boundary_with_direction_and_use(bbpd, lef):
    pins = {p.name: (p.direction, p.use) for p in views.lef_pins(lef)}
    assert list(pins) == [p.name for p in bbpd.pins]
    assert pins == {p.name: (p.direction.upper(), p.use.upper()) for p in bbpd.pins}
    width, height = (float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", lef).groups())
    for name in pins:
        body = re.search(rf"PIN {name}\n(.*?)END {name}", lef, re.DOTALL).group(1)
        rects = [[float(v) for v in r.split()] for r in re.findall(r"RECT ([^;]+);", body)]
        on_edge = any(x0 < 1.0 or y0 < 1.0 or abs(x1 - width) < 1.0 or abs(y1 - height) < 1.0 for x0, y0, x1, y1 in rects)
        assert on_edge, (name, rects)
    assert "OBS" in lef


def test_symbol_regenerated_from_the_lef(bbpd, lef):
    text = views.symbol(views.lef_pins(lef))
    assert text == (bbpd.folder / bbpd.views["symbol"]).read_text()
    assert views.symbol_pins(text) == [p.name for p in bbpd.pins]


def test_symbol_in_a_users_bench_gives_the_kits_figures(bbpd, tmp_path):
    """The bench (tt, 1.8 V, 27 C, the clock late, data +-50 mV toggling) against the kit's latch bench
    at the same condition: the same supply current, UP held high (the clock is late), DOUT at full swing."""
    tb = views.run_testbench(bbpd, tmp_path)
    plan = Plan("one", ("tt",), (1.8,), (27.0,), 0, 0, 1, benches={"char": {"points": []}, "cdr": {"points": []}})
    res = simulate(bbpd, plan, tmp_path / "kit")
    kit = res.grid.set_index("quantity").value.astype(float)
    assert tb["idd"] * 1e3 == pytest.approx(kit["i_vdd"], rel=0.02)
    assert tb["up_lo"] > 0  # UP never falls: the clock is late at every transition
    assert tb["dout_hi"] == pytest.approx(-tb["dout_lo"], rel=0.02)
    assert tb["dout_hi"] * 1e3 == pytest.approx(kit["swing"], rel=0.05)
