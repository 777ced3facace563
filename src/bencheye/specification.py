"""The specification every block is held to: docs/specification, copied unchanged from ../shared by
`make refs` (limits.csv: each block's rows and limits; conditions.csv: the supply, temperature and
corner set, the Monte Carlo counts, the device voltage limit, the electromigration temperature;
faults.csv: the faults each block's checks must catch).

The kit never eases a limit: a block's spec.csv may hold a tighter one and add rows of its own.
check_limits, check_conditions, check_kit and check_faults return what is wrong, one message each;
unbuilt() lists what the specification asks for that no block folder holds yet (a line of gaps.csv
each).
"""

from __future__ import annotations

import csv
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT
from .errors import BenchError

SPEC = ROOT / "docs" / "specification"
CI_PLANS = ("short", "post_short")  # the plans CI states figures from (make test)
AXIS = {"nom": "nom", "low": "lo", "high": "hi"}  # the specification's resistor/capacitor levels -> the kit's


@dataclass(frozen=True)
class Specification:
    folder: Path
    limits: list[dict]  # block, key, figure, limit, unit, conditions
    conditions: dict  # name -> value (text)
    faults: list[dict]  # block, fault, planted_in, must_fail

    def rows(self, block: str) -> list[dict]:
        return [r for r in self.limits if r["block"] == block]

    def faults_of(self, block: str) -> list[dict]:
        return [f for f in self.faults if f["block"] == block]

    @property
    def blocks(self) -> list[str]:
        return list(dict.fromkeys([r["block"] for r in self.limits] + [f["block"] for f in self.faults]))

    def numbers(self, name: str) -> list[float]:
        return [float(v) for v in self.conditions[name].split()]

    def words(self, name: str) -> list[str]:
        return self.conditions[name].split()

    def corners(self) -> set[str]:
        """The crossed corner set (MOS x resistor x capacitor), as the kit names its corners."""
        from .pdk import crossed

        return {crossed(m, AXIS[r], AXIS[c]) for m in self.words("mos_corners") for r in self.words("res_corners")
                for c in self.words("cap_corners")}


def _table(path: Path, columns: list[str]) -> list[dict]:
    if not path.is_file():
        raise BenchError(f"{path}: the specification is missing (make refs copies it from ../shared/specification)")
    with path.open(newline="", encoding="utf-8") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames != columns:
            raise BenchError(f"{path}: header must be {','.join(columns)}, found {','.join(reader.fieldnames or [])}")
        return [{k: (v or "").strip() for k, v in row.items()} for row in reader if any((v or "").strip() for v in row.values())]


def load(folder: Path = SPEC) -> Specification:
    folder = Path(folder)
    limits = _table(folder / "limits.csv", ["block", "key", "figure", "limit", "unit", "conditions"])
    conditions = {r["name"]: r["value"] for r in _table(folder / "conditions.csv", ["name", "value", "unit", "meaning"])}
    faults = _table(folder / "faults.csv", ["block", "fault", "planted_in", "must_fail"])
    for f in faults:
        f["must_fail"] = f["must_fail"].split()
    return Specification(folder, limits, conditions, faults)


def held_within(specified: str, held: str) -> bool:
    """Is the held limit equal to or tighter than the specified one? A `state` row holds any limit."""
    from .spec import parse_limit

    if specified.strip() == "state":
        return True
    if held.strip() == "state":
        return False
    s, h = parse_limit(specified), parse_limit(held)
    return h.lo >= s.lo and h.hi <= s.hi


def limit_text(row: dict) -> str:
    """The specification's limit as the datasheet prints it beside the held one."""
    return row["limit"] if row["limit"] == "state" else f"{row['limit']} {row['unit']}"


# ---------------------------------------------------------------- the three holds
def check_limits(block: str, table, path: Path | str = "spec.csv", spec: Specification | None = None) -> list[str]:
    """Every row the specification gives `block` is in its spec.csv (`table`, spec.load), in the same
    unit, with a limit equal or tighter."""
    spec = spec or load()
    out = []
    for row in spec.rows(block):
        key = row["key"]
        if key not in table.index:
            out.append(f"{path}: row {key} ({row['figure']}, {limit_text(row)}) of the specification is missing")
            continue
        held = table.loc[key]
        if held.unit != row["unit"]:
            out.append(f"{path}: row {key}: unit {held.unit!r}, the specification's is {row['unit']!r}")
        elif not held_within(row["limit"], held.limit):
            out.append(f"{path}: row {key}: limit {held.limit!r} is looser than the specification's {row['limit']!r}: "
                       "a limit is never eased")
    return out


