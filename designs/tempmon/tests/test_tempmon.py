"""The temperature monitor over the 45 crossed corners x 3 supplies x 8 temperatures, start-up at the
extremes and a fixed-seed Monte Carlo whose every sample is trimmed at 27 C and read at every
temperature (short plan): every row passes but the one gaps.csv lists, and the benches measure what they say."""

import numpy as np
import pytest

from bencheye import figures, gaps
from bencheye.run import simulate

CROSSED = {f"{m}{r}{c}" for m in ("tt", "ff", "ss", "fs", "sf") for r in ("", "/Rlo", "/Rhi") for c in ("", "/Clo", "/Chi")}


@pytest.fixture(scope="module")
def results(tm, tmp_path_factory):
    return simulate(tm, tm.plan("short"), tmp_path_factory.mktemp("tempmon"))


@pytest.fixture(scope="module")
def table(results):
    return figures.figures(results)


def grid(results, quantity):
    part = results.grid[results.grid.quantity == quantity]
    return part.assign(value=part.value.astype(float))


def mc(results, quantity):
    part = results.mc[results.mc.quantity == quantity]
    return part.assign(value=part.value.astype(float))


def test_sweep_covers_every_crossed_corner_supply_and_temperature(tm, results):
    r = grid(results, "trim_err")
    assert set(r.corner) == CROSSED and len(r) == 45 * 3 * 8
    assert sorted(r.temp.unique()) == sorted(float(t) for t in tm.params["temps"])


def test_every_row_passes_but_the_listed_gap(table):
    """Every row passes but the slope (every corner passes; with mismatch a part in five is outside 2 %),
    whose shortfall gaps.csv carries with its measured reason: the list and the table agree."""
    assert len(table) == 8
    assert gaps.check("tempmon", table) == []
    assert list(table.index[~table["pass"]]) == ["slope"]
    assert (table.loc[["trim_err", "raw_err", "supply_current"], "yield"] == 1.0).all()
    assert 0.5 < table.loc["slope", "yield"] < 1.0


def test_each_part_reads_its_trim_temperature_exactly(results):
    """The trim sets each corner's reading to 27 C at 1.8 V; elsewhere it is not zero."""
    r = grid(results, "trim_err")
    at = r[(r.temp == 27) & (r.vdd == 1.8)]
    assert (at.value.abs() < 1e-6).all()
    assert r.value.abs().max() > 0.05


def test_trim_narrows_the_spread(results):
    """The untrimmed Monte Carlo spread (the legs' mismatch) is what the alpha trim takes out."""
    raw, trimmed = mc(results, "raw_err"), mc(results, "trim_err")
    for note in ("at 27 C", "at 125 C"):
        assert trimmed[trimmed.note == note].value.std() < 0.7 * raw[raw.note == note].value.std()


def test_every_sample_reads_every_temperature(tm, results):
    r = mc(results, "trim_err")
    per = r.groupby(["corner", "vdd", "temp", "sample"]).size()
    assert (per == len(tm.params["temps"])).all() and len(per) == 3 * tm.plan("short").mc_samples


def test_delta_vbe_is_ptat_and_vbe_ctat(results):
    """The slope row reads Delta V_BE's slope about 1.5 % above (k/q) ln 8; the reading rises with temperature."""
    s = grid(results, "slope")
    assert 0.5 < s.value.min() and s.value.max() < 2.0
    t = grid(results, "t_read")
    tt = t[(t.corner == "tt") & (t.vdd == 1.8)].sort_values("temp")
    assert np.all(np.diff(tt.value) > 15)


def test_start_up_settles_everywhere(results):
    st = grid(results, "stuck")
    assert len(st) == 3 * 2 * 2 * 2 and st.value.sum() == 0
    assert grid(results, "settle").value.max() < 10
