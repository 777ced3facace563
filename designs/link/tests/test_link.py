"""The link bench, short form: the driver, the channel and the CTLE as transistor-level
netlists in one deck; the three eyes are read and the CTLE's common mode comes from the driver."""

import pytest

from bencheye import figures
from bencheye.block import load
from bencheye.run import simulate


@pytest.fixture(scope="module")
def link():
    return load("link")


@pytest.fixture(scope="module")
def results(link, tmp_path_factory):
    return simulate(link, link.plan("short"), tmp_path_factory.mktemp("link"))


def test_one_deck_holds_both_blocks_and_no_common_mode_source(results):
    deck = next(iter(results.runs.values())).deck_path.read_text()
    text = results.netlist.read_text()
    assert ".subckt cml_driver " in text and ".subckt ctle_top " in text
    assert "XTX " in deck and "XRX " in deck and "XCHP " in deck
    assert not any(line.split()[0].upper().startswith("VCM") for line in deck.splitlines() if line.split())


def test_every_row_passes(results):
    table = figures.figures(results)
    assert table["pass"].all(), table[["figure", "limit", "min", "max", "pass"]].to_string()


def test_ctle_opens_what_the_channel_closes(results):
    g = results.grid.pivot_table(index=["corner", "vdd", "temp"], columns="quantity", values="value")
    assert len(g) == 3
    assert (g.far_h < 40).all() and (g.rx_h > g.far_h + 30).all()
    assert (g.pad_h > 90).all()
    assert ((g.vicm > 1.2) & (g.vicm < 1.98)).all()
