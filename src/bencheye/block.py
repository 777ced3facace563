"""A block is a folder: designs/<block>/ with block.toml (read here with tomllib), spec.csv, its
schematics, bench templates (benches/), measurement readers (measure.py), optional hand sizing
(design.py), layout/ and views/. Nothing in the engine names a block's cells, pins or nets.

measure.py must define `read(bench, run) -> DataFrame` (long form: corner, vdd, temp, quantity,
value; Monte Carlo readers add sample; an axis bench adds its axis column; a record whose temp is
NaN may say where it was taken in `note`). It may define `bench_params(netlist) -> dict` (probes the
benches need in this netlist), `deck_params(bench, params) -> dict` (values computed from the bench's
own), `notes(res) -> list[str]` (datasheet lines), `hand(res, table, build) -> dict` and
`plots(res, outdir)`.
"""

from __future__ import annotations

import importlib
import importlib.machinery
import importlib.util
import sys
import tomllib
import types
from dataclasses import dataclass, field
from pathlib import Path

from . import DESIGNS, ROOT
from .errors import BenchError
from .plan import Condition, Plan

SWEEPS = ("grid", "mc")
REDUCTIONS = ("each", "sigma", "worst", "area", "layout")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str


@dataclass(frozen=True)
class Bench:
    name: str
    template: str
    sweep: str  # grid or mc
    unit: str  # what a deck reports done (progress)
    axis: str | None = None  # a further loop of a grid bench, its values from the plan
    params: dict = field(default_factory=dict)
    produces: tuple = ()  # quantities its reader reports that rows reduce
    info: tuple = ()  # quantities its reader reports for the datasheet's text only


@dataclass(frozen=True)
class Row:
    """How a spec row is reduced from the benches' records."""

    key: str
    reduce: str
    quantity: str | None = None
    mc: bool = False
    window: float | None = None  # sigma: a sample passes if |value| <= window x the limit
    over: str | None = None  # worst: the axis taken the worst over


@dataclass(frozen=True)
class Block:
    name: str
    folder: Path
    title: str
    about: str
    top: str
    nominal: Condition
    pins: tuple
    params: dict
    benches: dict
    plans: dict
    rows: dict
    layout: dict
    faults: tuple
    layout_faults: tuple
    views: dict
    texts: dict  # [datasheet]: the block's own wording of datasheet sentences
    quantities: dict = field(default_factory=dict)  # quantity -> unit
    alive: dict = field(default_factory=dict)  # quantity -> (lo, hi): outside, the circuit is not alive
    parts: tuple = ()  # a system of other blocks (a link): their schematics make its netlist, it has none
    imports: tuple = ()  # blocks whose bench templates (macros) this block's templates import

    @property
    def sources(self) -> list[Path]:
        """The schematics the block is netlisted from: its own, or its parts'."""
        return [load(p).schematic for p in self.parts] if self.parts else [self.schematic]

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.top}.sch"

    @property
    def spec(self) -> Path:
        return self.folder / "spec.csv"

    @property
    def bench_folder(self) -> Path:
        return self.folder / "benches"

    @property
    def template_folders(self) -> list[Path]:
        """Where this block's bench templates are looked up: its own benches/, then the benches/ of the
        blocks it imports (their macros, for example the link's front end)."""
        return [self.bench_folder] + [load(name).bench_folder for name in self.imports]

    @property
    def datasheet_path(self) -> Path:
        return self.folder / "datasheet.md"

    def rel(self, path: Path) -> str:
        """A path as the datasheet shows it: from the repository root if inside it."""
        path = Path(path).resolve()
        try:
            return str(path.relative_to(ROOT))
        except ValueError:
            return str(path)

    def plan(self, name: str) -> Plan:
        if name not in self.plans:
            raise BenchError(f"{self.folder / 'block.toml'}: no plan {name!r} (plans: {', '.join(self.plans)})")
        return self.plans[name]

    def module(self, name: str, required: bool = False):
        """designs/<block>/<name>.py as a module of the package bencheye_blocks.<block> (so that a
        block's modules import each other with `from . import design`); None if absent."""
        path = self.folder / f"{name}.py"
        if not path.is_file():
            if required:
                raise BenchError(f"{self.folder}: the block has no {name}.py")
            return None
        package = f"bencheye_blocks.{self.name}"
        if "bencheye_blocks" not in sys.modules:
            root = types.ModuleType("bencheye_blocks")
            root.__path__ = []
            sys.modules["bencheye_blocks"] = root
        if package not in sys.modules or list(sys.modules[package].__path__) != [str(self.folder)]:
            pkg = types.ModuleType(package)
            pkg.__path__ = [str(self.folder)]
            pkg.__spec__ = importlib.machinery.ModuleSpec(package, None, is_package=True)
            pkg.__spec__.submodule_search_locations = [str(self.folder)]
            for stale in [m for m in sys.modules if m.startswith(package + ".")]:
                del sys.modules[stale]
            sys.modules[package] = pkg
        return importlib.import_module(f"{package}.{name}")

    @property
    def measure(self):
        return self.module("measure", required=True)


