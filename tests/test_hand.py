"""The five lecture relations hold against ngspice on the shipped devices (short form),
and a planted wrong hand model fails its check."""


import numpy as np

from bencheye import ekv, hand

RELATIONS = ["1 pair transfer", "2 WI linear range", "3 offset sigma", "4 CMRR", "5 Vittoz current"]


def failing(rows):
    return {r.check for r in rows if not r.passed}


def test_every_relation_inside_its_band(hand_sims):
    rows = hand.evaluate(hand_sims)
    bad = [(r.check, r.quantity, r.error, r.band) for r in rows if not r.passed]
    assert not bad, bad
    assert sorted({r.check for r in rows}) == RELATIONS


def test_summary_has_five_rows(hand_sims):
    table = hand.summary(hand.evaluate(hand_sims))
    assert list(table.check) == RELATIONS
    assert table["pass"].all()


def test_three_inversion_regions_reached(hand_sims):
    quantities = " ".join(r.quantity for r in hand.check_transfer(hand_sims, hand.HandModel()))
    for region in ("(weak)", "(moderate)", "(strong)"):
        assert region in quantities


def test_offset_fit_is_plausible(hand_sims):
    a_vt, a_beta, table, count = hand.offset_fit(hand_sims, hand.HandModel())
    assert count == hand.SHORT.mc_samples
    # the model files give vth0_slope = 3.356 mV um per device, i.e. 4.75 mV um for a pair
    assert 3e-3 < a_vt < 8e-3
    assert table.held_out.sum() == len(hand.MC_IC)


# ------------------------------------------------------------------ planted faults in the hand model
def test_fault_n_off_by_30_percent(hand_sims):
    assert {"1 pair transfer", "2 WI linear range"} <= failing(hand.evaluate(hand_sims, hand.HandModel(n_scale=1.3)))


def test_fault_ln_k_dropped(hand_sims):
    model = hand.HandModel(vittoz_current=lambda ut, k, r: ut / r)
    assert "5 Vittoz current" in failing(hand.evaluate(hand_sims, model))


def test_fault_offset_without_area_law(hand_sims):
    model = hand.HandModel(sigma_vos=lambda w, l, a_vt, a_beta, ib_gm: ekv.sigma_vos(1, 1, a_vt, a_beta, ib_gm))
    assert "3 offset sigma" in failing(hand.check_offset(hand_sims, model))


def test_fault_cmrr_without_factor_two(hand_sims):
    model = hand.HandModel(cmrr=lambda n, gm, y0, eps: ekv.cmrr(n, gm, y0, eps) / 2)
    assert failing(hand.check_cmrr(hand_sims, model)) == {"4 CMRR"}


def test_fault_vittoz_not_ptat(hand_sims):
    # a reference whose prediction ignores temperature (U_T frozen at 27 C) must fail the shape row
    model = hand.HandModel(vittoz_current=lambda ut, k, r: 0.02586 * np.log(k) / r)
    assert "5 Vittoz current" in failing(hand.check_vittoz(hand_sims, model))


def test_reports_written(hand_sims, tmp_path):
    rows = hand.evaluate(hand_sims)
    table = hand.write_reports(hand_sims, rows, tmp_path, tmp_path / "hand.md")
    written = (tmp_path / "hand.csv").read_text().splitlines()
    assert written[0] == "check,quantity,measured,predicted,error,band,pass"
    assert len(written) == 6 and len(table) == 5
    assert "A_VT" in (tmp_path / "hand.md").read_text()
    hand.plots(hand_sims, tmp_path)
    assert (tmp_path / "pair_transfer.png").stat().st_size > 1000
