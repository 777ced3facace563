"""The channel the kit writes into tests/cases/: N identical sections of a 50 ohm line (per-section
delay td: L = Z0 td, C = td/Z0) whose series resistance grows with frequency as a trace's does by the
skin effect: a small DC resistance r_dc in series with r_skin || l_skin (r_skin takes over above its
corner f_skin = r_skin/(2 pi l_skin)). r_skin is solved so that the channel, between a 50 ohm driver and
a 50 ohm termination, loses `loss_db` more at `f_loss` than at DC. With skin = False: the plain RLC
ladder (series R alone solved for the loss), the kit's earlier lumped channel."""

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
    r_skin: float = 0.0  # ohm per section, in parallel with l_skin
    l_skin: float = 0.0  # H per section

    def series(self, s):
        z = self.r + s * self.l
        if self.r_skin > 0:
            z = z + self.r_skin * s * self.l_skin / (self.r_skin + s * self.l_skin)
        return z

    def transfer(self, f) -> np.ndarray:
        """V(load)/V(source) through the driver's R_term, the ladder and the termination R_term."""
        f = np.atleast_1d(np.asarray(f, float))
        out = np.empty(f.shape, complex)
        for k, freq in enumerate(f):
            s = 2j * np.pi * freq
            z, y = self.series(s), s * self.c
            section = np.array([[1 + z * y, z], [y, 1]])  # series Z, then shunt Y
            abcd = np.array([[1, self.r_term], [0, 1]]) @ np.linalg.matrix_power(section, self.sections)
            a, b = abcd[0]
            out[k] = 1 / (a + b / self.r_term)
        return out

    def loss_at(self, f: float) -> float:
        return float(20 * np.log10(abs(self.transfer(f)[0]) / abs(self.transfer(1.0)[0])))

    def subckt(self) -> str:
        skin = (f"; skin R = {self.r_skin:.6g} ohm || L = {self.l_skin:.6g} H (corner {self.r_skin / (2 * np.pi * self.l_skin) / 1e6:.4g} MHz)"
                if self.r_skin > 0 else "")
        lines = [
            f"* bench-eye channel: {self.sections} line sections, written by bencheye.channel (do not edit)",
            f"* loss {self.loss_db:g} dB at {self.f_loss / 1e6:g} MHz relative to DC, between {self.r_term:g} ohm",
            f"* driver and {self.r_term:g} ohm termination; per section R = {self.r:.6g} ohm, L = {self.l:.6g} H,"
            f" C = {self.c:.6g} F{skin}",
            ".subckt channel in out gnd",
        ]
        for k in range(self.sections):
            a = "in" if k == 0 else f"n{k}"
            b = "out" if k == self.sections - 1 else f"n{k + 1}"
            if self.r_skin > 0:
                lines += [f"R{k} {a} k{k} {self.r:.6g}", f"RS{k} k{k} m{k} {self.r_skin:.6g}", f"LS{k} k{k} m{k} {self.l_skin:.6g}"]
            else:
                lines.append(f"R{k} {a} m{k} {self.r:.6g}")
            lines += [f"L{k} m{k} {b} {self.l:.6g}", f"C{k} {b} gnd {self.c:.6g}"]
        lines.append(".ends channel")
        return "\n".join(lines) + "\n"


def design(loss_db: float = 14.0, f_loss: float = 500e6, sections: int = 20, z0: float = 50.0,
           td: float = 25e-12, r_term: float = 50.0, skin: bool = True, r_dc: float = 1.0,
           f_skin: float = 50e6) -> Channel:
    """Solve the series R per section (skin = False) or the skin resistance per section (skin = True,
    r_dc fixed, corner f_skin) for the target loss."""
    if skin:
        make = lambda r: Channel(sections, r_dc, z0 * td, td / z0, r_term, loss_db, f_loss,  # noqa: E731
                                 r, r / (2 * np.pi * f_skin))
    else:
        make = lambda r: Channel(sections, r, z0 * td, td / z0, r_term, loss_db, f_loss)  # noqa: E731
    r = brentq(lambda r: make(r).loss_at(f_loss) + loss_db, 1e-3, 1e4, xtol=1e-9)
    return make(r)


def write(path: Path = CASE, **kwargs) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(design(**kwargs).subckt())
    return path


if __name__ == "__main__":
    ch = design()
    print(f"per section R {ch.r:.4g} ohm, skin R {ch.r_skin:.4g} ohm; loss at 500 MHz {ch.loss_at(500e6):.3f} dB; "
          f"at 1 GHz {ch.loss_at(1e9):.2f} dB")
    print(write())
