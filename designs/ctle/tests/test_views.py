"""The hand-over views of ctle_top agree with the layout. The LEF and the symbol are
regenerated identically, the symbol works in a user's bench, and the Verilog-A model (committed
parameters) matches the R+C extracted netlist within 0.5 dB of DC gain and peaking at tt and the two
extreme corners, and is seen failing when the model or the layout drifts."""

import re

import numpy as np
import pytest

from bencheye import layout, views
from bencheye.ngspice import run_decks
from bencheye.xschem import netlist as xschem_netlist

NOMINAL = ("tt", 1.8, 27)


@pytest.fixture(scope="module")
def model(ctle):
    return ctle.module("model")


@pytest.fixture(scope="module")
def lef(built, tmp_path_factory):
    return views.write_lef(built, tmp_path_factory.mktemp("lef") / "ctle_top.lef").read_text()


@pytest.fixture(scope="module")
def extracted(model, built, tmp_path_factory):
    return model.extracted_responses(built, tmp_path_factory.mktemp("extracted"))


def test_lef_regenerated_identically(ctle, lef):
    assert lef == (ctle.folder / ctle.views["lef"]).read_text()


def test_lef_pins_on_the_top_edge_with_direction_and_use(ctle, lef):
    pins = {p.name: (p.direction, p.use) for p in views.lef_pins(lef)}
    assert pins == {p.name: (p.direction.upper(), p.use.upper()) for p in ctle.pins}
    assert pins == {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "INP": ("INPUT", "SIGNAL"),
                    "INN": ("INPUT", "SIGNAL"), "OUTP": ("OUTPUT", "SIGNAL"), "OUTN": ("OUTPUT", "SIGNAL")}
    origin_y = -float(re.search(r"ORIGIN \S+ (\S+) ;", lef).group(1))
    top = origin_y + float(re.search(r"SIZE \S+ BY (\S+) ;", lef).group(1))
    for name in pins:
        body = re.search(rf"PIN {name}\n(.*?)END {name}", lef, re.DOTALL).group(1)
        y1 = max(float(r.split()[3]) for r in re.findall(r"RECT ([^;]+);", body))
        assert abs(y1 - top) < 0.01, (name, y1, top)
    assert "OBS" in lef  # the inside is an obstruction


def test_symbol_regenerated_identically_with_the_schematics_pins(ctle, lef, tmp_path):
    text = views.symbol(views.lef_pins(lef))
    assert text == (ctle.folder / ctle.views["symbol"]).read_text()
    ports = re.search(r"^\.subckt ctle_top (.*)$", xschem_netlist(ctle.schematic, tmp_path).read_text(), re.MULTILINE)
    assert views.symbol_pins(text) == ports.group(1).split() == [p.name for p in views.lef_pins(lef)]
    assert views.symbol_pins(text) == [p.name for p in ctle.pins]


def test_symbol_in_a_users_bench(ctle, model, tmp_path):
    """The bench through the symbol gives what the kit's own AC bench gives on the schematic netlist."""
    tb = views.run_testbench(ctle, tmp_path)
    net = xschem_netlist(ctle.schematic, tmp_path / "schematic")
    own = model.responses(model.ac_decks(net, [NOMINAL]), tmp_path / "own")[0]
    assert tb["dc_gain"] == pytest.approx(own.dc_gain, abs=0.02)
    assert tb["peaking"] == pytest.approx(own.peaking, abs=0.02)
    assert tb["idd"] == pytest.approx(own.idd, rel=1e-3)
    assert -3 <= tb["dc_gain"] <= 0 and tb["peaking"] >= 6  # and the block behaves as its datasheet says


def test_model_fit_regenerated(model, extracted):
    committed = model.read_models(model.MODELS.read_text())
    for resp in extracted:
        fitted = model.fit(resp)
        mine = committed[model.model_name(resp.point)]
        for key in ("a0", *model.FIT_PARAMS, "rout", "vdrop", "idd"):
            assert fitted[key] == pytest.approx(mine[key], rel=2e-3), (resp.point, key)


def test_model_matches_extracted_at_three_corners(model, extracted, tmp_path):
    table = model.compare(model.MODELS.read_text(), extracted, tmp_path)
    assert [r[0] for r in (resp.point for resp in extracted)] == ["tt", "ss/Rlo/Clo", "ff/Rhi/Chi"]
    assert table["pass"].all(), table.to_string()
    assert (table.dc_gain_error.abs() <= model.TOLERANCE_DB).all()
    assert (table.peaking_error.abs() <= model.TOLERANCE_DB).all()
    assert np.allclose(table.vocm_model, table.vocm_extracted, atol=1e-3)


def test_model_check_fails_when_the_model_drifts(model, extracted, tmp_path):
    drifted = re.sub(r"\bfz1=(\S+)", lambda m: f"fz1={float(m.group(1)) * 1.3:.5g}", model.MODELS.read_text())
    table = model.compare(drifted, extracted, tmp_path)
    assert not table["pass"].any(), table.to_string()


def test_model_check_fails_when_the_layout_drifts(ctle, model, tmp_path):
    """The MiM capacitor opened in the layout: the committed model no longer matches the extraction."""
    built = layout.build(ctle, tmp_path / "layout", "mim_open", lvs=False)
    drifted = model.extracted_responses(built, tmp_path, shunt=True)
    table = model.compare(model.MODELS.read_text(), drifted, tmp_path)
    assert not table["pass"].any(), table.to_string()
    assert (table.peaking_error.abs() > model.TOLERANCE_DB).all()


def test_model_offset_parameter(model, tmp_path):
    """voff shifts the output by -a0 voff (the optional input-referred offset works)."""
    cards = model.MODELS.read_text()
    name = model.model_name(NOMINAL)
    a0 = model.read_models(cards)[name]["a0"]
    shifted = re.sub(rf"(^\.model {name} .*)$", r"\1 voff=0.005", cards, flags=re.MULTILINE)
    osdi = model.compile_model(tmp_path / "osdi")
    decks = model.ac_decks(lambda p: model.wrapper(shifted, p, tmp_path / "w"), [NOMINAL], osdi=osdi)
    run = next(iter(run_decks(decks, tmp_path / "run").values()))
    assert run.scalar("vod") == pytest.approx(-a0 * 0.005, rel=1e-3)
