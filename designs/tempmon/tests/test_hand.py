"""The temperature monitor's hand relations against ngspice, each with its error band, and each shown failing when
its hand model is wrong (a planted wrong relation must fall outside the band):

1. Delta V_BE = n (kT/q) ln p over -40..125 C, n from a two-ratio measurement (p = 8 and p = 2 at
   27 C), compared with the model card's NF and with NF corrected for its reverse Early voltage.
2. V_BE(T) = (T/T0) V_BE0 + n_F E_G (1 - T/T0) - n_F (XTI - m) (kT/q) ln(T/T0) + n_F (kT/q) ln(f(T)/f(T0))
   for an emitter current ~ T^m (m = 0 and m = 1), f = beta/(beta+1); its curvature (V_BE minus its chord).
3. The error of finite and unequal beta: Delta V_BE at equal emitter currents minus at equal collector
   currents = n_F (kT/q) ln[(beta1/(beta1+1)) / (beta8/(beta8+1))].
4. The current ratio's mismatch: sigma(eps) = sqrt(2) (g_m/I_D) A_VT / sqrt(W L) of the legs against
   the Monte Carlo, and sigma(Delta V_BE) = n U_T sqrt(sigma(eps)^2 + sigma(I_S1)^2 + sigma(I_S8)^2).
"""

import math

import numpy as np
import pytest

TEMPS = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
BAND_DVBE = 0.003  # relative: n fitted at 27 C carries the knee's and the Early term's drift to 125 C
BAND_N_MODEL = 0.005  # the two-ratio n against NF (1 + NF U_T/(VAR - V_BE)): the knee current's share
BAND_VBE = 0.75e-3  # V: the relation leaves out the knee current (IKF) and NF's temperature terms
BAND_BETA = 0.10  # relative to the simulated beta error
BAND_SIGMA = 0.30  # relative: 60 samples give sigma within about 18 % (95 %), plus the cascodes' share


def dvbe_error(design, tech, relation):
    return max(abs(relation(t) / tech.dvbe[(8, t)] - 1) for t in TEMPS)


def test_delta_vbe_is_n_ut_ln_p(design, tech):
    err = dvbe_error(design, tech, lambda t: design.dvbe_hand(tech, t))
    assert err <= BAND_DVBE, err
    assert abs(tech.n_fit / tech.n_eff_model - 1) <= BAND_N_MODEL
    # the card's NF alone is not the n Delta V_BE shows (the reverse Early voltage VAR = 4.3 V adds 0.7 %)
    assert tech.n_fit / tech.n_model - 1 > 0.005


@pytest.mark.parametrize("wrong", ["ln p dropped", "n = NF of the card", "n = 1.3"])
def test_delta_vbe_wrong_relations_fail(design, tech, wrong):
    relation = {"ln p dropped": lambda t: tech.n_fit * design.ut(t),
                "n = NF of the card": lambda t: design.dvbe_hand(tech, t, n=1.0),
                "n = 1.3": lambda t: design.dvbe_hand(tech, t, n=1.3)}[wrong]
    assert dvbe_error(design, tech, relation) > BAND_DVBE


def vbe_error(design, tech, m, beta=True, curvature=True):
    sim = tech.vbe_ptat if m == 1 else tech.vbe
    out = 0.0
    for t in TEMPS:
        hand = design.vbe_hand(tech, t, sim[27.0], m, tech.beta1 if beta else None)
        if not curvature:  # the straight line through V_BE0 and E_G alone
            x = (t + 273.15) / design.T0
            hand = x * sim[27.0] + tech.n_model * tech.eg * (1 - x)
        out = max(out, abs(hand - sim[t]))
    return out


@pytest.mark.parametrize("m", [0, 1])
def test_vbe_of_temperature_with_its_curvature(design, tech, m):
    assert vbe_error(design, tech, m) <= BAND_VBE
    # the curvature itself: several millivolts at the ends of the range, which the relation follows
    sim = tech.vbe_ptat if m == 1 else tech.vbe
    bow = design.curvature(sim)
    hand = design.curvature({t: design.vbe_hand(tech, t, sim[27.0], m, tech.beta1) for t in TEMPS})
    assert max(abs(v) for v in bow.values()) > 2e-3
    assert max(abs(hand[t] - bow[t]) for t in TEMPS) <= BAND_VBE


@pytest.mark.parametrize("wrong", ["no curvature", "bias law ignored (m = 0 for a PTAT current)"])
def test_vbe_wrong_relations_fail(design, tech, wrong):
    if wrong == "no curvature":
        assert vbe_error(design, tech, 1, curvature=False) > BAND_VBE
    else:
        err = max(abs(design.vbe_hand(tech, t, tech.vbe_ptat[27.0], 0, tech.beta1) - tech.vbe_ptat[t]) for t in TEMPS)
        assert err > BAND_VBE


def beta_error(design, tech, relation):
    return max(abs(relation(t) / (tech.dvbe[(8, t)] - tech.dvbe_ic[t]) - 1) for t in TEMPS)


def test_finite_and_unequal_beta(design, tech):
    assert beta_error(design, tech, lambda t: design.beta_error_hand(tech, t)) <= BAND_BETA
    # the effect is real: a hundred microvolts or more over the range (0.3 % of Delta V_BE)
    assert min(tech.dvbe[(8, t)] - tech.dvbe_ic[t] for t in TEMPS) > 50e-6


@pytest.mark.parametrize("wrong", ["ln(beta1/beta8)", "beta ignored"])
def test_beta_wrong_relations_fail(design, tech, wrong):
    relation = {"ln(beta1/beta8)": lambda t: tech.n_model * design.ut(t) * math.log(tech.beta1[t] / tech.beta8[t]),
                "beta ignored": lambda t: 0.0}[wrong]
    assert beta_error(design, tech, relation) > BAND_BETA


@pytest.fixture(scope="module")
def samples(design, sch_netlist, tmp_path_factory):
    return design.mismatch_samples(sch_netlist, tmp_path_factory.mktemp("hand_mc"), samples=60)


def test_current_ratio_mismatch(design, tech, samples):
    eps = samples[:, 1] / samples[:, 2] - 1
    sigma = float(np.std(eps, ddof=1))
    assert abs(design.mirror_sigma(tech) / sigma - 1) <= BAND_SIGMA, (design.mirror_sigma(tech), sigma)
    # what it does to Delta V_BE, with the two devices' saturation-current mismatch beside it
    sim = float(np.std(samples[:, 0], ddof=1))
    assert abs(design.dvbe_sigma_hand(tech) / sim - 1) <= BAND_SIGMA, (design.dvbe_sigma_hand(tech), sim)
    assert design.ratio_error_hand(tech, 27.0, sigma) > 0.5 * sim  # the ratio is the larger part


def test_ratio_mismatch_wrong_relations_fail(design, tech, samples):
    eps = samples[:, 1] / samples[:, 2] - 1
    sigma = float(np.std(eps, ddof=1))
    no_area = math.sqrt(2) * tech.gm_id * tech.avt_p  # the area law dropped
    assert abs(no_area / sigma - 1) > BAND_SIGMA
    weak = math.sqrt(2) / (1.3 * design.ut(27.0)) * tech.avt_p / math.sqrt(800 * 2)  # g_m/I_D of weak inversion
    assert abs(weak / sigma - 1) > BAND_SIGMA
    sim = float(np.std(samples[:, 0], ddof=1))
    assert abs(design.dvbe_sigma_hand(tech, sigma_eps=0.0) / sim - 1) > BAND_SIGMA  # the ratio's share left out
