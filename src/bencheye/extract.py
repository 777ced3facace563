"""Parameters of the hand model extracted from simulated sky130 devices, each by a stated method.

- U_T: slope of ln(I_C) against V_EB of the sky130 pnp_05v5 (its forward ideality nf is 1.0009 in the
  model file), taken where I_C lies between 1 nA and 1 uA (above leakage, below high injection).
- n: 1/(U_T * max d ln I_D/dV_G) of a gate sweep in saturation, i.e. the weak-inversion slope factor.
- I_spec: from the gm/I_D of the same sweep, gm n U_T / I_D = 2/(1 + sqrt(1 + 4 IC)) gives IC at every
  point; I_spec = I_D/IC, the median over the points with 0.3 < IC < 3 (moderate inversion, where
  the method is best conditioned).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .errors import BenchError


@dataclass(frozen=True)
class EkvParams:
    n: float
    ut: float
    ispec: float  # A, for the device swept
    w: float
    l: float

    @property
    def ispec_square(self) -> float:
        return self.ispec * self.l / self.w


def ut_from_gummel(v_eb, i_c, lo=1e-9, hi=1e-6) -> float:
    v_eb, i_c = np.asarray(v_eb, float), np.abs(np.asarray(i_c, float))
    mask = (i_c > lo) & (i_c < hi)
    if mask.sum() < 5:
        raise BenchError(f"Gummel sweep has {mask.sum()} points between {lo} and {hi} A: cannot fit U_T")
    slope = np.polyfit(v_eb[mask], np.log(i_c[mask]), 1)[0]
    return 1.0 / slope


def n_from_gate_sweep(v_g, i_d, ut) -> float:
    v_g, i_d = np.asarray(v_g, float), np.abs(np.asarray(i_d, float))
    slope = np.gradient(np.log(i_d), v_g)
    return 1.0 / (ut * slope.max())


def ic_from_gm_over_id(gm_over_id, n, ut):
    g = np.clip(np.asarray(gm_over_id, float) * n * ut, 1e-9, 1.0)
    return ((2.0 / g - 1.0) ** 2 - 1.0) / 4.0


def ispec_from_gate_sweep(v_g, i_d, n, ut) -> float:
    v_g, i_d = np.asarray(v_g, float), np.abs(np.asarray(i_d, float))
    ic = ic_from_gm_over_id(np.gradient(np.log(i_d), v_g), n, ut)
    mask = (ic > 0.3) & (ic < 3.0)
    if mask.sum() < 3:
        raise BenchError("gate sweep does not reach moderate inversion (0.3 < IC < 3): cannot extract I_spec")
    return float(np.median(i_d[mask] / ic[mask]))


def ekv_from_sweeps(v_g, i_d, ut, w, l) -> EkvParams:
    n = n_from_gate_sweep(v_g, i_d, ut)
    return EkvParams(n=n, ut=ut, ispec=ispec_from_gate_sweep(v_g, i_d, n, ut), w=w, l=l)
