"""The engine's corners: device voltage limits read from VMAX lines, live mismatch proven per
device model, crossed corner names."""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from bencheye import ROOT, devices
from bencheye.block import load
from bencheye.errors import BenchError
from bencheye.ngspice import Deck, DeckRun, run_decks
from bencheye.pdk import axes, corner_label, crossed
from bencheye.plan import describe, expand
from bencheye.run import common_params, live_mismatch, mc_chunks, mc_decks
from bencheye.xschem import netlist

TOY = ROOT / "tests/cases/cs_amp"


def fake_run(tmp_path, log, **params):
    deck = Deck("x", "none.j2", "ss/Rlo/Clo", dict(vdds=[1.62, 1.98], temps=[-40.0], **params))
    (tmp_path / "ngspice.log").write_text(log)
    return DeckRun(deck, tmp_path)


def test_device_margin_is_the_least_over_devices_and_voltages(tmp_path):
    mos = [dict(name="x1.xm1", model="sky130_fd_pr__nfet_01v8"), dict(name="x1.xm2", model="sky130_fd_pr__pfet_01v8")]
    log = ("VMAX 0_0 x1.xm1 0.9 1.2 0.3 0.5\nVMAX 0_0 x1.xm2 1.0 1.1 0.0 0.2\n"
           "VMAX 1_0 x1.xm1 0.9 1.2 0.3 0.5\nVMAX 1_0 x1.xm2 1.97 1.1 0.0 0.2\nVMAX 1_0 x1.xm2 1.5 1.99 0.0 0.2\n")
    frame = devices.records(fake_run(tmp_path, log, devices=mos))
    assert list(frame.value.round(3)) == [0.75, -0.04]  # 1.95 - 1.2 at 1.62 V; 1.95 - 1.99 at 1.98 V
    assert frame.note.iloc[1] == "XM2 |VDS| 1.990 V"
    assert frame.corner.iloc[0] == "ss/Rlo/Clo"


def test_device_margin_needs_every_condition(tmp_path):
    mos = [dict(name="x1.xm1", model="sky130_fd_pr__nfet_01v8")]
    with pytest.raises(BenchError, match="no VMAX lines at 1.98 V -40 C"):
        devices.records(fake_run(tmp_path, "VMAX 0_0 x1.xm1 0.9 1.2 0.3 0.5\n", devices=mos))


def test_every_mos_model_of_the_blocks_has_limits(tmp_path):
    for name in ("ctle",):
        block = load(name)
        found = devices.devices(netlist(block.schematic, tmp_path / name), block.top)
        assert found and all(d["model"] in devices.limits() for d in found)
        assert all(devices.limits()[d["model"]]["vgs"] == 1.95 for d in found)


def test_monte_carlo_on_a_section_without_mismatch_stops(tmp_path):
    """The toy's Monte Carlo deck run on the tt section (mismatch off) instead of tt_mm: every
    sample gives the same values, and the run stops naming the section."""
    block = load(TOY)
    plan = replace(block.plan("short"), mc_samples=5)
    net = netlist(block.schematic, tmp_path / "nl")
    ((deck,),) = mc_decks(block, plan, common_params(block, plan, net), [block.nominal], jobs=1)
    live = run_decks([deck], tmp_path / "live")[deck.name]
    live_mismatch(live)  # the _mm section: live
    dead = run_decks([replace(deck, corner="tt")], tmp_path / "dead")[deck.name]
    with pytest.raises(BenchError, match=r"mismatch is not live for sky130_fd_pr__\w+ in model section tt/Rnom/Cnom"):
        live_mismatch(dead)


def test_monte_carlo_split_over_processes_draws_the_same_samples(tmp_path):
    """A condition's samples split over processes (the first draws made and skipped in each) are the
    samples one process draws: the toy's eight samples in one deck and in two decks of four, equal."""
    block = load(TOY)
    plan = replace(block.plan("short"), mc_samples=8)
    net = netlist(block.schematic, tmp_path / "nl")
    common = common_params(block, plan, net)
    (one,) = mc_decks(block, plan, common, [block.nominal], jobs=1)
    (two,) = mc_decks(block, plan, common, [block.nominal], jobs=2)
    assert [d.params["first"] for d in two] == [0, 4] and [d.params["samples"] for d in two] == [4, 4]
    runs = run_decks(one + two, tmp_path / "runs")

    def values(decks):
        frame = pd.concat([block.measure.read("mc", runs[d.name]) for d in decks], ignore_index=True)
        return frame.sort_values(["sample", "quantity"]).reset_index(drop=True)

    whole, split = values(one), values(two)
    assert sorted(whole["sample"].unique()) == list(range(8))
    assert whole["value"].astype(float).std() > 0
    pd.testing.assert_frame_equal(whole, split)


def test_monte_carlo_chunks():
    assert mc_chunks(200, 3, 8) == [(k * 25, 25) for k in range(8)]  # no deck over MAX_CHUNK samples
    chunks = mc_chunks(60, 3, 24)  # a deck for every core: 24 over 3 conditions
    assert len(chunks) == 8 and {n for _, n in chunks} == {7, 8}
    assert [a for a, _ in chunks] == [0] + list(np.cumsum([n for _, n in chunks]))[:-1]
    assert mc_chunks(30, 2, 2) == [(0, 15), (15, 15)]
    assert mc_chunks(6, 1, 8) == [(0, 6)]  # never under MIN_CHUNK samples a deck
    chunks = mc_chunks(500, 3, 8)
    assert sum(n for _, n in chunks) == 500 and max(n for _, n in chunks) <= 25


def test_crossed_corner_names():
    assert axes("ss/Rlo/Clo_mm") == ("ss", "lo", "lo", True)
    assert axes("lh") == ("tt", "lo", "hi", False)
    assert crossed("ff", "hi", "nom") == "ff/Rhi" and corner_label("ff/Rhi") == "ff/Rhi/Cnom"
    corners = expand({"mos": ["tt", "ss"], "res": ["nom", "lo"], "cap": ["nom", "hi"]})
    assert corners == ("tt", "tt/Chi", "tt/Rlo", "tt/Rlo/Chi", "ss", "ss/Chi", "ss/Rlo", "ss/Rlo/Chi")
    assert describe(corners) == "MOS tt, ss crossed with resistor nom, lo and capacitor nom, hi (8 process corners)"
    with pytest.raises(BenchError, match="unknown model corner 'ss/Rmid'"):
        axes("ss/Rmid")


def test_a_dummy_tied_off_is_no_mismatch_probe(tmp_path):
    """The live-mismatch probe of a model is a device that carries something: a dummy whose terminals
    are all one net (in an extraction VSS.t1 and VSS.t9 are one net) reads nothing its mismatch moves."""
    from bencheye.netlist import mismatch_probes, shorted

    assert shorted(["VSS.t1", "VSS.t9", "vss"]) and not shorted(["VBE1", "VSS.t1", "VSS.t2"])
    net = tmp_path / "n.spice"
    net.write_text(".subckt top a b VSS\n"
                   "X0 VSS.t3 VSS.t4 VSS.t5 sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                   "X1 VSS.t1 VSS.t2 a sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n")
    (probe,) = mismatch_probes(net, "top")
    assert probe["name"] == "x1.x1"
