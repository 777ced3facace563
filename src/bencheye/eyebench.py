"""PRBS7 eye bench: the kit's channel (tests/cases/channel.spice) between the pattern source and the
CTLE; one ngspice process per corner loops supply and temperature; the eye is measured in Python."""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from . import channel, eye
from .ngspice import Deck, DeckRun
from .prbs import nrz_pwl, prbs7

UI = 1e-9
RISE = 100e-12
SWING = 0.8  # V p-p differential at the unloaded source
R_TERM = 50.0
T_STEP = 10e-12
PATTERNS = 2  # one to settle, one measured


def decks(points, common: dict) -> list[Deck]:
    """points: (corner, vdd, temp) conditions; one deck per corner over the grid of its supplies and temperatures."""
    bits = prbs7()
    pwl = nrz_pwl(np.tile(bits, PATTERNS + 1), UI, RISE, SWING)
    out = []
    for corner in dict.fromkeys(c for c, _, _ in points):
        vdds = sorted({v for c, v, _ in points if c == corner})
        temps = sorted({t for c, _, t in points if c == corner})
        out.append(Deck(f"eye_{corner}", "ctle_eye.spice.j2", corner, dict(
            netlist=common["netlist"], vicm=common["vicm"], cload=common["cload"], channel=channel.CASE,
            vdds=vdds, temps=temps, swing=SWING, rise=RISE, r_term=R_TERM, pwl=pwl, ui=UI, t_step=T_STEP,
            t_settle=len(bits) * UI, t_stop=(PATTERNS + 1) * len(bits) * UI)))
    return out


def read(run: DeckRun, corner: str, waves: dict) -> pd.DataFrame:
    params = run.deck.params
    bits = prbs7()
    rows = []
    for j, temp in enumerate(params["temps"]):
        for i, vdd in enumerate(params["vdds"]):
            d = run.table(f"eye_{i}_{j}")
            t = d.time.to_numpy()
            rx, out = (eye.measure(t, d[c].to_numpy(), bits, UI) for c in ("vin", "vout"))
            waves[(corner, vdd, temp)] = (t, d.vin.to_numpy(), d.vout.to_numpy(), rx, out)
            rows.append(dict(corner=corner, vdd=vdd, temp=temp, eye_h=100 * out.horizontal,
                             eye_v=out.vertical * 1e3, channel_h=100 * rx.horizontal, channel_v=rx.vertical * 1e3))
    return pd.DataFrame(rows)


def save_plot(waves: dict, condition: tuple, path: Path) -> None:
    t, vin, vout, rx, out = waves[condition]
    label = f"{condition[0]} {condition[1]:g} V {condition[2]:g} C"
    eye.save(path, [(t, vin, rx, f"channel alone, {label}"), (t, vout, out, f"with the CTLE, {label}")])
