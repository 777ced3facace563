"""PRBS7, the channel the kit writes into tests/cases/ and the eye measurement, each
against a known answer (the start-up settling measure is the CTLE's: designs/ctle/tests)."""

import numpy as np
import pytest

from bencheye import channel, eye
from bencheye.ngspice import Deck, run_deck
from bencheye.prbs import nrz_pwl, prbs7
from bencheye import ROOT


def test_prbs7_is_maximal_length():
    bits = prbs7()
    assert len(bits) == 127 and bits.sum() == 64
    # every non-zero 7-bit word appears once in a period (read cyclically)
    words = {int("".join(map(str, np.roll(bits, -k)[:7])), 2) for k in range(127)}
    assert len(words) == 127 and 0 not in words
    # x^7 + x^6 + 1: b[n] = b[n-6] xor b[n-7]
    ext = np.tile(bits, 2)
    assert all(ext[n] == ext[n - 6] ^ ext[n - 7] for n in range(7, 200))


def test_channel_file_is_regenerated_identically(tmp_path):
    fresh = channel.write(tmp_path / "channel.spice")
    assert fresh.read_text() == channel.CASE.read_text()


def test_channel_loss_in_numpy_and_in_ngspice(tmp_path):
    ch = channel.design()
    assert ch.loss_at(500e6) == pytest.approx(-14.0, abs=1e-6)
    assert 20 * np.log10(abs(ch.transfer(1.0)[0]) / 0.5) == pytest.approx(-1.58, abs=0.01)  # DC loss beyond the matched halving
    assert ch.loss_at(1e9) < ch.loss_at(500e6) < ch.loss_at(250e6) < 0  # rises with frequency
    run = run_deck(Deck("channel_ac", "channel_ac.spice.j2", "tt", {"channel": channel.CASE, "r_term": ch.r_term},
                        folder=ROOT / "tests/cases"), tmp_path)
    assert run.scalar("loss500") == pytest.approx(-14.0, abs=0.01)


def _nrz(bits, ui, rise, amp, step=5e-12, repeats=3):
    pwl = np.array(nrz_pwl(np.tile(bits, repeats), ui, rise, amp))
    t = np.arange(len(bits) * ui, repeats * len(bits) * ui, step)
    return t, np.interp(t, pwl[:, 0], pwl[:, 1])


def test_eye_of_a_clean_nrz_is_open_by_its_edges():
    bits, ui = prbs7(), 1e-9
    t, v = _nrz(bits, ui, rise=100e-12, amp=0.4)
    e = eye.measure(t, v, bits, ui)
    assert e.horizontal == pytest.approx(1.0, abs=0.02)  # crossings all at the bit edges
    assert e.vertical == pytest.approx(0.4, abs=1e-6)


def test_eye_closes_with_jitter_and_delay_is_found():
    bits, ui = prbs7(), 1e-9
    rng = np.random.default_rng(1)
    pwl = []
    level = lambda b: 0.2 if b else -0.2  # noqa: E731
    seq = np.tile(bits, 3)
    pwl.append((0.0, level(seq[0])))
    for k in range(1, len(seq)):
        if seq[k] != seq[k - 1]:
            edge = 0.3e-9 + k * ui + rng.uniform(-0.15, 0.15) * ui  # +-15 % UI of edge jitter
            pwl += [(edge - 20e-12, level(seq[k - 1])), (edge + 20e-12, level(seq[k]))]
    pwl = np.array(pwl)
    t = np.arange(len(bits) * ui, 3 * len(bits) * ui, 5e-12)
    v = np.interp(t, pwl[:, 0], pwl[:, 1])
    e = eye.measure(t, v, bits, ui)
    assert 0.68 < e.horizontal < 0.74  # 1 - 30 % UI pk-pk, less the edges
    assert e.delay + e.crossing == pytest.approx(0.3e-9, abs=0.02e-9)


def _exhaustive_delay(t, v, bits, ui):
    v = v - v.mean()
    lags = np.arange(0.0, 8 * ui, ui / 64)
    return float(lags[int(np.argmax([np.dot(v, eye._levels(t, bits, ui, lag)) for lag in lags]))])


@pytest.mark.parametrize("delay, tau", [(0.0, 50e-12), (1.37e-9, 200e-12), (3.91e-9, 600e-12), (6.2e-9, 1e-9)])
def test_pattern_delay_finds_what_scoring_every_lag_finds(delay, tau):
    """The coarse-then-fine search of the pattern's delay gives the lag an exhaustive search gives, on
    waveforms from clean to heavily low-passed (ISI), with noise."""
    bits, ui = prbs7(), 1e-9
    t, v = _nrz(bits, ui, rise=100e-12, amp=0.4)
    step = t[1] - t[0]
    kernel = np.exp(-np.arange(0, 8 * tau, step) / tau)
    smooth = np.convolve(v, kernel / kernel.sum())[: len(v)]
    shifted = np.interp(t - delay, t, smooth) + np.random.default_rng(3).normal(0, 0.01, len(t))
    assert eye.pattern_delay(t, shifted, bits, ui) == _exhaustive_delay(t, shifted, bits, ui)