def folder_of(name: str | Path) -> Path:
    """A block by name (designs/<name>) or by the path of its folder."""
    path = Path(name)
    if (DESIGNS / str(name) / "block.toml").is_file():
        return DESIGNS / str(name)
    if (path / "block.toml").is_file():
        return path.resolve()
    known = ", ".join(b.name for b in every()) or "none"
    raise BenchError(f"no block {name!r}: neither designs/{name}/block.toml nor {path}/block.toml (blocks: {known})")


def every() -> list[Path]:
    """Every block under designs/, by name."""
    return sorted(p.parent for p in DESIGNS.glob("*/block.toml"))


def load(name: str | Path) -> Block:
    folder = folder_of(name)
    path = folder / "block.toml"
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise BenchError(f"{path}: not valid TOML ({exc})") from exc
    where = str(path)

    def need(table: dict, key: str, what: str):
        if key not in table:
            raise BenchError(f"{where}: {what} has no {key!r}")
        return table[key]

    head = need(data, "block", "the file")
    nominal = Condition(*need(head, "nominal", "[block]"))
    pins = tuple(Pin(p["name"], p["direction"], p["use"]) for p in need(head, "pins", "[block]"))
    for p in pins:
        if p.direction not in DIRECTIONS or p.use not in USES:
            raise BenchError(f"{where}: pin {p.name}: direction must be one of {DIRECTIONS} and use one of {USES}")
    benches = {}
    for name, b in need(data, "benches", "the file").items():
        bench = Bench(name, need(b, "template", f"bench {name}"), need(b, "sweep", f"bench {name}"),
                      need(b, "unit", f"bench {name}"), b.get("axis"), dict(b.get("params", {})),
                      tuple(need(b, "produces", f"bench {name}")), tuple(b.get("info", ())))
        if bench.sweep not in SWEEPS:
            raise BenchError(f"{where}: bench {name}: sweep must be one of {SWEEPS}, not {bench.sweep!r}")
        benches[name] = bench
    if sum(b.sweep == "mc" for b in benches.values()) > 1:
        raise BenchError(f"{where}: at most one Monte Carlo bench")
    plans = {name: Plan.from_toml(name, p, where) for name, p in need(data, "plans", "the file").items()}
    rows = {}
    for key, r in need(data, "rows", "the file").items():
        row = Row(key, need(r, "reduce", f"row {key}"), r.get("quantity"), bool(r.get("mc", False)),
                  r.get("window"), r.get("over"))
        if row.reduce not in REDUCTIONS:
            raise BenchError(f"{where}: row {key}: reduce must be one of {REDUCTIONS}, not {row.reduce!r}")
        if row.reduce == "layout" and row.mc:
            raise BenchError(f"{where}: row {key}: a row measured on the layout has no Monte Carlo samples (mc = false)")
        if row.reduce != "area" and not row.quantity:
            raise BenchError(f"{where}: row {key}: reduce {row.reduce} needs a quantity")
        if row.reduce == "sigma" and row.window is None:
            raise BenchError(f"{where}: row {key}: reduce sigma needs a window")
        if row.reduce == "worst" and not row.over:
            raise BenchError(f"{where}: row {key}: reduce worst needs the axis it is taken over (over)")
        rows[key] = row
    return Block(name=head.get("name", folder.name), folder=folder, title=need(head, "title", "[block]"),
                 about=head.get("about", ""), top=need(head, "top", "[block]"), nominal=nominal, pins=pins,
                 params=dict(data.get("params", {})), benches=benches, plans=plans, rows=rows,
                 layout=dict(data.get("layout", {})), faults=tuple(data.get("faults", ())),
                 layout_faults=tuple(data.get("layout_faults", ())), views=dict(data.get("views", {})),
                 texts=dict(data.get("datasheet", {})),
                 quantities=dict(data.get("quantities", {})),
                 alive={q: tuple(w) for q, w in data.get("alive", {}).items()}, parts=tuple(head.get("parts", ())),
                 imports=tuple(head.get("imports", ())))


def selected(name: str | None) -> list[Block]:
    """The blocks a make target runs: one by name or path, or every block under designs/ (systems of
    parts first, so that the parts' datasheets quote the system's fresh table)."""
    if name:
        return [load(name)]
    blocks = [load(folder.name) for folder in every()]
    return sorted(blocks, key=lambda b: not b.parts)