def check_conditions(block, spec: Specification | None = None) -> list[str]:
    """The block's full plan over the specification's crossed corners, supplies and temperatures; CI's
    plans with at least the specification's Monte Carlo count; the electromigration check at the
    specification's temperature. (A bench the full plan runs on fewer conditions is an item not built:
    unbuilt(), gaps.csv.)"""
    spec = spec or load()
    where = block.folder / "block.toml"
    out = []
    full = block.plans.get("full")
    if full is None:
        return [f"{where}: no full plan"]
    corners, vdds, temps = spec.corners(), set(spec.numbers("supply")), set(spec.numbers("temperature"))
    if len(corners) != int(spec.conditions["crossed_corners"]):
        raise BenchError(f"{spec.folder}: the corner axes give {len(corners)} crossed corners, conditions.csv says "
                         f"{spec.conditions['crossed_corners']}")
    missing = sorted(corners - set(full.corners))
    if missing:
        out.append(f"{where}: plan full lacks {len(missing)} of the {len(corners)} crossed corners: {', '.join(missing[:6])}"
                   + (" ..." if len(missing) > 6 else ""))
    for name, have, need in (("supply", full.vdds, vdds), ("temperature", full.temps, temps)):
        lacking = sorted(need - set(have))
        if lacking:
            out.append(f"{where}: plan full lacks the {name} point(s) {', '.join(f'{v:g}' for v in lacking)}")
    least = int(spec.conditions["mc_samples_ci"])
    if any(b.sweep == "mc" for b in block.benches.values()):
        for name in CI_PLANS:
            plan = block.plans.get(name)
            if plan is not None and plan.mc_samples < least:
                out.append(f"{where}: plan {name} (CI) runs {plan.mc_samples} Monte Carlo samples a condition; the "
                           f"specification asks at least {least}")
    em = block.layout.get("em")
    if em is not None:
        from . import em as em_module

        temp = float(em.get("temp", em_module.TEMP))
        if temp < float(spec.conditions["em_temperature"]):  # a hotter derating is stricter
            out.append(f"{where}: [layout] em derates to {temp:g} C; the specification's temperature is "
                       f"{spec.conditions['em_temperature']} C")
    return out


def check_kit(spec: Specification | None = None, limits_file: Path | None = None, yield_samples: int | None = None,
              em_temp: float | None = None) -> list[str]:
    """What the engine itself holds, each at the specification's value or stricter: make yield's sample
    count, the 1.8 V devices' voltage limit (device_limits.toml), the electromigration default
    temperature (em.py)."""
    from . import em, run

    spec = spec or load()
    out = []
    want = int(spec.conditions["mc_samples_yield"])
    got = run.YIELD_SAMPLES if yield_samples is None else yield_samples
    if got < want:
        out.append(f"make yield runs {got} Monte Carlo samples a condition; the specification asks {want}")
    path = Path(limits_file or Path(__file__).with_name("device_limits.toml"))
    limit = float(spec.conditions["device_voltage_limit"])
    for device, terms in tomllib.loads(path.read_text()).items():
        if "01v8" not in device:
            continue
        for term in ("vgs", "vds", "vbs", "vgd"):
            if not float(terms.get(term, float("nan"))) <= limit:  # a lower limit is stricter
                out.append(f"{path.name}: {device} {term} = {terms.get(term)}; the specification's device voltage "
                           f"limit is {limit:g} V")
    temp = em.TEMP if em_temp is None else em_temp
    if float(temp) < float(spec.conditions["em_temperature"]):
        out.append(f"em.py derates to {temp:g} C; the specification's temperature is {spec.conditions['em_temperature']} C")
    return out


