"""Any block's layout drawn in Magic, checked and extracted.

`make layout` draws designs/<block>/<layout.floorplan> with the shared Tcl library
(src/bencheye/tcl/lib.tcl) in build/<block>/layout, runs Magic's full DRC deck on a flattened copy
(the count over the whole hierarchy), extracts the LVS netlist and the R+C netlist, compares the LVS
netlist with the xschem netlist of the block's schematic in Netgen, and runs the KLayout guard-ring
check on the devices block.toml names. A planted layout fault (designs/<block>/layout/faults/*.tcl)
is drawn on a copy in its own folder.
"""

from __future__ import annotations

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, TCL, cli, magic, netgen, preflight, proc
from .lock import BuildLock
from .block import Block, selected
from .errors import BenchError
from .netlist import device, instances
from .xschem import netlist as xschem_netlist

RING_SCRIPT = TCL / "guard_ring.py"


@dataclass
class RingCheck:
    passed: bool
    lines: list[str]
    report: Path

    def __str__(self) -> str:
        return "\n".join(self.lines)


@dataclass
class Built:
    block: Block
    folder: Path
    fault: str | None
    drc_count: int
    drc_why: list[str]
    bbox: tuple[float, float, float, float]  # um
    lvs_netlist: Path
    pex_netlist: Path
    gds: Path
    lvs: netgen.Verdict | None = None
    axes: dict | None = None  # um: what the floorplan prints as BE_AXIS (centres of rows that share an axis)
    schematic: Path | None = None  # the xschem netlist LVS compared against
    ring: RingCheck | None = None  # the KLayout guard-ring check on the GDS

    @property
    def area_mm2(self) -> float:
        x0, y0, x1, y1 = self.bbox
        return (x1 - x0) * (y1 - y0) * 1e-6

    @property
    def clean(self) -> bool:
        return (self.drc_count == 0 and self.lvs is not None and self.lvs.clean
                and (self.ring is None or self.ring.passed))


def faults(block: Block) -> dict[str, Path]:
    return {p.stem: p for p in sorted((block.folder / "layout" / "faults").glob("*.tcl"))}


def build(block: Block, folder: Path | None = None, fault: str | None = None, lvs: bool = True,
          pex: bool = True) -> Built:
    """Draw, DRC and extract the block's layout (with `fault` planted on this copy), LVS it and check
    its guard ring."""
    if not block.layout:
        raise BenchError(f"{block.folder / 'block.toml'}: the block has no [layout]")
    folder = Path(folder or BUILD / block.name / "layout").resolve()
    planted = faults(block)
    if fault is not None and fault not in planted:
        raise BenchError(f"no layout fault {fault!r} in {block.folder / 'layout/faults'}: the faults are {sorted(planted)}")
    cell = block.top
    for old in [*folder.glob("*.mag"), *folder.glob("*.spice"), *folder.glob("*.gds")]:
        old.unlink()  # a stale cell would be read instead of drawn, a stale netlist read as this one
    lines = magic.run(TCL / "build.tcl", folder, {
        "tcl_dir": TCL, "cell": cell, "floorplan": block.folder / block.layout["floorplan"],
        "fault": planted[fault] if fault else "", "with_pex": int(pex)})
    count = [int(line.split()[1]) for line in lines if line.startswith("BE_DRC ")]
    bbox = [tuple(float(v) for v in line.split()[1:]) for line in lines if line.startswith("BE_BBOX ")]
    if len(count) != 1 or len(bbox) != 1:
        raise BenchError(f"Magic printed no DRC count or bounding box: read {folder / 'magic.log'}")
    out = Built(block, folder, fault, count[0], [line[len("BE_DRCWHY "):] for line in lines if line.startswith("BE_DRCWHY")],
                bbox[0], folder / f"{cell}_lvs.spice", folder / f"{cell}_pex.spice", folder / f"{cell}.gds")
    axes = [line.split()[1:] for line in lines if line.startswith("BE_AXIS ")]
    if axes:
        out.axes = {k: float(v) for k, v in zip(axes[0][::2], axes[0][1::2])}
    for path in (out.lvs_netlist, out.gds) + ((out.pex_netlist,) if pex else ()):
        if not path.is_file():
            raise BenchError(f"Magic wrote no {path.name}: read {folder / 'magic.log'}")
    out.schematic = xschem_netlist(block.schematic, folder / "schematic")
    if lvs:
        out.lvs = netgen.lvs(out.lvs_netlist, f"{cell}_flat", out.schematic, cell, folder / "lvs.report")
    if "ring" in block.layout:
        out.ring = guard_ring(out)
    return out


