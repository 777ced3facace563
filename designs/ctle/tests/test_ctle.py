"""The CTLE meets every row of its specification over the 45 PVT conditions and the fixed-seed Monte
Carlo (short plan), the datasheet is complete and repeatable, and every row can fail (the planted
circuit faults are in test_faults.py)."""

from dataclasses import replace

import numpy as np
import pandas as pd
import pytest

from bencheye import datasheet, figures, spec
from bencheye.plan import Condition
from bencheye.run import simulate

NOMINAL = Condition("tt", 1.8, 27)
EYE_AT = [NOMINAL, Condition("ss/Rlo/Clo", 1.62, 125), Condition("ss/Rlo/Clo", 1.62, -40),
          Condition("ff/Rhi/Chi", 1.98, -40), Condition("ff/Rlo/Clo", 1.98, 125)]
PVT_ONLY = ["startup", "eye_h", "device_limits", "eye_v", "icm"]
CROSSED = {f"{m}{r}{c}" for m in ("tt", "ff", "ss", "fs", "sf") for r in ("", "/Rlo", "/Rhi") for c in ("", "/Clo", "/Chi")}


@pytest.fixture(scope="module")
def results(ctle, tmp_path_factory):
    return simulate(ctle, ctle.plan("short"), tmp_path_factory.mktemp("ctle"))


@pytest.fixture(scope="module")
def table(results):
    return figures.figures(results)


def conditions(frame, quantity):
    part = frame[frame.quantity == quantity]
    return [Condition(c, v, t) for c, v, t in zip(part.corner, part.vdd, part.temp)]


def test_sweep_covers_every_crossed_corner(results):
    """MOS x resistor x capacitor: 45 process corners x 3 supplies x 3 temperatures."""
    assert len(conditions(results.grid, "dc_gain")) == 405 == len(set(conditions(results.grid, "dc_gain")))
    assert set(results.grid[results.grid.quantity == "dc_gain"].corner) == CROSSED
    assert len(results.runs_of("pvt")) == 45


def test_monte_carlo_at_nominal_and_two_worst_corners(ctle, results):
    per = results.mc[results.mc.quantity == "vos"].groupby(["corner", "vdd", "temp"], sort=False).size()
    assert len(per) == 3 and (per == ctle.plan("short").mc_samples).all()
    assert all(c[0] in CROSSED for c in per.index)
    assert Condition(*per.index[0]) == NOMINAL == results.mc_conditions[0]
    assert len({c[0] for c in per.index}) == 3


def test_every_row_passes(table):
    assert len(table) == 14
    assert table["pass"].all(), table.loc[~table["pass"], ["figure", "limit", "min", "typ", "max", "yield"]]
    assert (table["yield"].drop(index=PVT_ONLY) == 1.0).all()
    assert table.loc[PVT_ONLY, "yield"].isna().all()  # PVT only, said so in the datasheet


def test_worst_condition_names_every_axis(table):
    for where in table.worst_condition:
        if where != "device sizes of the netlist":
            assert where.split()[0].count("/") == 2, where


def test_transient_benches_at_the_extreme_corners(results):
    stuck = results.grid[results.grid.quantity == "stuck"]
    assert set(stuck.corner) == {"tt", "ss/Rlo/Clo", "ss/Rhi/Chi", "ff/Rhi/Chi"}
    assert len(stuck) == 4 * 2 * 2 * 2 and not stuck.value.any()
    assert sorted(conditions(results.grid, "eye_h"), key=str) == sorted(EYE_AT, key=str)


def test_ctle_opens_the_eye_the_channel_closes(results):
    g = results.grid
    value = lambda q: g[g.quantity == q].value.to_numpy(float)  # noqa: E731
    assert (value("eye_h") > value("channel_h")).all() and (value("eye_v") > value("channel_v")).all()
    assert (value("channel_h") < 80).all()  # the channel alone leaves a partly closed eye


def test_min_typ_max_ordered(table):
    assert (table["min"] <= table.typ + 1e-12).all() and (table.typ <= table["max"] + 1e-12).all()


def test_measurements_are_physical(results):
    g = results.grid
    at = lambda q: float(g[(g.quantity == q) & (g.corner == "tt") & (g.vdd == 1.8) & (g.temp == 27)].value.iloc[0])  # noqa: E731
    assert 0.5e9 < at("f_peak") < 5e9
    assert 1.2 < at("vocm") < 1.8
    assert results.mc[results.mc.quantity == "vos"].value.abs().max() < 30  # mV


