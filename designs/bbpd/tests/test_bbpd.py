"""The phase detector on its short plan (latches at typical and six crossed corners, each at
one extreme of supply and temperature, the fixed-seed Monte Carlo at nominal, the link benches at typical):
every row passes but those gaps.csv lists, and the benches measure what they say (planted faults: test_faults.py)."""

import numpy as np
import pytest

from bencheye import figures, gaps
from bencheye.run import simulate


@pytest.fixture(scope="module")
def results(bbpd, tmp_path_factory):
    return simulate(bbpd, bbpd.plan("short"), tmp_path_factory.mktemp("bbpd"))


@pytest.fixture(scope="module")
def table(results):
    return figures.figures(results)


def grid(results, quantity):
    part = results.grid[results.grid.quantity == quantity]
    return part.assign(value=part.value.astype(float))


def test_every_row_passes_but_the_listed_gaps(table):
    """Every row passes but those gaps.csv lists with their measured reasons; the short plan holds the
    corner where the output swing falls short (ss/Rlo/Clo, 1.62 V, 125 C), so that row fails here too."""
    assert len(table) == 11
    listed = {g.figure for g in gaps.load() if g.block == "bbpd"}
    failing = set(table.index[~table["pass"]])
    assert failing <= listed, table.loc[sorted(failing - listed), ["figure", "limit", "min", "typ", "max", "yield"]]
    assert "swing" in failing
    held = [k for k in ("clk_q", "offset", "sens", "swing", "power") if k not in listed]
    assert (table.loc[held, "yield"] == 1.0).all(), table.loc[held, "yield"]


def test_the_short_plan_runs_where_it_says(bbpd, results):
    assert len(grid(results, "clk_q")) == len(bbpd.plan("short").points("latch")) == 7
    assert len(grid(results, "pd_dead")) == len(grid(results, "bit_errors")) == 1
    assert set(results.mc.corner) == {"tt", *[c.corner for c in results.mc_conditions[1:]]}


def test_decisions_have_little_hysteresis_and_no_systematic_offset(results):
    """Without mismatch the two thresholds straddle zero: the offset row then is the mismatch's."""
    assert (grid(results, "vos_sys").value.abs() < 0.5).all()
    hyst = grid(results, "hyst").value
    assert (hyst > 0).all() and (hyst < 10).all()


def test_regeneration_is_exponential(results):
    """tau from three decades of the input's distance to metastability: positive, and tens of ps."""
    tau = grid(results, "tau").value
    assert (tau > 5).all() and (tau < 60).all()


def test_the_loop_locks_at_the_data_crossings(results):
    """The loop's edge sampler sits at the crossings (so the data sampler at the eye's centre)."""
    assert (grid(results, "lock_phase").value.abs() < 0.1).all()
    assert (grid(results, "bit_errors").value == 0).all()


def test_swing_is_the_bias_fraction_of_the_supply_and_falls_hot(bbpd, results):
    """I_T R_L = ALPHA VDD holds at the nominal condition (within 5 %); hot, at 1.62 V, the swing falls under
    it at every corner of the plan (the swing row's shortfall, listed in gaps.csv with its measurements)."""
    alpha = bbpd.module("design").ALPHA
    s = grid(results, "swing")
    nominal = s[(s.corner == "tt") & (s.vdd == 1.8)].value.iloc[0]
    assert nominal == pytest.approx(alpha * 1.8e3, rel=0.05)
    hot = s[(s.vdd == 1.62) & (s.temp == 125)].value
    assert len(hot) == 3 and (hot < alpha * 1.62e3).all(), hot


def test_monte_carlo_offset_is_mismatch(bbpd, results):
    """The samples' offset spreads by mismatch (about 4.5 mV sigma at nominal over 200 samples; 30 samples,
    the specification's CI count, give it within -20 % and +34 % at 95 %) around no systematic offset (within four standard errors)."""
    vos = results.mc[results.mc.quantity == "vos"].value.astype(float)
    assert len(vos) == bbpd.plan("short").mc_samples == 30 and 3 < vos.std() < 7
    assert abs(vos.mean()) < 4 * vos.std() / np.sqrt(len(vos))


def test_area_row_can_fail(results, tmp_path):
    """Before layout the area row is the netlist's device sum: a 120 x 120 um compensation capacitor on
    a copy of the netlist breaks it (the other rows' faults: test_faults.py)."""
    from dataclasses import replace

    from bencheye.netlist import set_params

    big = tmp_path / "big_cap.spice"
    big.write_text(set_params(results.netlist.read_text(), "XCC", "bbpd_bias", W=120, L=120))
    table = figures.figures(replace(results, netlist=big))
    assert not table.loc["area", "pass"]
    clean = figures.figures(results)
    assert clean.loc["area", "pass"]
    assert (table.drop(index="area")["pass"] == clean.drop(index="area")["pass"]).all()
