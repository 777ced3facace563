"""Release 1b: the CTLE meets every row of its specification at tt, 1.8 V, 27 C, and every planted
fault on a copy of its netlist is caught."""

import pandas as pd
import pytest

from bencheye import ctle, faults

SHORT = ctle.Plan(mc_samples=30, points_per_decade=10)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    return ctle.simulate(SHORT, tmp_path_factory.mktemp("ctle"))


def test_every_row_passes_at_typical(results):
    table = ctle.figures(results)
    assert len(table) == 9
    assert table["pass"].all(), table.loc[~table["pass"], ["figure", "limit", "min", "typ", "max"]]


def test_measurements_are_physical(results):
    nom = results.pvt[(results.pvt.temp == 27)].iloc[0]
    assert 0.5e9 < nom.f_peak < 5e9
    assert 1.2 < nom.vocm < 1.8
    assert results.mc.vos.abs().max() < 0.03


def test_datasheet_written(results, tmp_path):
    table = ctle.figures(results)
    ctle.write_datasheet(results, table, tmp_path / "datasheet.csv", tmp_path / "datasheet.md")
    csv = pd.read_csv(tmp_path / "datasheet.csv")
    assert {"figure", "brief", "limit", "unit", "typ", "pass"} <= set(csv.columns)
    text = (tmp_path / "datasheet.md").read_text()
    assert ">= 6 dB at 500 MHz" in text and "0.6 to 3" in text
    ctle.bode_plot(results, tmp_path / "bode.png")
    assert (tmp_path / "bode.png").stat().st_size > 1000


def test_same_seed_same_monte_carlo(results, tmp_path):
    again = ctle.simulate(SHORT, tmp_path)
    pd.testing.assert_frame_equal(again.mc, results.mc)


def test_planted_faults_are_caught(tmp_path):
    table = faults.run(SHORT, tmp_path)
    assert list(table.fault) == [f.name for f in faults.FAULTS]
    assert (table.caught == "yes").all(), table
    # the checks the issue names, each seen failing
    failed = dict(zip(table.fault, table.failed_rows.str.split()))
    assert "dc_gain" in failed["degeneration resistor halved"]
    assert {"current", "peaking"} <= set(failed["Vittoz resistor doubled"])
    assert "offset_sigma" in failed["input pair a quarter of its area"]