def test_datasheet_written(results, table, tmp_path):
    datasheet.write_csv(table, tmp_path / "datasheet.csv")
    csv = pd.read_csv(tmp_path / "datasheet.csv")
    assert list(csv.columns) == ["figure", "specification", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]
    text = datasheet.markdown(results, table)
    assert "| peaking | >= 6 dB | >= 6 | dB |" in text and "| core current | <= 3 mA | 0.6 to 3 | mA |" in text and "slow-nfet" in text
    assert "What the CTLE buys" in text and "A sample passes the offset row if |V_os| <= 3 x" in text
    assert "crossed with resistor nom, lo, hi and capacitor nom, lo, hi (45 process corners)" in text
    datasheet.plots(results, table, tmp_path)
    for png in ("bode.png", "mc_histograms.png", "eye.png"):
        assert (tmp_path / png).stat().st_size > 1000


def test_same_seed_same_datasheet(ctle, tmp_path):
    plan = (ctle.plan("short").with_bench("startup", corners=["tt"]).with_bench("eye", points=[["tt", 1.8, 27]])
            .with_bench("icm", corners=["tt"]))
    for name in ("a", "b"):
        datasheet.write_csv(figures.figures(simulate(ctle, plan, tmp_path / name)), tmp_path / f"{name}.csv")
    assert (tmp_path / "a.csv").read_text() == (tmp_path / "b.csv").read_text()


def test_yield_counts_samples_passing_every_row():
    # two rows each passed by 3 of 4 samples, but by different samples: every-row yield is 2/4, not 9/16
    index = pd.MultiIndex.from_tuples([("tt", 1.8, 27.0, s) for s in range(4)], names=["corner", "vdd", "temp", "sample"])
    passes = pd.DataFrame(dict(a=[True, True, True, False], b=[False, True, True, True]), index=index)
    (only,) = figures.overall_yield(passes)
    assert (only["passed"], only["samples"]) == (2, 4)


def test_clopper_pearson():
    lo, hi = figures.clopper_pearson(30, 30)
    assert hi == 1.0 and lo == pytest.approx(0.8843, abs=1e-3)
    lo, hi = figures.clopper_pearson(250, 500)
    assert lo < 0.5 < hi and hi - lo == pytest.approx(0.0895, abs=2e-3)


def test_a_failing_sample_fails_its_row(ctle, results):
    table = spec.load(ctle.spec)
    mc = results.mc.copy()
    planted = replace(results, mc=mc)
    mc.loc[mc.index[mc.quantity == "peaking"][5], "value"] = 5.0
    mc.loc[mc.index[mc.quantity == "vos"][7], "value"] = 16.0  # beyond 3 x the 5 mV sigma limit
    passes = figures.sample_passes(planted, table)
    assert not passes.iloc[5]["peaking"] and not passes.iloc[7]["offset_sigma"]
    assert passes.drop(index=passes.index[[5, 7]]).all().all()


def test_every_row_can_fail(results, tmp_path):
    """Each row's check is seen failing when its measurement crosses the limit (planted on a copy of
    the results; the circuit faults of test_faults.py plant the rest on the netlist)."""
    from bencheye.netlist import set_params

    big = tmp_path / "big_cap.spice"
    big.write_text(set_params(results.netlist.read_text(), "XCS", "ctle", W=150, L=150))
    grid, mc = results.grid.copy(), results.mc.copy()

    def plant(frame, quantity, k, value):
        frame.loc[frame.index[frame.quantity == quantity][k], "value"] = value

    plant(grid, "noise", 0, 1.5)
    plant(grid, "gm_spread", 4, 20.0)
    plant(mc, "cmrr", 3, 25.0)
    plant(mc, "psrr", 4, 15.0)
    plant(grid, "eye_h", 0, 55.0)
    plant(grid, "eye_v", 1, 60.0)
    plant(grid, "startup", 0, 12.0)
    plant(grid, "icm_margin", 2, -0.05)
    plant(grid, "device_margin", 3, -0.01)
    table = figures.figures(replace(results, netlist=big, grid=grid, mc=mc))
    for key in ("noise", "gm_spread", "cmrr", "psrr", "eye_h", "eye_v", "startup", "area", "icm", "device_limits"):
        assert not table.loc[key, "pass"], key
    assert table["pass"].sum() == 4  # current, DC gain, peaking and offset still pass


def test_start_up_settle_and_stuck(ctle):
    measure = ctle.measure
    t = np.linspace(0, 30e-6, 3001)
    ramp = 1e-6
    vr = 0.065 * (1 - np.exp(-np.clip(t - ramp, 0, None) / 1e-6))
    settle, stuck = measure.settle(t, vr, ramp, 27)
    assert settle == pytest.approx(3e-6, rel=0.01) and not stuck  # within 5 % after 3 time constants
    settle, stuck = measure.settle(t, np.full_like(t, 1e-4), ramp, 27)
    assert stuck
