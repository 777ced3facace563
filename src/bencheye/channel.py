"""The RLC ladder channel the kit writes into tests/cases/: N identical R-L-C sections of a 50 ohm
line (per-section delay td: L = Z0 td, C = td/Z0), the series R per section solved so that the
channel, between a 50 ohm driver and a 50 ohm termination, loses `loss_db` more at `f_loss` than at DC.
The loss grows with frequency as on a resistive (RC-dominated) trace."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import ROOT

CASE = ROOT / "tests/cases/channel.spice"


@dataclass(frozen=True)
class Channel:
    sections: int
    r: float  # ohm per section
    l: float  # H per section
    c: float  # F per section
    r_term: float
    loss_db: float
    f_loss: float

    def transfer(self, f) -> np.ndarray:
        """V(load)/V(source) through the driver's R_term, the ladder and the termination R_term."""
        f = np.atleast_1d(np.asarray(f, float))
        out = np.empty(f.shape, complex)
        for k, freq in enumerate(f):
            s = 2j * np.pi * freq
            z, y = self.r + s * self.l, s * self.c
            section = np.array([[1 + z * y, z], [y, 1]])  # series Z, then shunt Y
            abcd = np.array([[1, self.r_term], [0, 1]]) @ np.linalg.matrix_power(section, self.sections)
            a, b = abcd[0]
            out[k] = 1 / (a + b / self.r_term)
        return out

    def loss_at(self, f: float) -> float:
        return float(20 * np.log10(abs(self.transfer(f)[0]) / abs(self.transfer(1.0)[0])))

    def subckt(self) -> str:
        lines = [
            f"* bench-eye channel: {self.sections} RLC sections, written by bencheye.channel (do not edit)",
            f"* loss {self.loss_db:g} dB at {self.f_loss / 1e6:g} MHz relative to DC, between {self.r_term:g} ohm",
            f"* driver and {self.r_term:g} ohm termination; per section R = {self.r:.6g} ohm, L = {self.l:.6g} H,"
            f" C = {self.c:.6g} F",
            ".subckt channel in out gnd",
        ]
        for k in range(self.sections):
            a = "in" if k == 0 else f"n{k}"
            b = "out" if k == self.sections - 1 else f"n{k + 1}"
            lines += [f"R{k} {a} m{k} {self.r:.6g}", f"L{k} m{k} {b} {self.l:.6g}", f"C{k} {b} gnd {self.c:.6g}"]
        lines.append(".ends channel")
        return "\n".join(lines) + "\n"


def design(loss_db: float = 10.0, f_loss: float = 500e6, sections: int = 20, z0: float = 50.0,
           td: float = 25e-12, r_term: float = 50.0) -> Channel:
    """Solve the series R per section for the target loss."""
    make = lambda r: Channel(sections, r, z0 * td, td / z0, r_term, loss_db, f_loss)  # noqa: E731
    r = brentq(lambda r: make(r).loss_at(f_loss) + loss_db, 1e-3, 1e3, xtol=1e-9)
    return make(r)


def write(path: Path = CASE, **kwargs) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(design(**kwargs).subckt())
    return path


if __name__ == "__main__":
    ch = design()
    print(f"R per section {ch.r:.4g} ohm; loss at 500 MHz {ch.loss_at(500e6):.3f} dB; at 1 GHz {ch.loss_at(1e9):.2f} dB")
    print(write())
