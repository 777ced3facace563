"""Everything a run will need, checked before the first simulation, in seconds: the tools for the
targets asked (with their versions where it matters), the PDK files the decks and layouts read, the
block's files (block.toml, schematic, bench templates, measure.py, layout scripts, views) and its
spec.csv against the block file, and that the outputs can be written. The first problem found stops
the run with one line naming the file, what was expected and what was found."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import jinja2

from . import TCL, TEMPLATES, spec
from .block import Block
from .errors import BenchError
from .pdk import pdk_root

# target -> tools; a version pattern where the kit depends on the version's behaviour
TOOLS = {
    "ngspice": (["ngspice", "-v"], r"ngspice-(\d+)", "45", "ngspice 45"),
    "xschem": (["xschem", "-v"], r"XSCHEM V(\d+\.\d+)", None, "xschem 3.4"),
    "magic": (["magic", "--version"], r"^(\d+\.\d+)", "8.3", "Magic 8.3"),
    "netgen": (None, None, None, "Netgen 1.5"),
    "klayout": (["klayout", "-v"], r"KLayout (\d+\.\d+)", None, "KLayout"),
    "openvaf": (None, None, None, "openvaf"),
}
NEEDS = {"simulate": ("ngspice", "xschem"), "layout": ("magic", "netgen", "klayout", "xschem"),
         "views": ("magic", "netgen", "klayout", "xschem", "openvaf", "ngspice")}


def tool(name: str) -> None:
    cmd, pattern, version, label = TOOLS[name]
    if shutil.which(name) is None:
        raise BenchError(f"{name} not found on PATH: the run needs {label}")
    if version is None:
        return
    try:
        out = subprocess.run(cmd, capture_output=True, text=True, timeout=20, stdin=subprocess.DEVNULL).stdout
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise BenchError(f"{name} did not tell its version ({exc}): the run needs {label}") from None
    found = re.search(pattern, out, re.MULTILINE)
    if found is None or not found.group(1).startswith(version):
        raise BenchError(f"{shutil.which(name)} is {found.group(0) if found else 'of an unknown version'}: "
                         f"the run needs {label}")


def pdk_files(targets: set[str]) -> None:
    root = pdk_root()
    base = root / "sky130A/libs.tech"
    need = [base / "combined/sky130.lib.spice", base / "combined/spinit", base / "xschem/xschemrc",
            base / "xschem/sky130_fd_pr"]
    need += [base / "combined" / rel for rel in ("continuous/models_global.spice", "continuous/models_fet.spice",
                                                  "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                                                  "continuous/models_bjt.spice", "continuous/models_diodes.spice",
                                                  "rescap/sky130_fd_pr__model__res.model.spice")]
    if targets & {"layout", "views"}:
        need += [base / "magic/sky130A.magicrc", base / "magic/sky130A.tcl", base / "magic/sky130A.tech",
                 base / "netgen/sky130A_setup.tcl"]
    for path in need:
        if not path.exists():
            raise BenchError(f"PDK_ROOT={root}: {path.relative_to(root)} is missing (the kit reads it)")


def block_files(block: Block, targets: set[str], plans: list[str]) -> None:
    where = block.folder / "block.toml"
    for schematic in block.sources:
        if not schematic.is_file():
            raise BenchError(f"{where}: top = {block.top!r} but {schematic} does not exist")
    env = jinja2.Environment(loader=jinja2.FileSystemLoader([str(f) for f in block.template_folders] + [str(TEMPLATES)]))
    for bench in block.benches.values():
        path = block.bench_folder / bench.template
        if not path.is_file():
            raise BenchError(f"{where}: bench {bench.name}: template {path} does not exist")
        try:
            env.parse(path.read_text())
        except jinja2.TemplateSyntaxError as exc:
            raise BenchError(f"{path}: line {exc.lineno}: {exc.message}") from None
        if bench.axis:
            for name in plans:
                plan = block.plan(name)
                own = plan.benches.get(bench.name, {})
                runs = "worst" in (own.get("points"), own.get("corners")) or plan.needs_worst or plan.points(bench.name)
                if runs and bench.axis not in own:
                    raise BenchError(f"{where}: plan {name}: bench {bench.name} loops over {bench.axis} but the plan "
                                     "gives it no values")
    for name in plans:
        block.plan(name)
    measure = block.folder / "measure.py"
    if not measure.is_file():
        raise BenchError(f"{block.folder}: no measure.py (read(bench, run) -> DataFrame)")
    try:
        module = block.measure
    except SyntaxError as exc:
        raise BenchError(f"{measure}: line {exc.lineno}: {exc.msg}") from None
    except ImportError as exc:
        raise BenchError(f"{measure}: cannot import ({exc})") from None
    if not callable(getattr(module, "read", None)):
        raise BenchError(f"{measure}: defines no read(bench, run)")
    templates = "".join((block.bench_folder / b.template).read_text() for b in block.benches.values())
    for bench in block.benches.values():
        if bench.sweep == "mc" and "mismatch(" not in (block.bench_folder / bench.template).read_text():
            raise BenchError(f"{block.bench_folder / bench.template}: a Monte Carlo template must call the frame's "
                             "mismatch(probes) in every sample (it proves the mismatch live)")
    for name, window in block.alive.items():
        if len(window) != 2 or not window[0] < window[1]:
            raise BenchError(f"{where}: [alive] {name} must be [low, high], found {list(window)}")
        if not re.search(rf"alive\(\s*['\"]{re.escape(name)}['\"]", templates):
            raise BenchError(f"{where}: [alive] {name}: no bench template prints it (point_alive or sample_alive)")
    if targets & {"layout", "views"} and block.layout:
        floorplan = block.folder / block.layout["floorplan"]
        if not floorplan.is_file():
            raise BenchError(f"{where}: [layout] floorplan {floorplan} does not exist")
        for name in ("lib.tcl", "build.tcl", "lef.tcl", "guard_ring.py"):
            if not (TCL / name).is_file():
                raise BenchError(f"the kit's {TCL / name} is missing")
        scripts = {p.stem for p in (block.folder / "layout/faults").glob("*.tcl")}
        for fault in block.layout_faults:
            if fault["script"] not in scripts:
                raise BenchError(f"{where}: layout fault {fault['name']!r}: no layout/faults/{fault['script']}.tcl")
    if "views" in targets:
        for key in ("lef", "symbol", "testbench"):
            if key in block.views and key == "testbench" and not (block.folder / block.views[key]).is_file():
                raise BenchError(f"{where}: [views] testbench {block.folder / block.views[key]} does not exist")
    spec.validate(block)


def writable(paths: list[Path]) -> None:
    """Each output can be written: its folder can be made and written, the file is not a folder."""
    for path in paths:
        path = Path(path)
        if path.exists() and path.is_dir():
            raise BenchError(f"cannot write {path}: it is a folder")
        if path.exists() and not os.access(path, os.W_OK):
            raise BenchError(f"cannot write {path}: permission denied")
        folder = path.parent
        while not folder.exists():
            folder = folder.parent
        if not folder.is_dir():
            raise BenchError(f"cannot write {path}: {folder} is a file, not a folder")
        if not os.access(folder, os.W_OK):
            raise BenchError(f"cannot write {path}: {folder} is read-only")


def check(blocks: list[Block], targets: set[str], plans: list[str], outputs: list[Path] = ()) -> None:
    """targets: simulate, layout, views. Raises BenchError on the first problem."""
    for name in sorted({t for target in targets for t in NEEDS[target]}):
        tool(name)
    pdk_files(targets)
    for block in blocks:
        mine = [p for p in plans if block.layout or p not in ("post", "layout_fault")]
        block_files(block, targets if block.layout else targets - {"layout", "views"}, mine)
    writable(list(outputs))
