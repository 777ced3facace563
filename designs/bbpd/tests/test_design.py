"""The phase detector: the schematic carries exactly the sizes the hand design computes, and the hand analysis
states what the simulation then measures (datasheet: hand beside simulated)."""

import re

import pytest

from bencheye.netlist import devices
from bencheye.xschem import netlist

PARAMS = ("W", "L", "nf")


@pytest.fixture(scope="module")
def design(bbpd):
    return bbpd.module("design")


@pytest.fixture(scope="module")
def tech(design, tmp_path_factory):
    return design.calibrate(tmp_path_factory.mktemp("design"))


@pytest.fixture(scope="module")
def sizes(design, tech):
    return design.size(tech)


@pytest.fixture(scope="module")
def schematic(bbpd, tmp_path_factory):
    return netlist(bbpd.schematic, tmp_path_factory.mktemp("sch"))


def test_schematic_holds_the_hand_sizes(design, sizes, schematic, tmp_path):
    """Every device design.py sizes, in every cell, is drawn with its nodes, model, W, L and nf."""
    got = {(d["subckt"], d["name"].upper()): d for d in devices(schematic)}
    for cell, cards in design.spice(sizes).items():
        ref = tmp_path / f"{cell}.spice"
        ref.write_text(f".subckt {cell}\n" + "\n".join(cards) + "\n.ends\n")
        for want in devices(ref):
            g = got[(cell, want["name"].upper())]
            assert [n.upper() for n in g["nodes"]] == [n.upper() for n in want["nodes"]], (cell, want["name"])
            assert g["model"] == want["model"], (cell, want["name"])
            for p in PARAMS:
                if p in want:
                    assert g[p] == pytest.approx(want[p]), (cell, want["name"], p, g[p], want[p])


def test_subcircuit_pins_in_the_block_order(bbpd, schematic):
    head = re.search(r"^\.subckt bbpd (.*)$", schematic.read_text(), re.MULTILINE)
    assert head.group(1).split() == [p.name for p in bbpd.pins]


def test_swing_follows_the_supply_not_the_resistors(design, tech, sizes):
    """I_T R_L = 2 V(vdiv) = ALPHA VDD: the same fraction of every supply, whatever R_L's length."""
    pred = design.predict(tech, sizes)
    for vdd in (design.VDD_MIN, design.VDD_NOM, design.VDD_MAX):
        assert pred[f"swing_{vdd:g}"] / vdd == pytest.approx(design.ALPHA, rel=0.01)
    assert pred["swing_1.62"] > 0.3  # the swing row's 300 mV at the lowest supply


def test_hand_predicts_the_rows_margins(design, tech, sizes):
    """What the hand analysis states against the rows' limits: tau, clock-to-Q, offset, power."""
    pred = design.predict(tech, sizes)
    assert pred["tau"] < 60e-12 / 2
    assert pred["clk_q"] < 150e-12
    assert 3 * pred["offset_sigma"] < 15e-3
    assert pred["power_1.98"] < 10e-3
    assert pred["pre_gain"] == pytest.approx(design.PRE_GAIN, rel=0.02)
