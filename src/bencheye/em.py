"""Electromigration: the block's high-current straps against the PDK's DC current-density limits.

block.toml names the straps and the current that bounds them:

    [layout.em]
    straps = [{ net = "so", layer = "met3" }, ...]   # the polygon under the net's label on that layer
    current = "i_vdd"    # quantity (mA) whose largest value over the run bounds every strap's DC current
    temp = 125           # C, the junction temperature the limits are held at

The limits are the PDK's own, read from its technology LEF (DCCURRENTDENSITY AVERAGE, mA per um of
width at Tj = 90 C, sky130_fd_sc_hd__nom.tlef), derated to `temp` by Black's equation with the
activation energy and current exponent below. The figure is the largest ratio, over the straps, of
the current to the strap's allowed current (its narrowest width x the limit), in percent: at most
100 % passes. The narrowest width is measured on the GDS in KLayout (tcl/strap_width.py).
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import TCL, proc
from .errors import BenchError
from .pdk import pdk_root

SCRIPT = TCL / "strap_width.py"
TLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
T_LEF = 90.0  # C, where the LEF's limits hold
EA = 0.9  # eV, activation energy of aluminium-copper electromigration (the high end of 0.7 to 0.9:
# the larger, the stronger the derating above 90 C)
N_EXP = 2.0  # Black's current-density exponent
K_B = 8.617333e-5  # eV/K
TEMP = 125.0  # C, the junction temperature the limits are derated to unless [layout.em] gives one (the
# specification's electromigration temperature)


def lef_limits(path: Path | None = None, per: str = "mA/um") -> dict[str, float]:
    """Per layer, from the technology LEF's LAYER ... DCCURRENTDENSITY AVERAGE: mA per um of width of
    the routing layers (per = "mA/um"), or mA per cut of the via layers (per = "mA per via")."""
    path = Path(path or pdk_root() / TLEF)
    if not path.is_file():
        raise BenchError(f"no technology LEF {path}: the electromigration limits come from it")
    out, layer = {}, None
    for line in path.read_text().splitlines():
        if m := re.match(r"^\s*LAYER\s+(\S+)\s*$", line):
            layer = m.group(1)
        elif (m := re.match(r"^\s*DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;(.*)$", line)) and per in m.group(2):
            out[layer] = float(m.group(1))
    if not out:
        raise BenchError(f"{path}: no DCCURRENTDENSITY AVERAGE in {per}")
    return out


def derating(temp: float) -> float:
    """Black's equation at equal lifetime: J(temp) / J(90 C)."""
    t, t0 = temp + 273.15, T_LEF + 273.15
    return math.exp(EA / (N_EXP * K_B) * (1 / t - 1 / t0))


@dataclass
class Strap:
    net: str
    layer: str
    width: float | None  # um; None: no label of the net on that layer
    point: tuple | None


def widths(gds: Path, top: str, straps: list[dict], folder: Path) -> list[Strap]:
    exe = shutil.which("klayout")
    if exe is None:
        raise BenchError("klayout not found on PATH: the strap widths are measured in KLayout")
    report = folder / "strap_width.txt"
    report.unlink(missing_ok=True)
    spec = ",".join(f"{s['net']}:{s['layer']}" for s in straps)
    cmd = [exe, "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"top={top}", "-rd", f"straps={spec}",
           "-rd", f"report={report}"]
    done = proc.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=600, what="klayout strap widths")
    (folder / "strap_width.log").write_text(done.stdout + done.stderr)
    lines = [line.split() for line in done.stdout.splitlines() if line.startswith("BE_STRAP ")]
    if "BE_DONE" not in done.stdout or len(lines) != len(straps):
        raise BenchError(f"the strap-width script gave no answer: read {folder / 'strap_width.log'}")
    return [Strap(w[1], w[2], None, None) if w[3] == "missing" else Strap(w[1], w[2], float(w[3]), (float(w[4]), float(w[5])))
            for w in lines]


def check(built, current_ma: float, where: str) -> tuple[float, str, list[str]]:
    """(figure in %, its worst strap in words, one line per strap) for a built layout."""
    cfg = built.block.layout.get("em")
    if not cfg:
        raise BenchError(f"{built.block.folder / 'block.toml'}: a row is measured on the layout's straps but [layout.em] is missing")
    limits = lef_limits()
    temp = float(cfg.get("temp", TEMP))
    scale = derating(temp)
    rows, lines = [], []
    for s in widths(built.gds, built.block.top, cfg["straps"], built.folder):
        if s.layer not in limits:
            raise BenchError(f"no current-density limit for {s.layer} in the PDK's LEF")
        j = limits[s.layer] * scale
        if s.width is None:
            ratio = math.inf
            lines.append(f"{s.net} on {s.layer}: no label of the net on the layer, so no strap")
        else:
            ratio = 100.0 * current_ma / (s.width * j)
            lines.append(f"{s.net} on {s.layer}: {s.width:.2f} um at ({s.point[0]:.1f}, {s.point[1]:.1f}) carries "
                         f"{current_ma:.2f} mA of {s.width * j:.2f} mA allowed ({j:.3f} mA/um at {temp:g} C): {ratio:.0f} %")
        rows.append((ratio, s))
    ratio, s = max(rows, key=lambda r: r[0])
    text = (f"{s.net} {s.layer} " + (f"{s.width:.2f} um" if s.width is not None else "missing")
            + f", {current_ma:.2f} mA ({where})")
    return ratio, text, lines
