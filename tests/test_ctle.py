"""Releases 1b and 2a: the CTLE meets every row of its specification over the 45 PVT conditions and
the fixed-seed Monte Carlo (short form), the datasheet is complete and repeatable, and every row can
fail (the planted circuit faults are in test_faults.py)."""

from dataclasses import replace

import pandas as pd
import pytest

from bencheye import ctle, spec


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return ctle.simulate(ctle.SHORT, tmp_path_factory.mktemp("ctle"))


@pytest.fixture(scope="module")
def table(results):
    return ctle.figures(results)


def test_sweep_covers_45_conditions(results):
    assert len(results.pvt) == 45
    assert set(results.pvt.corner) == {"tt", "ff", "ss", "fs", "sf"}
    assert len(results.bode) == 45


def test_monte_carlo_at_nominal_and_two_worst_corners(results):
    conditions = results.mc.groupby(["corner", "vdd", "temp"], sort=False).size()
    assert len(conditions) == 3 and (conditions == ctle.SHORT.mc_samples).all()
    assert conditions.index[0] == ctle.NOMINAL
    assert len({c[0] for c in conditions.index}) == 3


def test_every_row_passes(table):
    assert len(table) == 11
    assert table["pass"].all(), table.loc[~table["pass"], ["figure", "limit", "min", "typ", "max", "yield"]]
    assert (table["yield"].drop(index=list(ctle.TRANSIENT)) == 1.0).all()
    assert table.loc[list(ctle.TRANSIENT), "yield"].isna().all()  # PVT only, said so in the datasheet


def test_transient_benches_at_three_corners(results):
    assert set(results.startup.corner) == {"tt", "ss", "ff"}
    assert len(results.startup) == 3 * 2 * 2 * 2 and not results.startup.stuck.any()
    assert [tuple(r) for r in results.eye[["corner", "vdd", "temp"]].itertuples(index=False)] == list(ctle.EXTREMES)


def test_ctle_opens_the_eye_the_channel_closes(results):
    e = results.eye
    assert (e.eye_h > e.channel_h).all() and (e.eye_v > e.channel_v).all()
    assert (e.channel_h < 80).all()  # the channel alone leaves a partly closed eye


def test_min_typ_max_ordered(table):
    assert (table["min"] <= table.typ + 1e-12).all() and (table.typ <= table["max"] + 1e-12).all()


def test_measurements_are_physical(results):
    nom = results.pvt[ctle._is_nominal(results.pvt)].iloc[0]
    assert 0.5e9 < nom.f_peak < 5e9
    assert 1.2 < nom.vocm < 1.8
    assert results.mc.vos.abs().max() < 30  # mV


def test_datasheet_written(results, table, tmp_path):
    ctle.write_datasheet(results, table, tmp_path / "datasheet.csv", tmp_path / "datasheet.md")
    csv = pd.read_csv(tmp_path / "datasheet.csv")
    assert list(csv.columns) == ["figure", "brief", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]
    text = (tmp_path / "datasheet.md").read_text()
    assert ">= 6 dB at 500 MHz" in text and "0.6 to 3" in text and "slow-nfet" in text
    ctle.plots(results, table, tmp_path)
    assert "What the CTLE buys" in text
    for png in ("bode.png", "mc_histograms.png", "eye.png"):
        assert (tmp_path / png).stat().st_size > 1000


def test_same_seed_same_datasheet(tmp_path):
    plan = replace(ctle.SHORT, startup_corners=("tt",), eye_points=(ctle.NOMINAL,))
    first, again = (ctle.simulate(plan, tmp_path / name) for name in ("a", "b"))
    for res, name in ((first, "a.csv"), (again, "b.csv")):
        ctle.write_datasheet(res, ctle.figures(res), tmp_path / name, None)
    assert (tmp_path / "a.csv").read_text() == (tmp_path / "b.csv").read_text()


def test_yield_counts_samples_passing_every_row():
    # two rows each passed by 3 of 4 samples, but by different samples: every-row yield is 2/4, not 9/16
    mc = pd.DataFrame(dict(corner="tt", vdd=1.8, temp=27, sample=range(4)))
    passes = pd.DataFrame(dict(a=[True, True, True, False], b=[False, True, True, True]))
    (only,) = ctle.overall_yield(mc, passes)
    assert (only["passed"], only["samples"]) == (2, 4)


def test_clopper_pearson():
    lo, hi = ctle.clopper_pearson(30, 30)
    assert hi == 1.0 and lo == pytest.approx(0.8843, abs=1e-3)
    lo, hi = ctle.clopper_pearson(250, 500)
    assert lo < 0.5 < hi and hi - lo == pytest.approx(0.0895, abs=2e-3)


def test_a_failing_sample_fails_its_row(results):
    table = spec.load(ctle.SPEC)
    mc = results.mc.copy()
    mc.loc[5, "peaking"] = 5.0
    mc.loc[7, "vos"] = 16.0  # beyond 3 x the 5 mV sigma limit
    passes = ctle.sample_passes(mc, table, area=0.004)
    assert not passes.loc[5, "peaking"] and not passes.loc[7, "offset_sigma"]
    assert passes.drop(index=[5, 7]).all().all()


def test_every_row_can_fail(results, tmp_path):
    """Each row's check is seen failing when its measurement crosses the limit (planted on a copy of
    the results; the circuit faults of test_faults.py plant the rest on the netlist)."""
    from dataclasses import replace as copy_with

    from bencheye.netlist import set_params

    big = tmp_path / "big_cap.spice"
    big.write_text(set_params(results.netlist.read_text(), "XCS", "ctle", W=150, L=150))
    pvt, mc, eye, su = (f.copy() for f in (results.pvt, results.mc, results.eye, results.startup))
    pvt.loc[0, "noise"] = 1.5
    pvt.loc[(pvt.corner == "ss") & (pvt.temp == 125), "gm"] *= 1.4  # a 20 % spread over temperature
    mc.loc[3, "cmrr"] = 25.0
    mc.loc[4, "psrr"] = 15.0
    eye.loc[0, "eye_h"] = 55.0
    su.loc[0, "settle_us"] = 12.0
    planted = copy_with(results, netlist=big, pvt=pvt, mc=mc, eye=eye, startup=su)
    table = ctle.figures(planted)
    for key in ("noise", "gm_spread", "cmrr", "psrr", "eye_h", "startup", "area"):
        assert not table.loc[key, "pass"], key
