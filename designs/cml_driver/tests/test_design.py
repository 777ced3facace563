"""The CML driver: the schematic carries exactly the circuit and sizes the hand design computes, and the
hand analysis predicts every row's margin."""

import re

import pytest

from bencheye import spec
from bencheye.netlist import devices
from bencheye.xschem import netlist

PARAMS = ("W", "L", "nf", "MF")


@pytest.fixture(scope="module")
def design(cml):
    return cml.module("design")


@pytest.fixture(scope="module")
def tech(design, tmp_path_factory):
    return design.calibrate(tmp_path_factory.mktemp("design"))


@pytest.fixture(scope="module")
def sizes(design, tech):
    return design.size(tech)


def cards(path, subckt):
    return {d["name"].upper(): d for d in devices(path) if d["subckt"] == subckt}


def test_schematic_is_the_hand_design(cml, design, sizes, tmp_path):
    ref = tmp_path / "design.spice"
    ref.write_text(design.spice(sizes))
    want, got = cards(ref, "cml_driver"), cards(netlist(cml.schematic, tmp_path / "sch"), "cml_driver")
    assert sorted(got) == sorted(want)
    for name, w in want.items():
        g = got[name]
        assert [n.upper() for n in g["nodes"]] == [n.upper() for n in w["nodes"]], name
        assert g["model"] == w["model"], name
        for p in PARAMS:
            if p in w:
                assert g[p] == pytest.approx(w[p]), (name, p, g[p], w[p])
    head = re.search(r"^\.subckt cml_driver (.*)$", (tmp_path / "sch" / "cml_driver.spice").read_text(), re.MULTILINE)
    assert head.group(1).split() == [p.name for p in cml.pins]


def test_hand_analysis_predicts_every_margin(cml, design, tech, sizes):
    p = design.predict(tech, sizes)
    limits = {k: spec.parse_limit(v) for k, v in spec.load(cml.spec).limit.items()}
    assert limits["swing"].holds(p["swing_1.62"] * 1e3 * design.STEER)  # at the least steering the pair is sized for
    assert limits["swing"].holds(p["swing_1.98"] * 1e3)
    for vdd in (1.62, 1.8, 1.98):
        assert limits["cm_drop"].holds(p[f"cm_drop_{vdd:g}"])
    # the power row is not met (gaps.csv): with I_T R_T tied to VDD the hand analysis puts 1.98 V above 20 mW
    assert not limits["power"].holds(p["power_max"] * 1e3) and 25 < p["power_max"] * 1e3 < 35
    assert limits["rise"].holds(p["rise_20_80"] * 1e12)
    assert limits["rl"].holds(p["return_loss_750M"])
    assert p["steering"] >= design.STEER


def test_untrimmed_code_is_the_nominal_one(cml, design, tech, sizes):
    assert design.nominal_code(tech, sizes) == cml.params["code_untrimmed"]


def test_trim_range_covers_both_resistor_corners(design, tech, sizes):
    """Code 0 (every leg off) is at least R_T at the low resistor corner; code 7 at most R_T at the high."""
    g0 = design.RT0_UNITS / design.resistance(tech, 5.73, sizes.l_rt0)
    legs = sum(1 / (design.resistance(tech, w, sizes.l_legs[k]) + tech.ron_um / sizes.w_sw[k])
               for k, w in enumerate(design.LEG_WIDTHS))
    assert 1 / (g0 / tech.res_corner["lo"]) >= design.R_T * 0.999
    assert 1 / ((g0 + legs) / tech.res_corner["hi"]) <= design.R_T


def test_technology_numbers_are_plausible(tech):
    assert 1.1 < tech.n < 1.6
    assert 0.8 < tech.res_corner["lo"] < 0.9 < 1.1 < tech.res_corner["hi"] < 1.2
    assert tech.res_temp[-40] < 1 < tech.res_temp[125]
    assert 5e3 < tech.ron_um < 5e4  # ohm um, thick-oxide pfet at |V_GS| = 1.8 V
