"""Netlist xschem schematics in batch (never edited by hand) and read device sizes back from them."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .errors import BenchError
from .pdk import pdk_root


def netlist(schematic: Path, outdir: Path) -> Path:
    """xschem -n -s -q -x with the kit's xschemrc; the top level comes out as a .subckt named after the file."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise BenchError(f"no schematic {schematic}")
    exe = shutil.which("xschem")
    if exe is None:
        raise BenchError("xschem not found on PATH: install xschem 3.4")
    rc = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / (schematic.stem + ".spice")
    out.unlink(missing_ok=True)
    log = outdir / (schematic.stem + ".xschem.log")
    with log.open("w") as fh:
        subprocess.run(
            [exe, "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set top_is_subckt 1",
             "-o", str(outdir), str(schematic)],
            stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=120, check=False,
        )
    if not out.is_file() or f".subckt {schematic.stem}" not in out.read_text():
        raise BenchError(f"xschem wrote no subcircuit for {schematic} (log {log})")
    return out


def _cards(text: str) -> list[str]:
    """SPICE cards with '+' continuations joined."""
    cards: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def device(netlist_path: Path, name: str) -> dict:
    """The instance card `name` of a netlist: its nodes, model and numeric parameters (W, L, m, ...)."""
    for card in _cards(Path(netlist_path).read_text()):
        card = re.sub(r"\w+='[^']*'", "", card)  # drop quoted expressions (ad='...')
        words = card.split()
        if words and words[0].upper() == name.upper():
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?=\s|$)", card))
            positional = [w for w in words[1:] if "=" not in w]
            return {
                "nodes": positional[:-1],
                "model": positional[-1],
                **{k: float(v) for k, v in params.items()},
            }
    raise BenchError(f"no device {name} in {netlist_path}")
