"""PRBS7 from the polynomial x^7 + x^6 + 1, and its NRZ waveform as PWL points."""

from __future__ import annotations

import numpy as np


def prbs7(state: int = 0x7F) -> np.ndarray:
    """One period (127 bits) of the Fibonacci LFSR x^7 + x^6 + 1, starting from a non-zero state."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 needs a non-zero 7-bit start state")
    bits = []
    for _ in range(127):
        new = ((state >> 6) ^ (state >> 5)) & 1  # taps 7 and 6
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def nrz_pwl(bits, ui: float, rise: float, amplitude: float, delay: float = 0.0) -> list[tuple[float, float]]:
    """PWL points of an NRZ wave, +-amplitude/2, with linear edges of 0-100 % time `rise`, centred on each
    bit boundary. The level before the first bit is the first bit's."""
    level = lambda b: amplitude / 2 if b else -amplitude / 2  # noqa: E731
    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = delay + k * ui
            points.append((edge - rise / 2, level(bits[k - 1])))
            points.append((edge + rise / 2, level(bits[k])))
    points.append((delay + len(bits) * ui, level(bits[-1])))
    return points
