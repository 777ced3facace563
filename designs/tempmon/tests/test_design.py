"""The temperature monitor: the schematic carries exactly the circuit and sizes of the hand design, the conversion's
constants in block.toml are the hand analysis's, and the hand analysis predicts every row inside its
limit."""

import re

import pytest

from bencheye import spec
from bencheye.netlist import devices


def cards(path, subckt="tempmon"):
    return {d["name"].upper(): d for d in devices(path) if d["subckt"] == subckt}


def test_schematic_is_the_hand_design(tm, design, sch_netlist, tmp_path):
    ref = tmp_path / "design.spice"
    ref.write_text(design.spice())
    want, got = cards(ref), cards(sch_netlist)
    assert sorted(got) == sorted(want)
    for name, w in want.items():
        g = got[name]
        assert [n.upper() for n in g["nodes"]] == [n.upper() for n in w["nodes"]], name
        assert g["model"] == w["model"], name
        for p in ("W", "L", "m"):
            if p in w:
                assert g[p] == pytest.approx(w[p]), (name, p, g[p], w[p])
    head = re.search(r"^\.subckt tempmon (.*)$", sch_netlist.read_text(), re.MULTILINE)
    assert head.group(1).split() == [p.name for p in tm.pins]


def test_the_array_is_one_unit_and_p_units_with_a_ring_of_dummies(design, sch_netlist):
    got = cards(sch_netlist)
    assert got["XQ1"]["m"] == 1 and got["XQ8"]["m"] == design.P == 8
    assert got["XQD"]["m"] == 5 * 5 - 3 * 3 and set(got["XQD"]["nodes"]) == {"VSS"}
    assert got["XMA1"]["W"] == got["XMB1"]["W"] and got["XMA2"]["L"] == got["XMB2"]["L"]


def test_bias_resistor_is_the_hand_length(design, tech):
    assert design.Sizes().l_r1 == design.length_for_current(tech, design.Sizes())


def test_conversion_constants_are_the_hand_analysis(tm, design, tech):
    """block.toml's alpha, A, B read the hand model's part (tt, 1.8 V) as well as the hand optimum does
    (the minimax over alpha is flat, so the constants are held by what they do)."""
    alpha, a, b = design.conversion(tech.vbe_block, tech.dvbe_block)
    t = sorted(tech.vbe_block)
    v, d = [tech.vbe_block[k] for k in t], [tech.dvbe_block[k] for k in t]
    best = max(abs(x - y) for x, y in zip(design.temperature(v, d, alpha, a, b), t))
    p = tm.params
    ours = max(abs(x - y) for x, y in zip(design.temperature(v, d, p["alpha"], p["a_scale"], p["b_offset"]), t))
    assert ours <= best + 0.02, (ours, best)
    assert p["alpha"] == pytest.approx(alpha, rel=0.01)


def test_hand_analysis_predicts_every_margin(tm, design, tech):
    pred = design.predict(tech)
    limits = {k: spec.parse_limit(v) for k, v in spec.load(tm.spec).limit.items()}
    assert limits["slope"].holds(pred["slope_excess_pct"])
    assert limits["supply_current"].holds(pred["supply_current_uA"])
    assert limits["area"].holds(pred["area_mm2_devices"])
    assert limits["trim_err"].holds(pred["trimmed_3sigma_C"])
    assert limits["raw_err"].holds(pred["untrimmed_3sigma_C"])
    assert pred["systematic_error_C"] < 0.2  # alpha cancels most of V_BE's curvature in mu


def test_the_alpha_trim_is_the_best_of_the_three(design, tech):
    """For the spread this design has (the legs' mismatch), trimming alpha leaves the least error."""
    alpha, a, b = design.conversion(tech.vbe_block, tech.dvbe_block)
    res = design.trim_residuals(tech.vbe_block, tech.dvbe_block, alpha, a, b, 1e-3, 3e-3)
    mism = res["leg mismatch"]
    assert mism["alpha"] < 0.05 < mism["T gain"] < mism["V_BE"]
    assert res["V_BE shift"]["V_BE"] < 0.05  # the V_BE trim is exact for what it is meant for


def test_technology_numbers_are_plausible(tech):
    assert 1.0 < tech.n_model < tech.n_eff_model < tech.n_fit < 1.03
    assert 5 < tech.beta8[-40.0] < tech.beta1[-40.0] < tech.beta1[125.0] < 40
    assert 0.7e-6 < tech.i_bias[27.0] < 1.1e-6
    assert 3 < tech.gm_id < 15
