"""The CTLE: the schematic carries exactly the sizes the hand design computes."""

import pytest

from bencheye.netlist import device
from bencheye.xschem import netlist


@pytest.fixture(scope="module")
def design(ctle):
    return ctle.module("design")


@pytest.fixture(scope="module")
def tech(design, tmp_path_factory):
    return design.calibrate(tmp_path_factory.mktemp("design"))


def test_schematic_matches_hand_design(ctle, design, tech, tmp_path):
    net = netlist(ctle.schematic, tmp_path)
    want = design.size(tech).schematic()
    got = {(inst, p): device(net, inst, "ctle")[p] for inst, p in want}
    numbers = {k: v for k, v in want.items() if not isinstance(v, str)}
    names = {k: v for k, v in want.items() if isinstance(v, str)}
    assert {k: got[k] for k in numbers} == pytest.approx(numbers), {k: (got[k], v) for k, v in numbers.items() if got[k] != pytest.approx(v)}
    assert {k: got[k] for k in names} == names


def test_hand_design_predicts_every_margin(design, tech):
    p = design.predict(tech, design.size(tech))
    assert -3 < p["dc_gain_db"] < 0
    assert p["peaking_db"] >= 6
    assert p["offset_sigma"] <= 5e-3
    assert p["noise_vrms"] <= 1e-3
    assert p["cmrr_db"] >= 30
    assert p["gm_spread"] <= 0.15
    assert p["core_area_um2"] * 1e-6 <= 0.02
    assert 0.4e-3 < p["current_floor"] < 2 * p["i_tail"]


def test_technology_numbers_are_plausible(tech):
    assert tech.ut[27] == pytest.approx(0.02586, rel=0.02)
    assert 1.1 < tech.n[27] < 1.7
    assert 1.0 < tech.gms_over_gm[27] < tech.n[27]
    assert 1.5e-15 < tech.c_area < 2.5e-15  # cap_mim_m3_1: about 2 fF/um^2
    assert 1.0 < tech.slope_vittoz[27] < 1.4
