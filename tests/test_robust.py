"""The engine under bad input, interruption and concurrent runs. Each trial ends within seconds with one named line, changes no committed or build output, and never
prints a traceback; most run on a copy of the toy block (tests/cases/cs_amp), a few on the CTLE."""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from bencheye import ROOT, gaps, spec
from bencheye.block import load
from bencheye.errors import BenchError

TOY = ROOT / "tests/cases/cs_amp"
PYTHON = sys.executable
GAPS_HEADER = ",".join(gaps.COLUMNS) + "\n"
BANDWIDTH = "cs_amp,bandwidth,>= 10,0.621 GHz at ff 1.98 V 125 C,a toy: one pole near 0.7 GHz,\n"


@pytest.fixture
def toy(tmp_path):
    """A copy of the toy block, its gaps list and an output folder."""
    folder = tmp_path / "cs_amp"
    shutil.copytree(TOY, folder)
    (tmp_path / "gaps.csv").write_text(GAPS_HEADER + BANDWIDTH)
    return folder


def datasheet(block, out, *extra, env=None, wait=True):
    cmd = [PYTHON, "-m", "bencheye.datasheet", "--block", str(block), "--build", str(out),
           "--gaps", str(Path(block).parent / "gaps.csv"), *extra]
    if not wait:
        # Ctrl-C reaches the run as it would from a terminal, even when the tests themselves run in the
        # background (a non-interactive shell starts background jobs with SIGINT ignored, and a Python
        # started with SIGINT ignored keeps ignoring it)
        return subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=env,
                                start_new_session=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    start = time.time()
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, env=env, timeout=600)
    return done.returncode, done.stdout, done.stderr, time.time() - start


def one_line(stderr: str) -> str:
    lines = [line for line in stderr.splitlines() if line.strip()]
    assert len(lines) == 1, stderr
    assert "Traceback" not in stderr
    return lines[0]


def snapshot(*folders):
    """Every file's bytes under the folders (the outputs a failed run must leave alone)."""
    out = {}
    for folder in folders:
        for path in sorted(Path(folder).rglob("*")):
            if path.is_file() and "runs" not in path.parts and path.name != ".lock":
                out[path] = path.read_bytes()
    return out


# ---------------------------------------------------------------- spec.csv against the block file
def ctle_copy(tmp_path, edit):
    folder = tmp_path / "ctle"
    shutil.copytree(ROOT / "designs/ctle", folder, ignore=shutil.ignore_patterns("tests", "__pycache__"))
    text = (folder / "spec.csv").read_text()
    (folder / "spec.csv").write_text(edit(text))
    return load(folder)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(",<= 5,mV,", ",<= abc,mV,"), r"spec.csv: row offset_sigma: limit '<= abc': write"),
    (lambda t: t + t.splitlines()[3] + "\n", r"spec.csv: row peaking appears twice \(lines 4 and \d+\)"),
    (lambda t: "", r"spec.csv: empty; expected the header key,figure"),
    (lambda t: t.replace("\ncmrr,", "\ncmrr_dc,"), r"spec.csv: row cmrr \(CMRR at DC, >= 30 dB\) of the specification is missing"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("psrr,")) + "\n",
     r"row psrr \(PSRR to 500 MHz, >= 20 dB\) of the specification is missing"),
    (lambda t: t.replace("0.6 to 3,mA,", "0.6 to 3,A,"), r"row current: unit 'A', the specification's is 'mA'"),
    (lambda t: t.replace(",<= 1,mVrms,", ",<= 1.01,mVrms,"), r"row noise: limit '<= 1.01' is looser than the specification's '<= 1'"),
    (lambda t: t.replace(",>= 70,mV,", ",>= 0.07,V,"), r"row eye_v: unit 'V', but eye_v is measured in mV"),
    (lambda t: t.replace("\neye_v,", "\neye_vert,"), r"row eye_vert: no measurement reduces to it"),
    (lambda t: t.replace("key,figure", "key,name"), r"header must be key,figure"),
])
def test_spec_errors_name_the_file_the_row_and_what_was_expected(tmp_path, edit, message):
    block = ctle_copy(tmp_path, edit)
    with pytest.raises(BenchError, match=message):
        spec.validate(block)


