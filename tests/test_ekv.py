"""The hand model against its own limits on the slides (no simulator)."""

import numpy as np
import pytest

from bencheye import ekv

N, UT = 1.4, 0.0259


def test_weak_inversion_limit_is_tanh():
    vid = np.linspace(-0.3, 0.3, 61)
    assert ekv.iod_from_vid(vid, N, UT, 1e-6) == pytest.approx(np.tanh(vid / (2 * N * UT)), abs=1e-4)


def test_strong_inversion_limit():
    # slide "Strong Inversion": i_od = v sqrt(1 - (v/2)^2) with v = V_id / (n V_DSsat); in EKV terms
    # n V_DSsat = 2 n U_T * 2 sqrt(IC) for IC >> 1, so v = v_id_norm / sqrt(IC)
    ic = 1e4
    v = np.linspace(-1.3, 1.3, 27)
    vid = v * 2 * N * UT * np.sqrt(ic)
    assert ekv.iod_from_vid(vid, N, UT, ic) == pytest.approx(v * np.sqrt(1 - (v / 2) ** 2), abs=0.01)


def test_transfer_is_odd_monotonic_and_saturates():
    vid = np.linspace(-1, 1, 201)
    iod = ekv.iod_from_vid(vid, N, UT, 3.0)
    assert np.all(np.diff(iod) >= 0)
    assert iod == pytest.approx(-iod[::-1], abs=1e-9)
    assert iod[0] == pytest.approx(-1.0, abs=1e-6) and iod[-1] == pytest.approx(1.0, abs=1e-6)


def test_linear_range_is_155_mV_at_n_1_5():
    assert ekv.weak_inversion_linear_range(1.5, 0.02585) == pytest.approx(0.155, rel=1e-3)


def test_gm_and_ib_over_gm_are_inverse():
    for ic in (1e-3, 1, 100):
        assert ekv.gm_one_device(1e-6, N, UT, ic) * ekv.ib_over_gm(N, UT, ic) == pytest.approx(1e-6)
    assert ekv.ib_over_gm(N, UT, 1e-9) == pytest.approx(N * UT)


def test_sigma_vos_scales_with_area():
    s1 = ekv.sigma_vos(1, 1, 5e-3, 0.01, 0.05)
    assert ekv.sigma_vos(4, 4, 5e-3, 0.01, 0.05) == pytest.approx(s1 / 4)


def test_vittoz_current():
    assert ekv.vittoz_current(0.025, np.e, 25e3) == pytest.approx(1e-6)
