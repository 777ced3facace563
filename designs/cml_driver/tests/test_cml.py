"""The CML driver over the 45 crossed corners x 9 supply and temperature points and the fixed-seed
Monte Carlo (short plan): every row passes (the electromigration row on the built layout), the trim
does what it is for, the swing and common mode follow the hand relations (planted faults:
test_faults.py)."""

import numpy as np
import pytest

from bencheye import datasheet, figures, gaps
from bencheye.plan import Condition
from bencheye.run import simulate

NOMINAL = Condition("tt", 1.8, 27)
CROSSED = {f"{m}{r}{c}" for m in ("tt", "ff", "ss", "fs", "sf") for r in ("", "/Rlo", "/Rhi") for c in ("", "/Clo", "/Chi")}


@pytest.fixture(scope="module")
def results(cml, built, tmp_path_factory):
    res = simulate(cml, cml.plan("short"), tmp_path_factory.mktemp("cml"))
    res.layout_values = datasheet.layout_values(built, res, "schematic")
    return res


@pytest.fixture(scope="module")
def table(results):
    return figures.figures(results)


def grid(results, quantity):
    part = results.grid[results.grid.quantity == quantity]
    return part.assign(value=part.value.astype(float))


def test_sweep_covers_every_crossed_corner(results):
    r = grid(results, "power")
    assert len(r) == 405 and set(r.corner) == CROSSED


def test_every_row_passes_but_the_listed_gaps(table):
    """Every row passes but those gaps.csv lists (the power, over 20 mW at 1.98 V), which must fail."""
    assert len(table) == 10
    assert gaps.check("cml_driver", table) == []
    assert not table.loc["power", "pass"] and table.loc["power", "max"] > 20
    assert (table.loc[["swing", "r_term", "cm_drop"], "yield"] == 1.0).all()


def test_each_leg_is_measured_in_every_sample(cml, results):
    legs = results.mc[results.mc.quantity == "r_term"]
    assert set(legs.note) == {"OUTP", "OUTN"}
    per = legs.groupby(["corner", "vdd", "temp", "sample"]).size()
    assert (per == 2).all() and len(per) == 3 * cml.plan("short").mc_samples


def test_trim_follows_the_resistor_corner(results):
    """The calibration picks the least code at the low resistor corner and the greatest at the high;
    the trimmed termination spreads far less than the untrimmed."""
    codes = grid(results, "trim_code").groupby("corner").value.first()
    for m in ("tt", "ss", "ff", "fs", "sf"):
        assert codes[f"{m}/Rlo"] < codes[m] < codes[f"{m}/Rhi"]
    raw, trimmed = grid(results, "r_untrimmed").value, grid(results, "r_term").value
    assert raw.max() - raw.min() > 2 * (trimmed.max() - trimmed.min())
    assert raw.min() < 45 or raw.max() > 55  # untrimmed, the poly spread breaks the +-10 % row


def test_swing_and_common_mode_track_the_supply(results):
    """I_T R_T = alpha VDD: the static far-end swing and VDD - V_CM scale with the supply."""
    swing = grid(results, "swing_dc")
    tt = swing[(swing.corner == "tt") & (swing.temp == 27)].set_index("vdd").value
    assert tt[1.98] / tt[1.62] == pytest.approx(1.98 / 1.62, rel=0.03)
    cm = grid(results, "cm_drop")
    cm = cm[(cm.corner == "tt") & (cm.temp == 27)].set_index("vdd").value
    assert cm[1.98] / cm[1.62] == pytest.approx(1.98 / 1.62, rel=0.03)


def test_eye_bench_reads_edges_and_duty_cycle(results):
    rise, dcd = grid(results, "rise"), grid(results, "dcd")
    assert len(rise) == len(dcd) == 1 + 4 * 2  # the short plan's eye points
    assert (rise.value > 20).all() and (dcd.value >= 0).all()


def test_electromigration_row_reads_every_strap(results):
    value, where = results.layout_values["em"]
    assert 0 < value <= 100 and "i_vdd" in where
    assert len(results.layout_lines) == 5
