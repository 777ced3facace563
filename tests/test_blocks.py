"""A block is a folder the engine runs with no code of its own: the toy common-source stage under
tests/cases/cs_amp (three rows, its own benches and reader) goes through `make datasheet
BLOCK=<folder>`, and the row it fails is accepted only through the gaps list."""

import subprocess

import pytest

from bencheye import PACKAGE, ROOT, gaps
from bencheye.block import load
from bencheye.errors import BenchError

TOY = ROOT / "tests/cases/cs_amp"
HEADER = ",".join(gaps.COLUMNS) + "\n"
BANDWIDTH = "cs_amp,bandwidth,>= 10,0.621 GHz at ff 1.98 V 125 C,a toy: one pole of 13 kohm and 20 fF sits near 0.7 GHz,\n"


def make_datasheet(gaps_file):
    done = subprocess.run(["make", "--no-print-directory", "datasheet", f"BLOCK={TOY}", f"GAPS={gaps_file}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    return done.returncode, done.stdout + done.stderr


def test_the_engine_names_no_block():
    for path in PACKAGE.rglob("*"):
        if path.suffix in (".py", ".tcl", ".j2"):
            text = path.read_text()
            assert "cs_amp" not in text, path


def test_toy_block_fails_its_row_unless_listed(tmp_path):
    listed = tmp_path / "gaps.csv"
    listed.write_text(HEADER)
    code, out = make_datasheet(listed)
    assert code != 0
    assert "cs_amp bandwidth (-3 dB bandwidth, limit >= 10 GHz) fails pre-layout" in out
    assert "2 of 3 rows pass" in out

    listed.write_text(HEADER + BANDWIDTH)
    code, out = make_datasheet(listed)
    assert code == 0, out
    csv = (ROOT / "build/cs_amp/datasheet.csv").read_text().splitlines()
    assert [line.split(",")[0] for line in csv[1:]] == ["supply current", "low-frequency gain", "-3 dB bandwidth"]
    assert [line.split(",")[8] for line in csv[1:]] == ["True", "True", "False"]


def test_a_listed_row_that_passes_fails_the_run(tmp_path):
    listed = tmp_path / "gaps.csv"
    listed.write_text(HEADER + BANDWIDTH + "cs_amp,gain,>= 6,13 dB at tt 1.8 V 27 C,listed by mistake,\n")
    code, out = make_datasheet(listed)
    assert code != 0 and "lists cs_amp gain (low-frequency gain) but it now passes" in out


def test_block_file_errors_name_the_file(tmp_path):
    folder = tmp_path / "bad"
    folder.mkdir()
    (folder / "block.toml").write_text((TOY / "block.toml").read_text().replace('reduce = "each", mc = false', 'reduce = "typical"'))
    with pytest.raises(BenchError, match=r"bad/block.toml: row bandwidth: reduce must be one of"):
        load(folder)
    with pytest.raises(BenchError, match="no block 'nonesuch'"):
        load("nonesuch")


def test_device_area_counts_every_kind_of_device(tmp_path):
    """The area row before layout: W L m of a MOS device, width x length of a fixed-width resistor,
    the emitter of a fixed-size bipolar (its model names W and L)."""
    from bencheye.run import device_area_mm2

    net = tmp_path / "n.spice"
    net.write_text(".subckt t a b\n"
                   "XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=2\n"
                   "XR1 a b b sky130_fd_pr__res_high_po_1p41 L=10 m=1\n"
                   "XQ8 b b a sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8\n.ends\n")
    assert device_area_mm2(net) * 1e6 == pytest.approx(4 * 0.5 * 2 + 1.41 * 10 + 3.4 * 3.4 * 8)
