"""Start-up bench of the Vittoz reference inside the whole top cell: supply ramps from 1 ns to 1 ms,
one ngspice process per corner looping temperature, final supply and ramp."""

from __future__ import annotations

import math

import numpy as np
import pandas as pd

from .ngspice import Deck, DeckRun

RAMPS = (1e-9, 1e-6, 1e-4, 1e-3)
HOLD = 20e-6  # s after the ramp
POINTS = 500  # maximum time step = (ramp + hold)/POINTS: 40 ns after a 1 ns ramp, 2 us on a 1 ms one
SETTLE_BAND = 0.05
K_VITTOZ = 8
K_OVER_Q = 8.617333262e-5  # V/K


def decks(corners, vdds, temps, ramps, common: dict) -> list[Deck]:
    return [Deck(f"startup_{c}", "startup.spice.j2", c, dict(
        netlist=common["netlist"], vicm=common["vicm"], cload=common["cload"], vdds=list(vdds),
        temps=list(temps), ramps=list(ramps), hold=HOLD, points=POINTS, vr_node=common["vr_node"])) for c in corners]


def settle(t: np.ndarray, vr: np.ndarray, ramp: float, temp: float) -> tuple[float, bool]:
    """Time after the ramp's end until V(vr) stays within 5 % of its final value (0 if already
    settled), and whether the reference is stuck in its zero-current state (final V(vr) below half
    of U_T ln K, the weak-inversion V_R)."""
    final = float(vr[-1])
    stuck = final < 0.5 * K_OVER_Q * (temp + 273.15) * math.log(K_VITTOZ)
    outside = np.flatnonzero(np.abs(vr - final) > SETTLE_BAND * abs(final))
    last = t[outside[-1]] if len(outside) else 0.0
    return max(0.0, float(last) - ramp), bool(stuck)


def read(run: DeckRun, corner: str, vdds, temps, ramps) -> pd.DataFrame:
    rows = []
    for j, temp in enumerate(temps):
        for i, vdd in enumerate(vdds):
            for k, ramp in enumerate(ramps):
                d = run.table(f"startup_{i}_{j}_{k}")
                t_settle, stuck = settle(d.time.to_numpy(), d.vr.to_numpy(), ramp, temp)
                rows.append(dict(corner=corner, vdd=vdd, temp=temp, ramp=ramp, settle_us=t_settle * 1e6,
                                 stuck=stuck, vr_final=float(d.vr.iloc[-1])))
    return pd.DataFrame(rows)


def worst_per_condition(table: pd.DataFrame) -> pd.DataFrame:
    """One value per (corner, vdd, temp): the slowest ramp's settling time, infinite if any ramp left
    the reference stuck."""
    value = np.where(table.stuck.astype(bool), np.inf, table.settle_us.astype(float))
    return (table.assign(startup=value).groupby(["corner", "vdd", "temp"], sort=False)
            .agg(startup=("startup", "max")).reset_index())
