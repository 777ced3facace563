"""The lecture relations (Enz, "Basic Building Blocks") as plain functions of the hand model.

Notation as on the slides: IC = I/I_spec, q_s the normalised source charge, i_od = I_od/(2 I_b),
v_id = V_id/(2 n U_T). Voltages in V, currents in A.
"""

from __future__ import annotations

import numpy as np
from scipy.optimize import brentq


def qs_from_ic(ic):
    """q_s = (sqrt(4 IC + 1) - 1)/2 (slide "Differential Pair - In All Modes of Operation"),
    written as 2 IC/(sqrt(4 IC + 1) + 1) so that it keeps its precision in deep weak inversion."""
    ic = np.asarray(ic, dtype=float)
    return 2.0 * ic / (np.sqrt(4.0 * ic + 1.0) + 1.0)


def vid_norm_from_iod(iod, ic_q):
    """v_id = q_s1 - q_s2 + ln(q_s1/q_s2)/2 with q_sk from IC_q (1 +- i_od): normalised to 2 n U_T."""
    iod = np.asarray(iod, dtype=float)
    q1 = qs_from_ic(ic_q * (1.0 + iod))
    q2 = qs_from_ic(ic_q * (1.0 - iod))
    return q1 - q2 + 0.5 * np.log(q1 / q2)


def iod_from_vid(vid, n, ut, ic_q):
    """Differential-pair transfer i_od(V_id) in every inversion region: the inverse of vid_norm_from_iod."""
    v_norm = np.atleast_1d(np.asarray(vid, dtype=float)) / (2.0 * n * ut)
    edge = 1.0 - 1e-12
    lo, hi = vid_norm_from_iod(-edge, ic_q), vid_norm_from_iod(edge, ic_q)
    out = np.empty_like(v_norm)
    for k, v in enumerate(v_norm):
        if v <= lo:
            out[k] = -1.0
        elif v >= hi:
            out[k] = 1.0
        else:
            out[k] = brentq(lambda x: vid_norm_from_iod(x, ic_q) - v, -edge, edge, xtol=1e-12)
    return out


def weak_inversion_linear_range(n, ut):
    """Full input range of the weak-inversion pair, i_od = tanh(V_id/(2 n U_T)) between +-tanh(1): 4 n U_T."""
    return 4.0 * n * ut


def ib_over_gm(n, ut, ic):
    """I_b/G_m of one transistor of the pair, the inverse of gm_one_device: n U_T (1 + sqrt(1 + 4 IC))/2."""
    return n * ut * 0.5 * (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float)))


def sigma_vos(w, l, a_vt, a_beta, ib_gm):
    """sigma(V_os) = sqrt(A_VT^2 + (I_b/G_m)^2 A_beta^2)/sqrt(W L) (slide "Input Offset Voltage").

    w, l in um; a_vt in V um; a_beta as a fraction um (0.01 = 1 %um)."""
    return np.sqrt(a_vt**2 + (ib_gm * a_beta) ** 2) / np.sqrt(w * l)


def cmrr(n, gm, y0, eps_gm):
    """CMRR = 2 n G_m / (Y_0 eps_gm) (slide "Common Mode Rejection Ratio"), as a ratio."""
    return 2.0 * n * gm / (y0 * np.abs(eps_gm))


def gm_one_device(i_d, n, ut, ic):
    """Gate transconductance of one transistor in every inversion region: I_D/(n U_T) * 2/(1 + sqrt(1 + 4 IC))."""
    return i_d / (n * ut) * 2.0 / (1.0 + np.sqrt(1.0 + 4.0 * np.asarray(ic, dtype=float)))


def vittoz_current(ut, k, r):
    """Vittoz reference with M1, M3 in weak inversion: I = U_T ln K / R (slide "The Vittoz Current Reference")."""
    return ut * np.log(k) / r
