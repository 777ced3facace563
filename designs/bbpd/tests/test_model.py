"""The phase detector's Verilog-A model (views/bbpd_va.va, parameters views/bbpd_va.lib) against its R+C
extracted layout at the nominal condition: the fit regenerates the committed parameters; the committed
model passes the check on the latch bench (clock-to-Q at 50 mV, swing, supply current, decision threshold);
the check fails on a model whose clock delay or offset has drifted, and on an extraction whose parasitic
capacitance has drifted.

Cost: `make views` fits and checks at all three conditions of model.MODEL_AT and adds the phase sweep
through the link (the characteristic's zero and dead zone), a link deck on the extraction that takes about
12 minutes; CI holds the nominal condition on the latch and fit benches. The layout is the test session's
(conftest.py: built once for the layout, views and model tests)."""

import re

import pytest

from bencheye import layout

NOMINAL = ("tt", 1.8, 27)
C_DRIFT = 2.0  # every parasitic capacitance of the extraction times this: the drifted layout


@pytest.fixture(scope="module")
def model(bbpd):
    return bbpd.module("model")


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word: str) -> float:
    """A SPICE value with its scale suffix (Magic writes capacitances as 0.0013f)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    assert m, word
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def drifted_layout(built, folder):
    """The extraction with every parasitic capacitor (C cards) C_DRIFT times larger: a layout whose wiring
    has drifted, as the model's check must see it."""
    text = layout.sim_netlist(built).read_text()
    scaled = re.sub(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)", lambda m: f"{m.group(1)}{spice_number(m.group(2)) * C_DRIFT:.6g}",
                    text, flags=re.MULTILINE)
    assert scaled != text
    out = folder / "bbpd_pex_c_drift.spice"
    out.write_text(scaled)
    return out


@pytest.fixture(scope="module")
def extracted(model, built, tmp_path_factory):
    """The extraction in the fit and latch benches at the nominal condition, the drifted extraction in the
    latch bench: one batch."""
    folder = tmp_path_factory.mktemp("bbpd_extracted")
    jobs = [("ext", layout.sim_netlist(built), NOMINAL, ("latch", "fit")),
            ("c_drift", drifted_layout(built, folder), NOMINAL, ("latch",))]
    got = model.run_netlists(jobs, folder)
    return [got[("ext", NOMINAL)]], got[("c_drift", NOMINAL)]


def drift_cards(text, name, key, value):
    return re.sub(rf"(^\.model {name} .*\b{key}=)(\S+)", lambda m: f"{m.group(1)}{value:.6g}", text, flags=re.MULTILINE)


@pytest.fixture(scope="module")
def tables(model, extracted, tmp_path_factory):
    """The committed model, and two drifted ones, against the extraction (one batch of model decks)."""
    exts, drift = extracted
    committed = model.MODELS.read_text()
    name = model.model_name(NOMINAL)
    cards = model.read_models(committed)[name]
    return model.compare_all({
        "committed": (committed, exts),
        "clock_late": (drift_cards(committed, name, "tck", cards["tck"] * 4), exts),  # the clock's delay far off
        "offset": (drift_cards(committed, name, "voff", cards["voff"] + 0.03), exts),  # 30 mV of offset
        "layout_drift": (committed, [drift])}, tmp_path_factory.mktemp("bbpd_model"))


def test_model_fit_regenerated(model, extracted, tmp_path):
    exts, _ = extracted
    fitted = model.fit_all(exts, tmp_path)
    committed = model.read_models(model.MODELS.read_text())
    assert list(fitted) == [NOMINAL] and NOMINAL in model.MODEL_AT
    mine = committed[model.model_name(NOMINAL)]
    for key in model.CARD_KEYS:
        # read-off values to the extraction's repeatability; fitted timing to the fit's own tolerance
        rel = 0.03 if key in model.FIT_KEYS else 2e-3
        assert fitted[NOMINAL][key] == pytest.approx(mine[key], rel=rel, abs=1e-6 if key in ("voff", "hyst") else 0), key


def test_model_matches_extracted(model, tables):
    table = tables["committed"]
    assert len(table) == 1
    assert table["pass"].all(), table.to_string()
    tt = table.iloc[0]
    assert abs(tt.clk_q_error) <= model.TOL_CLK_Q
    assert abs(tt.vos_model - tt.vos_extracted) <= model.TOL_VOS


def test_check_fails_when_the_clock_delay_drifts(model, tables):
    table = tables["clock_late"]
    assert not table["pass"].any(), table.to_string()
    assert (table.clk_q_error.abs() > model.TOL_CLK_Q).all(), table.to_string()


def test_check_fails_when_the_offset_drifts(model, tables):
    table = tables["offset"]
    assert not table["pass"].any(), table.to_string()
    assert ((table.vos_model - table.vos_extracted).abs() > model.TOL_VOS).all(), table.to_string()


def test_check_fails_when_the_layout_drifts(model, tables):
    """The extraction's capacitances doubled: the committed model's clock-to-Q no longer matches it."""
    table = tables["layout_drift"]
    assert not table["pass"].any(), table.to_string()
    assert (table.clk_q_error.abs() > model.TOL_CLK_Q).all(), table.to_string()
