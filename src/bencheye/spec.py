"""A block's specification table (designs/<block>/spec.csv): the brief's figure, the limit actually
held (revised at most once, with its reason) and the conditions of the bench that measures it."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .errors import BenchError

COLUMNS = ["key", "figure", "brief", "limit", "unit", "conditions", "revised", "reason"]
_RANGE = re.compile(r"^\s*(-?[\d.]+)\s+to\s+(-?[\d.]+)\s*$")
_BOUND = re.compile(r"^\s*(<=|>=)\s*(-?[\d.]+)\s*$")


@dataclass(frozen=True)
class Limit:
    lo: float = -np.inf
    hi: float = np.inf

    def holds(self, value: float) -> bool:
        return bool(np.isfinite(value) and self.lo <= value <= self.hi)

    def margin(self, value: float) -> float:
        """Distance to the nearer bound, positive inside."""
        return float(min(value - self.lo, self.hi - value))


def parse_limit(text: str) -> Limit:
    if m := _RANGE.match(text):
        lo, hi = float(m[1]), float(m[2])
        if lo > hi:
            raise BenchError(f"limit {text!r}: lower bound above upper bound")
        return Limit(lo, hi)
    if m := _BOUND.match(text):
        return Limit(lo=float(m[2])) if m[1] == ">=" else Limit(hi=float(m[2]))
    raise BenchError(f"limit {text!r}: write '<= x', '>= x' or 'a to b'")


def load(path: Path) -> pd.DataFrame:
    table = pd.read_csv(path, dtype=str, keep_default_na=False)
    if list(table.columns) != COLUMNS:
        raise BenchError(f"{path}: columns must be {COLUMNS}, not {list(table.columns)}")
    for _, row in table.iterrows():
        parse_limit(row.limit)
        if row.revised not in ("yes", "no", "new"):
            raise BenchError(f"{path}: row {row.key}: revised must be yes, no or new (a row the brief lacks)")
        if row.revised in ("yes", "new") and not row.reason.strip():
            raise BenchError(f"{path}: row {row.key} is {'revised' if row.revised == 'yes' else 'new'} without a written reason")
        if row.revised == "no" and row.limit != _limit_of_brief(row.brief):
            raise BenchError(f"{path}: row {row.key}: limit {row.limit!r} differs from the brief {row.brief!r} "
                             "but is not marked revised")
    return table.set_index("key", drop=False)


def _limit_of_brief(brief: str) -> str:
    """The brief's figure written as a limit: '<= 3 mA' -> '<= 3', '-3 to 0 dB' -> '-3 to 0'."""
    text = brief.replace("±", "")
    if m := re.match(r"^\s*(<=|>=)\s*(-?[\d.]+)", text):
        return f"{m[1]} {m[2]}"
    if m := re.match(r"^\s*(-?[\d.]+)\s+to\s+(-?[\d.]+)", text):
        return f"{m[1]} to {m[2]}"
    raise BenchError(f"brief figure {brief!r} is not of the form '<= x', '>= x' or 'a to b'")