def test_a_measurement_without_a_row_is_refused(tmp_path):
    block = ctle_copy(tmp_path, lambda t: t)
    toml = block.folder / "block.toml"
    toml.write_text(toml.read_text().replace('produces = ["eye_h", "eye_v", "device_margin"]\ninfo = ["channel_h", ',
                                             'produces = ["eye_h", "eye_v", "device_margin", "channel_h"]\ninfo = ['))
    with pytest.raises(BenchError, match="bench eye produces channel_h, which no row of .* reduces"):
        spec.validate(load(block.folder))


# ---------------------------------------------------------------- the trials, as a user runs them
def test_bad_limit_stops_in_seconds_before_any_simulation(toy, tmp_path):
    (toy / "spec.csv").write_text((toy / "spec.csv").read_text().replace(",>= 6,dB,", ",<= abc,dB,"))
    before = snapshot(toy)
    code, _, err, took = datasheet(toy, tmp_path / "out")
    line = one_line(err)
    assert code == 2 and took < 20
    assert f"{toy}/spec.csv: row gain: limit '<= abc'" in line
    assert not (tmp_path / "out").exists() and snapshot(toy) == before


@pytest.mark.parametrize("edit, message", [
    (lambda t: t + t.splitlines()[2] + "\n", "row gain appears twice"),
    (lambda t: "", "spec.csv: empty"),
    (lambda t: t.replace("\ngain,", "\ngain_db,"), "row gain_db: no measurement reduces to it"),
    (lambda t: t.replace(",<= 0.2,mA,", ",<= 0.2,A,"), "unit 'A', but current is measured in mA"),
])
def test_spec_trials_end_in_one_line(toy, tmp_path, edit, message):
    (toy / "spec.csv").write_text(edit((toy / "spec.csv").read_text()))
    code, _, err, took = datasheet(toy, tmp_path / "out")
    assert code == 2 and message in one_line(err) and took < 20