def guard_ring(built: Built) -> RingCheck:
    """src/bencheye/tcl/guard_ring.py in KLayout on the built GDS: a closed p-tap ring around every
    device block.toml names (gate size and count taken from the schematic netlist)."""
    exe = shutil.which("klayout")
    if exe is None:
        raise BenchError("klayout not found on PATH: the guard-ring check runs in KLayout")
    ring = built.block.layout["ring"]
    cards = [device(built.schematic, name, ring.get("subckt")) for name in ring["devices"]]
    sizes = {(round(d["W"] / d.get("nf", 1), 4), d["L"]) for d in cards}  # one gate: a finger
    if len(sizes) != 1:
        raise BenchError(f"the devices inside the guard ring differ in size: {sizes}")
    (w, l), = sizes
    # every gate of the named devices, in every instance of their subcircuit under the block's top
    copies = instances(built.schematic, built.block.top, ring.get("subckt") or built.block.top)
    expect = copies * sum(int(d.get("nf", 1) * d.get("m", 1)) for d in cards)
    report = built.folder / "guard_ring.txt"
    report.unlink(missing_ok=True)
    args = dict(gds=built.gds, top=built.block.top, gate_l=l, gate_w=w, expect=expect, what=ring.get("what", "ringed"),
                report=report)
    cmd = [exe, "-b", "-r", str(RING_SCRIPT)] + [x for k, v in args.items() for x in ("-rd", f"{k}={v}")]
    done = proc.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=600, what="klayout guard ring")
    log = built.folder / "guard_ring.log"
    log.write_text(done.stdout + done.stderr)
    lines = [line[len("BE_RING "):] for line in done.stdout.splitlines() if line.startswith("BE_RING ")]
    if not lines or lines[-1] not in ("PASS", "FAIL") or not report.is_file():
        raise BenchError(f"the guard-ring script gave no verdict: read {log}")
    return RingCheck(lines[-1] == "PASS", lines[:-1], report)


def sim_netlist(built: Built, shunt: bool = False) -> Path:
    """The R+C netlist as the benches instantiate it: subcircuit <top>, pins in the block's order.
    shunt: a 1 Tohm path to ground on every node (.option rshunt), so that a net a planted fault
    leaves floating still has a DC operating point; never used for the clean layout."""
    cell, flat = built.block.top, f"{built.block.top}_flat"
    pins = [p.name for p in built.block.pins]
    text = built.pex_netlist.read_text()
    head = re.search(rf"^\.subckt {flat} (.*)$", text, re.MULTILINE)
    if head is None or head.group(1).split() != pins:
        raise BenchError(f"{built.pex_netlist}: no .subckt {flat} with pins {' '.join(pins)}")
    out = built.folder / f"{cell}_pex_sim.spice"
    out.write_text(("* planted-fault copy: floating nets get 1 Tohm to ground\n.option rshunt=1e12\n" if shunt else "")
                   + re.sub(rf"\b{flat}\b", cell, text))
    return out


def verdict(built: Built) -> str:
    """One line: what is not clean, and where to read."""
    bad = [f"DRC {built.drc_count} errors"] if built.drc_count else []
    if built.lvs is not None and not built.lvs.clean:
        bad.append(f"LVS {built.lvs} (report {built.lvs.report})")
    if built.ring is not None and not built.ring.passed:
        bad.append(f"guard ring FAIL (report {built.ring.report})")
    return "; ".join(bad) + f"; layout log {built.folder / 'magic.log'}" if bad else "clean"


def summary(built: Built) -> str:
    x0, y0, x1, y1 = built.bbox
    lines = [f"layout {built.folder}" + (f" (fault: {built.fault})" if built.fault else ""),
             f"  DRC (drc(full), flattened): {built.drc_count} errors"]
    lines += [f"    {why}" for why in built.drc_why]
    lines.append(f"  LVS: {built.lvs if built.lvs is not None else 'not run'}")
    if built.ring is not None:
        lines.append(f"  guard ring ({built.block.layout['ring'].get('what', '')}, KLayout): {'PASS' if built.ring.passed else 'FAIL'}")
        lines += [f"    {line}" for line in built.ring.lines]
    lines.append(f"  bounding box {x1 - x0:.2f} x {y1 - y0:.2f} um = {built.area_mm2:.4f} mm2")
    return "\n".join(lines)


def _main(argv) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--block", default=None, help="a block's name or folder (default: every block with a layout)")
    ap.add_argument("--build", type=Path, default=None)
    ap.add_argument("--fault", default=None, help="plant a layout fault on this copy")
    ap.add_argument("--no-pex", action="store_true", help="skip the R+C extraction")
    args = ap.parse_args(argv)
    code = 0
    blocks = [b for b in selected(args.block) if b.layout]
    preflight.check(blocks, {"layout"}, [])
    try:
        for block in blocks:
            folder = Path(args.build or BUILD / block.name / "layout")
            with BuildLock(folder):
                built = build(block, folder, args.fault, pex=not args.no_pex)
            print(summary(built))
            code = code or (0 if built.clean else 1)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    return code


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
