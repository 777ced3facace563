"""A block's specification table (designs/<block>/spec.csv): each row's key, figure, the limit the
block holds, unit, the conditions of the bench that measures it, and a note (how the limit follows
from the circuit, or why a row the specification lacks is held).

load() reads it strictly; validate() holds it against the block file and the specification
(docs/specification, `specification.py`): every row the specification gives the block present, in its
unit, with a limit equal or tighter; every row reduced from a measurement in its unit; every
measurement reduced by a row (or declared informational). Every message names the file, the row,
what was expected and what was found.
"""

from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .errors import BenchError

COLUMNS = ["key", "figure", "limit", "unit", "conditions", "note"]
AREA_UNIT = "mm²"
_NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_RANGE = re.compile(rf"^\s*({_NUMBER})\s+to\s+({_NUMBER})\s*$")
_BOUND = re.compile(rf"^\s*(<=|>=)\s*({_NUMBER})\s*$")


@dataclass(frozen=True)
class Limit:
    lo: float = -np.inf
    hi: float = np.inf

    def holds(self, value: float) -> bool:
        return bool(np.isfinite(value) and self.lo <= value <= self.hi)

    def margin(self, value: float) -> float:
        """Distance to the nearer bound, positive inside."""
        return float(min(value - self.lo, self.hi - value))


STATE = "state"  # a figure stated and reported, no pass or fail until a limit is set


def parse_limit(text: str) -> Limit:
    if text.strip() == STATE:
        return Limit()
    if m := _RANGE.match(text):
        lo, hi = float(m[1]), float(m[2])
        if lo > hi:
            raise BenchError(f"limit {text!r}: lower bound above upper bound")
        return Limit(lo, hi)
    if m := _BOUND.match(text):
        return Limit(lo=float(m[2])) if m[1] == ">=" else Limit(hi=float(m[2]))
    raise BenchError(f"limit {text!r}: write '<= x', '>= x', 'a to b' or 'state'")


def load(path: Path) -> pd.DataFrame:
    """The table, checked on its own: header, unique keys, limits."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no specification table")
    with path.open(newline="", encoding="utf-8") as fh:
        lines = list(csv.reader(fh))
    if not lines or not any(field.strip() for field in lines[0]):
        raise BenchError(f"{path}: empty; expected the header {','.join(COLUMNS)} and one row per figure")
    if lines[0] != COLUMNS:
        raise BenchError(f"{path}: header must be {','.join(COLUMNS)}, found {','.join(lines[0])}")
    rows = [r for r in lines[1:] if any(field.strip() for field in r)]
    if not rows:
        raise BenchError(f"{path}: no rows under the header")
    seen = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not any(f.strip() for f in fields):
            continue
        if len(fields) != len(COLUMNS):
            raise BenchError(f"{path}: line {number} has {len(fields)} fields, expected {len(COLUMNS)} ({','.join(COLUMNS)})")
        row = dict(zip(COLUMNS, fields))
        key = row["key"].strip()
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key):
            raise BenchError(f"{path}: line {number}: key {key!r} must be lower case letters, digits and _")
        if key in seen:
            raise BenchError(f"{path}: row {key} appears twice (lines {seen[key]} and {number}); keys must be unique")
        seen[key] = number
        try:
            parse_limit(row["limit"])
        except BenchError as exc:
            raise BenchError(f"{path}: row {key}: {exc}") from None
    table = pd.DataFrame(rows, columns=COLUMNS, dtype=str)
    return table.set_index("key", drop=False)


LAYOUT_CHECKS = ("em",)  # quantities measured on the built layout (datasheet.layout_values)


def validate(block) -> pd.DataFrame:
    """spec.csv against the block file; returns the table."""
    path = block.spec
    table = load(path)
    where = block.folder / "block.toml"
    from . import specification

    problems = specification.check_limits(block.name, table, path)
    if problems:
        raise BenchError("; ".join(problems))
    produced = {q for b in block.benches.values() for q in b.produces}
    for key, row in table.iterrows():
        if key not in block.rows:
            raise BenchError(f"{path}: row {key}: no measurement reduces to it ({where} [rows] has "
                             f"{', '.join(block.rows)})")
        r = block.rows[key]
        if r.reduce == "area":
            unit = AREA_UNIT
        elif r.reduce == "layout":
            unit = block.quantities.get(r.quantity)
            if r.quantity not in LAYOUT_CHECKS:
                raise BenchError(f"{path}: row {key}: no layout check measures {r.quantity!r} (there are {', '.join(LAYOUT_CHECKS)})")
        else:
            if r.quantity not in produced:
                raise BenchError(f"{path}: row {key}: its quantity {r.quantity!r} is produced by no bench of {where}")
            unit = block.quantities.get(r.quantity)
            if unit is None:
                raise BenchError(f"{where}: quantity {r.quantity} has no unit in [quantities]")
        units = unit if isinstance(unit, list) else [unit]
        if row.unit not in units:
            raise BenchError(f"{path}: row {key}: unit {row.unit!r}, but {r.quantity or 'area'} is measured in "
                             f"{' or '.join(units)}")
    for key in block.rows:
        if key not in table.index:
            raise BenchError(f"{where}: [rows] {key} has no row in {path}")
    reduced = {r.quantity for k, r in block.rows.items() if k in table.index and r.quantity}
    for bench in block.benches.values():
        for q in bench.produces:
            if q not in reduced:
                raise BenchError(f"{where}: bench {bench.name} produces {q}, which no row of {path} reduces "
                                 "(list it under info if the datasheet only reports it)")
            if q not in block.quantities:
                raise BenchError(f"{where}: quantity {q} (bench {bench.name}) has no unit in [quantities]")
        for q in bench.info:
            if q not in block.quantities:
                raise BenchError(f"{where}: quantity {q} (bench {bench.name}) has no unit in [quantities]")
    return table
