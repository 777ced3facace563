"""The extraction methods recover known parameters from a synthetic EKV device (no simulator)."""

import numpy as np
import pytest

from bencheye.extract import ekv_from_sweeps, ut_from_gummel
from bencheye.ekv import qs_from_ic

N, UT, ISPEC, VT0 = 1.35, 0.02586, 2.4e-6, 0.45


def synthetic_gate_sweep():
    # EKV charge model: (V_P - V_S)/U_T = 2 q + ln q, I = I_spec (q^2 + q), V_P = (V_G - V_T0)/n
    q = np.logspace(-4, 1.5, 800)
    vg = VT0 + N * UT * (2 * q + np.log(q))
    return vg, ISPEC * (q**2 + q)


def test_n_and_ispec_recovered():
    vg, i_d = synthetic_gate_sweep()
    p = ekv_from_sweeps(vg, i_d, UT, w=10, l=2)
    assert p.n == pytest.approx(N, rel=2e-3)
    assert p.ispec == pytest.approx(ISPEC, rel=1e-2)
    assert p.ispec_square == pytest.approx(ISPEC / 5, rel=1e-2)


def test_ut_from_ideal_gummel():
    v = np.linspace(0.3, 0.8, 251)
    ic = 1e-17 * np.exp(v / UT)
    assert ut_from_gummel(v, ic) == pytest.approx(UT, rel=1e-6)


def test_qs_at_ic_1():
    assert qs_from_ic(1.0) == pytest.approx((np.sqrt(5) - 1) / 2)