def check_faults(block, spec: Specification | None = None) -> list[str]:
    """Every fault the specification gives the block is in its table (the entry's `spec` names it),
    planted where the specification says, and expected to fail every check the specification says
    must fail."""
    spec = spec or load()
    where = block.folder / "block.toml"
    table = [("netlist", f) for f in block.faults] + [("layout", f) for f in block.layout_faults]
    named = {f["fault"] for f in spec.faults_of(block.name)}
    out = []
    for kind, entry in table:
        if "spec" in entry and entry["spec"] not in named:
            out.append(f"{where}: fault {entry['name']!r} names {entry['spec']!r}, which is not a fault the specification "
                       f"gives {block.name}")
    for fault in spec.faults_of(block.name):
        found = [(kind, e) for kind, e in table if e.get("spec") == fault["fault"]]
        if not found:
            out.append(f"{where}: the specification's fault {fault['fault']!r} ({fault['planted_in']}, must fail "
                       f"{' '.join(fault['must_fail'])}) is not in the table of faults")
            continue
        if len(found) > 1:
            out.append(f"{where}: the specification's fault {fault['fault']!r} is planted {len(found)} times")
        kind, entry = found[0]
        if kind != fault["planted_in"]:
            out.append(f"{where}: fault {entry['name']!r} is planted in the {kind}; the specification plants "
                       f"{fault['fault']!r} in the {fault['planted_in']}")
        lacking = [c for c in fault["must_fail"] if c not in entry.get("expect", ())]
        if lacking:
            out.append(f"{where}: fault {entry['name']!r} is not expected to fail {' '.join(lacking)}, which the "
                       f"specification says must fail")
    return out


# ---------------------------------------------------------------- what is not built
@dataclass(frozen=True)
class Unbuilt:
    block: str
    figure: str  # "block", a row's key, or "fault: <name>"
    limit: str
    what: str  # the specification's words for it

    def line(self) -> tuple[str, str]:
        return (self.block, self.figure)


def unbuilt(spec: Specification | None = None, designs: Path | None = None) -> list[Unbuilt]:
    """Every block, row and fault of the specification that the block folders do not hold yet: a block
    without a folder (itself, each of its rows and faults); a row missing from a block's spec.csv; a
    fault missing from its table."""
    from . import DESIGNS
    from .block import load as load_block
    from .spec import load as load_spec

    spec = spec or load()
    designs = Path(designs or DESIGNS)
    out = []
    for name in spec.blocks:
        folder = designs / name
        if not (folder / "block.toml").is_file():
            out.append(Unbuilt(name, "block", "built", f"the block {name}: schematic, layout and datasheet"))
            out += [Unbuilt(name, r["key"], r["limit"], f"{r['figure']} ({limit_text(r)})") for r in spec.rows(name)]
            out += [Unbuilt(name, f"fault: {f['fault']}", f"must fail: {' '.join(f['must_fail'])}",
                            f"planted in the {f['planted_in']}") for f in spec.faults_of(name)]
            continue
        table = load_spec(folder / "spec.csv")
        out += [Unbuilt(name, r["key"], r["limit"], f"{r['figure']} ({limit_text(r)})") for r in spec.rows(name)
                if r["key"] not in table.index]
        block = load_block(folder)
        have = {e.get("spec") for e in (*block.faults, *block.layout_faults)}
        out += [Unbuilt(name, f"fault: {f['fault']}", f"must fail: {' '.join(f['must_fail'])}",
                        f"planted in the {f['planted_in']}") for f in spec.faults_of(name) if f["fault"] not in have]
        out += short_benches(block, spec)
    return out


def short_benches(block, spec: Specification) -> list[Unbuilt]:
    """The grid benches the block's full plan runs on fewer than the specification's conditions (every
    crossed corner at every supply and temperature point); a bench that decides no row (info only) is
    not held to it."""
    full = block.plans.get("full")
    if full is None or full.needs_worst:
        return []
    sweep = {(c, v, t) for c in spec.corners() for v in spec.numbers("supply") for t in spec.numbers("temperature")}
    out = []
    for name, bench in block.benches.items():
        if bench.sweep != "grid" or not bench.produces:
            continue
        ran = sweep & {(p.corner, p.vdd, p.temp) for p in full.points(name)}
        if len(ran) < len(sweep):
            out.append(Unbuilt(block.name, f"bench: {name}", f"{len(sweep)} conditions",
                               f"the full plan runs bench {name} on {len(ran)} of the {len(sweep)} conditions"))
    return out


def is_fault(figure: str) -> bool:
    return figure.startswith("fault: ")
