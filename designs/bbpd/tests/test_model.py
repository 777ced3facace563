"""The phase detector's Verilog-A model (views/bbpd_va.va, parameters views/bbpd_va.lib) against its R+C
extracted layout: the fit regenerates the committed parameters at tt and the two extreme corners; the
committed model passes the check (the characteristic's zero crossing and dead zone through the link at tt,
clock-to-Q at 50 mV at all three conditions); the check fails on a model whose clock delay or offset has
drifted, and on an extraction whose parasitic capacitance has drifted.

Cost: the extracted netlist in the char bench (a link deck) is the long pole, several times a deck with the
model; every extracted deck runs in one batch beside it, every model deck in another. The layout is the
session's (conftest.py: built once for the layout, views and model tests)."""

import re

import pytest

from bencheye import layout

NOMINAL = ("tt", 1.8, 27)
C_DRIFT = 2.0  # every parasitic capacitance of the extraction times this: the drifted layout


@pytest.fixture(scope="module")
def model(bbpd):
    return bbpd.module("model")


def drifted_layout(built, folder):
    """The extraction with every parasitic capacitor (C cards) C_DRIFT times larger: a layout whose wiring
    has drifted, as the model's check must see it."""
    text = layout.sim_netlist(built).read_text()
    scaled = re.sub(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) * C_DRIFT:.6g}",
                    text, flags=re.MULTILINE)
    assert scaled != text
    out = folder / "bbpd_pex_c_drift.spice"
    out.write_text(scaled)
    return out


@pytest.fixture(scope="module")
def extracted(model, built, tmp_path_factory):
    """The extraction in the fit and latch benches at the model's three conditions and in the char bench at
    tt; the drifted extraction in the latch bench at tt; all in one batch."""
    folder = tmp_path_factory.mktemp("bbpd_extracted")
    net = layout.sim_netlist(built)
    jobs = [("ext", net, p, ("latch", "fit") + (("char",) if p == NOMINAL else ())) for p in model.MODEL_AT]
    jobs.append(("c_drift", drifted_layout(built, folder), NOMINAL, ("latch",)))
    got = model.run_netlists(jobs, folder)
    return [got[("ext", p)] for p in model.MODEL_AT], got[("c_drift", NOMINAL)]


def drift_cards(text, name, key, value):
    return re.sub(rf"(^\.model {name} .*\b{key}=)(\S+)", lambda m: f"{m.group(1)}{value:.6g}", text, flags=re.MULTILINE)


@pytest.fixture(scope="module")
def tables(model, extracted, tmp_path_factory):
    """The committed model, and two drifted ones, against the extraction (one batch of model decks)."""
    exts, drift = extracted
    committed = model.MODELS.read_text()
    name = model.model_name(NOMINAL)
    cards = model.read_models(committed)[name]
    only_tt = [e for e in exts if e.point == NOMINAL]
    return model.compare_all({
        "committed": (committed, exts),
        "clock_late": (drift_cards(committed, name, "tck", cards["tck"] * 4), only_tt),  # the clock's delay far off
        "offset": (drift_cards(committed, name, "voff", cards["voff"] + 0.03), only_tt),  # 30 mV of offset
        "layout_drift": (committed, [drift])}, tmp_path_factory.mktemp("bbpd_model"))


def test_model_fit_regenerated(model, extracted, tmp_path):
    exts, _ = extracted
    fitted = model.fit_all(exts, tmp_path)
    committed = model.read_models(model.MODELS.read_text())
    assert [e.point for e in exts] == list(model.MODEL_AT)
    for point, params in fitted.items():
        mine = committed[model.model_name(point)]
        for key in model.CARD_KEYS:
            # read-off values to the extraction's repeatability; fitted timing to the fit's own tolerance
            rel = 0.03 if key in model.FIT_KEYS else 2e-3
            assert params[key] == pytest.approx(mine[key], rel=rel, abs=1e-6 if key in ("voff", "hyst") else 0), (point, key)


def test_model_matches_extracted(model, tables):
    table = tables["committed"]
    assert len(table) == 3
    assert table["pass"].all(), table.to_string()
    tt = table.iloc[0]
    assert abs(tt.zero_error) <= model.TOL_ZERO_UI and abs(tt.dead_error) <= model.TOL_DEAD_UI
    assert (table.clk_q_error.abs() <= model.TOL_CLK_Q).all()


def test_check_fails_when_the_clock_delay_drifts(model, tables):
    table = tables["clock_late"]
    assert not table["pass"].any(), table.to_string()
    assert (table.zero_error.abs() > model.TOL_ZERO_UI).all(), table.to_string()  # the characteristic moved
    assert (table.clk_q_error.abs() > model.TOL_CLK_Q).all(), table.to_string()


def test_check_fails_when_the_offset_drifts(model, tables):
    table = tables["offset"]
    assert not table["pass"].any(), table.to_string()
    assert (table.zero_error.abs() > model.TOL_ZERO_UI).all(), table.to_string()


def test_check_fails_when_the_layout_drifts(model, tables):
    """The extraction's capacitances doubled: the committed model's clock-to-Q no longer matches it."""
    table = tables["layout_drift"]
    assert not table["pass"].any(), table.to_string()
    assert (table.clk_q_error.abs() > model.TOL_CLK_Q).all(), table.to_string()
