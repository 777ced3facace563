"""Each spec row reduced from the records as the block file says (each, sigma, worst, area), with
min/typ/max, yield with its Clopper-Pearson interval, pass and the worst condition.

typ is read at the block's nominal condition: the grid's value there (the median of the nominal
corner's values when the plan skips the nominal point), else the median of the nominal Monte Carlo
condition's samples (or its sigma). min and max run over every condition and every sample; pass needs
every value inside the limit and, for a row Monte Carlo counts for, every sample.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy.stats import beta

from . import spec, specification
from .block import Row
from .errors import BenchError
from .pdk import corner_label
from .specification import limit_text
from .plan import Condition

CSV_COLUMNS = ["figure", "specification", "limit", "unit", "min", "typ", "max", "yield", "pass", "worst_condition"]


def clopper_pearson(passed: int, total: int, level: float = 0.95) -> tuple[float, float]:
    a = (1 - level) / 2
    lo = 0.0 if passed == 0 else float(beta.ppf(a, passed, total - passed + 1))
    hi = 1.0 if passed == total else float(beta.ppf(1 - a, passed + 1, total - passed))
    return lo, hi


@dataclass
class Values:
    """Every value a row takes, with where it was taken and at which corner (None: everywhere)."""

    values: list
    wheres: list
    corners: list
    typ: float


def _where(r) -> str:
    note = getattr(r, "note", "") or ""
    if np.isnan(r.temp):
        return f"{corner_label(r.corner)} {r.vdd:g} V {note}".rstrip()
    return f"{Condition(r.corner, r.vdd, r.temp)} {note}".rstrip()


def _nominal(frame: pd.DataFrame, nominal: Condition) -> pd.Series:
    """Records at the nominal condition (a record without a temperature matches on corner and supply)."""
    return ((frame.corner == nominal.corner) & (frame.vdd == nominal.vdd)
            & ((frame.temp == nominal.temp) | frame.temp.isna()))


def _grid_values(res, row: Row) -> pd.DataFrame:
    part = res.grid[res.grid.quantity == row.quantity]
    if row.reduce == "worst" and len(part):
        if row.over not in part.columns:
            raise BenchError(f"row {row.key}: the records of {row.quantity!r} have no axis {row.over!r}")
        limit = spec.parse_limit(spec.load(res.block.spec).loc[row.key, "limit"])
        margin = part.value.astype(float).map(limit.margin)
        picked = part.assign(_m=margin.values).sort_values("_m", kind="stable").groupby(
            ["corner", "vdd", "temp"], sort=False, dropna=False).head(1)
        # keep the records' own order (the first record of each condition)
        order = part.drop_duplicates(["corner", "vdd", "temp"])[["corner", "vdd", "temp"]]
        part = order.merge(picked.drop(columns="_m"), on=["corner", "vdd", "temp"], how="left")
    return part


def values_of(res, row: Row, required: bool = True) -> Values | None:
    """Every value of a row: the grid's first, then the Monte Carlo samples (or sigmas) in the order
    of the Monte Carlo conditions."""
    nominal = res.block.nominal
    if row.reduce == "area":
        area, where = res.area_mm2
        return Values([area], [where], [None], area)
    if row.reduce == "layout":
        if row.quantity not in res.layout_values:
            if not required:
                return None
            raise BenchError(f"row {row.key}: {row.quantity} is measured on the layout, which this run did not build "
                             f"(make datasheet builds it)")
        value, where = res.layout_values[row.quantity]
        return Values([value], [where], [None], value)
    groups = list(res.mc.groupby(["corner", "vdd", "temp"], sort=False).groups.items()) if len(res.mc) else []
    values, wheres, corners, typ = [], [], [], None
    if row.reduce in ("each", "worst"):
        part = _grid_values(res, row)
        values += list(part.value.astype(float))
        wheres += [_where(r) for r in part.itertuples()]
        corners += list(part.corner)
        at = part[_nominal(part, nominal)]
        if len(at):
            typ = float(at.value.iloc[0])
        elif len(part) and not row.mc:
            typ = float(part[part.corner == nominal.corner].value.astype(float).median())
    if row.reduce == "sigma":
        for cond, index in groups:
            sel = res.mc.loc[index]
            values.append(float(sel[sel.quantity == row.quantity].value.astype(float).std(ddof=1)))
            wheres.append(f"{Condition(*cond)} mismatch")
            corners.append(cond[0])
        typ = values[0] if values else None
    elif row.mc:
        for cond, index in groups:
            sel = res.mc.loc[index]
            sel = sel[sel.quantity == row.quantity]
            values += list(sel.value.astype(float))
            wheres += [f"{Condition(*cond)} sample {int(s)}" for s in sel["sample"]]
            corners += [cond[0]] * len(sel)
            if typ is None and Condition(*cond) == nominal:
                typ = float(sel.value.astype(float).median())
    if not values:
        if not required:
            return None  # the plan ran no bench of this row
        raise BenchError(f"row {row.key}: no bench measured {row.quantity!r}")
    if typ is None:
        raise BenchError(f"row {row.key}: no value of {row.quantity!r} at the nominal condition {nominal}")
    return Values(values, wheres, corners, typ)


def mc_wide(mc: pd.DataFrame) -> pd.DataFrame:
    """Monte Carlo records as one row per (condition, sample), one column per quantity, in run order.
    A quantity a sample measures more than once (the termination of each leg) gives one column per
    note, named "<quantity>@<note>"; columns_of() lists them."""
    index = ["corner", "vdd", "temp", "sample"]
    notes = mc["note"].fillna("") if "note" in mc.columns else pd.Series("", index=mc.index)
    out = {}
    for q, part in mc.groupby("quantity", sort=False):
        for note, sub in part.groupby(notes[part.index], sort=False):
            out[f"{q}@{note}" if note and part.groupby(index).size().max() > 1 else q] = sub.set_index(index).value.astype(float)
    return pd.DataFrame(out)


def columns_of(wide: pd.DataFrame, quantity: str) -> list[str]:
    return [c for c in wide.columns if c == quantity or c.startswith(quantity + "@")]


def sample_passes(res, table: pd.DataFrame) -> pd.DataFrame:
    """Per Monte Carlo sample (rows: condition, sample) and per row Monte Carlo counts for: does the
    sample pass it?"""
    if not len(res.mc):
        return pd.DataFrame()
    wide = mc_wide(res.mc)
    out = {}
    for key in table.index:
        row = res.block.rows[key]
        if not row.mc:
            continue
        limit = spec.parse_limit(table.loc[key, "limit"])
        if row.reduce == "area":
            out[key] = pd.Series(limit.holds(res.area_mm2[0]), index=wide.index)
        elif row.reduce == "sigma":
            out[key] = wide[row.quantity].astype(float).abs() <= row.window * limit.hi
        else:
            out[key] = wide[columns_of(wide, row.quantity)].astype(float).map(limit.holds).all(axis=1)
    return pd.DataFrame(out, index=wide.index)


def overall_yield(passes: pd.DataFrame) -> list[dict]:
    """Per Monte Carlo condition: the samples that pass EVERY row, with a 95 % interval."""
    out = []
    for cond, part in passes.groupby(level=["corner", "vdd", "temp"], sort=False):
        every = part.all(axis=1)
        lo, hi = clopper_pearson(int(every.sum()), len(every))
        out.append(dict(condition=str(Condition(*cond)), passed=int(every.sum()), samples=len(every), lo=lo, hi=hi))
    return out


def figures(res) -> pd.DataFrame:
    """One row per spec row: min, typ, max, yield (worst Monte Carlo condition) with its interval,
    pass and the worst condition."""
    table = spec.load(res.block.spec)
    specified = {r["key"]: limit_text(r) for r in specification.load().rows(res.block.name)}
    passes = sample_passes(res, table)
    rows = []
    for key, srow in table.iterrows():
        row = res.block.rows[key]
        limit = spec.parse_limit(srow.limit)
        got = values_of(res, row)
        values = np.asarray(got.values, float)
        worst = int(np.argmin([limit.margin(v) for v in values]))
        every_value = bool(all(limit.holds(v) for v in values))
        if row.mc and len(passes):
            per_condition = list(passes[key].groupby(level=["corner", "vdd", "temp"], sort=False))
            k = int(np.argmin([part.mean() for _, part in per_condition]))
            n_pass, n_total = int(per_condition[k][1].sum()), len(per_condition[k][1])
            yield_, ci, passed = n_pass / n_total, clopper_pearson(n_pass, n_total), every_value and n_pass == n_total
        else:
            yield_, ci, passed = float("nan"), (float("nan"), float("nan")), every_value
        rows.append(dict(key=key, figure=srow.figure, specification=specified.get(key, "-"), limit=srow.limit, unit=srow.unit,
                         min=values.min(), typ=got.typ, max=values.max(), yield_=yield_, yield_ci=ci,
                         passed=passed, worst_condition=got.wheres[worst]))
    out = pd.DataFrame(rows).rename(columns={"passed": "pass", "yield_": "yield"}).set_index("key", drop=False)
    out.attrs["overall"] = overall_yield(passes) if len(passes) else []
    return out


def failures_by_corner(res) -> dict[str, set]:
    """The spec rows that fail, per model corner: any value the row takes at that corner, any Monte
    Carlo sample there; a row without a corner (area) fails at every corner."""
    table = spec.load(res.block.spec)
    corners = list(dict.fromkeys(list(res.grid.corner) + list(res.mc.corner)))
    out: dict[str, set] = {c: set() for c in corners}
    passes = sample_passes(res, table)
    for key in table.index:
        row = res.block.rows[key]
        limit = spec.parse_limit(table.loc[key, "limit"])
        got = values_of(res, row, required=False)
        for value, corner in zip(got.values if got else [], got.corners if got else []):
            if not limit.holds(value):
                for c in ([corner] if corner is not None else corners):
                    out[c].add(key)
        if row.mc and row.reduce not in ("sigma", "area", "layout") and len(passes):
            for (corner, _, _), part in passes[key].groupby(level=["corner", "vdd", "temp"], sort=False):
                if not part.all():
                    out[corner].add(key)
    return out