def path_without(tmp_path, missing):
    """A PATH holding every tool but `missing`, and the Python of the venv."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("ngspice", "xschem", "magic", "netgen", "klayout", "openvaf", "make", "git"):
        found = shutil.which(name)
        if found and name != missing:
            (bin_dir / name).symlink_to(found)
    return {**os.environ, "PATH": f"{bin_dir}:{Path(PYTHON).parent}"}


def test_missing_magic_is_found_before_simulating(tmp_path):
    block = ROOT / "designs/ctle"
    committed = snapshot(block)
    env = path_without(tmp_path, "magic")
    start = time.time()
    done = subprocess.run([PYTHON, "-m", "bencheye.datasheet", "--block", "ctle", "--build", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True, env=env, timeout=120)
    assert done.returncode == 2 and time.time() - start < 20
    assert one_line(done.stderr) == "bench-eye: magic not found on PATH: the run needs Magic 8.3"
    assert not (tmp_path / "out").exists() and snapshot(block) == committed


def test_pdk_without_xschemrc(tmp_path, toy):
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    fake = tmp_path / "pdk/sky130A"
    (fake / "libs.tech/xschem").mkdir(parents=True)
    for item in real.iterdir():
        if item.name != "libs.tech":
            (fake / item.name).symlink_to(item)
    for item in (real / "libs.tech").iterdir():
        if item.name != "xschem":
            (fake / "libs.tech" / item.name).symlink_to(item)
    for item in (real / "libs.tech/xschem").iterdir():
        if item.name != "xschemrc":
            (fake / "libs.tech/xschem" / item.name).symlink_to(item)
    code, _, err, took = datasheet(toy, tmp_path / "out", env={**os.environ, "PDK_ROOT": str(tmp_path / "pdk")})
    assert code == 2 and took < 20
    assert one_line(err) == f"bench-eye: PDK_ROOT={tmp_path / 'pdk'}: sky130A/libs.tech/xschem/xschemrc is missing (the kit reads it)"


def test_unwritable_outputs_are_found_before_simulating(toy, tmp_path):
    out = tmp_path / "out"
    (out / "datasheet.csv").mkdir(parents=True)
    code, _, err, took = datasheet(toy, out)
    assert code == 2 and took < 20 and "cannot write" in one_line(err) and "datasheet.csv: it is a folder" in err
    blocked = tmp_path / "file"
    blocked.write_text("not a folder")
    code, _, err, _ = datasheet(toy, blocked / "out")
    assert code == 2 and f"{blocked} is a file, not a folder" in one_line(err)
    assert not list(out.glob("runs"))


def test_a_failed_run_leaves_the_last_good_outputs(toy, tmp_path):
    out = tmp_path / "out"
    code, _, err, _ = datasheet(toy, out)
    assert code == 0, err
    good = snapshot(out, toy)
    stamp = (out / "RUN.txt").read_text().splitlines()[0]
    # the Monte Carlo deck now fails in ngspice, after the sweep has run
    mc = toy / "benches/mc.spice.j2"
    mc.write_text(mc.read_text().replace("  op\n", "  op\n  nosuchcommand\n", 1))
    code, _, err, _ = datasheet(toy, out)
    line = one_line(err)
    assert code == 2 and "ngspice failed" in line and f"the last good outputs ({stamp}) are unchanged" in line
    mc.write_text((TOY / "benches/mc.spice.j2").read_text())
    assert snapshot(out, toy) == good


def test_not_alive_is_reported_not_measured(toy, tmp_path):
    toml = toy / "block.toml"
    toml.write_text(toml.read_text().replace("vin = 0.85", "vin = 0.0"))
    code, _, err, _ = datasheet(toy, tmp_path / "out")
    line = one_line(err)
    assert code == 2 and re.search(r"the circuit is not alive at (tt|ff|ss)/Rnom/Cnom [\d.]+ V -?[\d.]+ C: idd = \S+, outside", line)
    assert "outside its sanity window 1e-06..0.001 (block.toml [alive]); nothing measured (deck " in line


def test_two_runs_at_once_one_refused_one_as_solo(toy, tmp_path):
    solo = tmp_path / "solo"
    code, _, err, _ = datasheet(toy, solo, "--no-commit", "--samples", "600")
    assert code == 0, err
    out = tmp_path / "out"
    first = datasheet(toy, out, "--no-commit", "--samples", "600", wait=False)
    while not (out / ".lock").exists():
        assert first.poll() is None, first.communicate()
        time.sleep(0.05)
    code, _, err, took = datasheet(toy, out, "--no-commit", "--samples", "600")
    assert code == 2 and took < 20
    assert f"{out} is in use by pid {first.pid} since " in one_line(err)
    _, err1 = first.communicate(timeout=600)
    assert first.returncode == 0, err1
    assert (out / "datasheet.csv").read_bytes() == (solo / "datasheet.csv").read_bytes()


def test_a_stale_lock_is_taken_over(toy, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / ".lock").write_text("pid=999999\nsince=1.0\ncommand=killed run\n")
    code, stdout, err, _ = datasheet(toy, out, "--no-commit")
    assert code == 0, err
    assert "took over a stale lock of pid 999999" in stdout and not (out / ".lock").exists()


def test_interrupt_stops_every_tool_and_keeps_the_last_good_outputs(toy, tmp_path):
    out = tmp_path / "out"
    code, _, err, _ = datasheet(toy, out, "--no-commit")
    assert code == 0, err
    good = snapshot(out)
    earlier = set(out.glob("runs/*/pre/mc_0_*/progress.txt"))
    run = datasheet(toy, out, "--no-commit", "--samples", "4000", wait=False)
    while not set(out.glob("runs/*/pre/mc_0_*/progress.txt")) - earlier:
        assert run.poll() is None, run.communicate()
        time.sleep(0.1)
    os.killpg(run.pid, signal.SIGINT)
    sent = time.time()
    _, err = run.communicate(timeout=30)
    assert time.time() - sent < 3
    assert run.returncode == 130, err
    assert one_line(err).startswith("bench-eye: interrupted; stopped ") and "ngspice" in err
    assert "the last good outputs are unchanged" in err
    for pid in os.listdir("/proc"):
        if pid.isdigit():
            try:
                assert not os.readlink(f"/proc/{pid}/cwd").startswith(str(out)), f"pid {pid} still runs in {out}"
            except OSError:
                pass
    assert snapshot(out) == good
    again = tmp_path / "again"
    code, _, err, _ = datasheet(toy, out, "--no-commit")
    assert code == 0, err
    code, _, err, _ = datasheet(toy, again, "--no-commit")
    assert (out / "datasheet.csv").read_bytes() == (again / "datasheet.csv").read_bytes()
