"""gaps.csv: the one list of what the specification asks for and the kit does not yet deliver.

Two kinds of line, told apart by the specification (specification.unbuilt):
- a figure not met: a row of a built block's spec.csv that fails before or after layout. figure is the
  row's key, limit as spec.csv holds it, best the best figure measured so far with its condition,
  analysis why it is not met (measured), attempts each attempt's change and result ("1: ...; 2: ...").
  A datasheet row that fails must be listed, and a listed row must still fail (the list stays true).
- an item not built: a block of the specification without a folder ("block", each of its rows, each
  of its faults as "fault: <name>"), a row a block's spec.csv lacks, a fault its table lacks, a bench
  of a full plan that runs on fewer conditions than the specification sweeps ("bench: <name>"). The
  list holds exactly the items the specification and the block folders say are not built.

`python -m bencheye.gaps` prints the whole list on every CI run: figures not met, then items not
built, with a count of each; "no figures outstanding" only when both are empty.
"""

from __future__ import annotations

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, cli, specification
from .errors import BenchError

GAPS = ROOT / "gaps.csv"
COLUMNS = ["block", "figure", "limit", "best", "analysis", "attempts"]
ATTEMPT = re.compile(r"(?:^|;)\s*(\d+)\s*:\s*\S")
RELEASE_ATTEMPTS = 3  # a figure may stand at a release only with its analysis and this many attempts


@dataclass(frozen=True)
class Gap:
    block: str
    figure: str
    limit: str
    best: str
    analysis: str
    attempts: str

    @property
    def attempt_count(self) -> int:
        """The numbered attempts recorded ("1: ...; 2: ..."), counted once each."""
        return len(set(ATTEMPT.findall(self.attempts)))


def load(path: Path = GAPS) -> list[Gap]:
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: the list of figures not yet met is missing (an empty list is the header line: "
                         f"{','.join(COLUMNS)})")
    with path.open(newline="", encoding="utf-8") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != COLUMNS:
            raise BenchError(f"{path}: the header must be {','.join(COLUMNS)}, found {','.join(header or []) or 'nothing'}")
        gaps, seen = [], set()
        for number, fields in enumerate(reader, start=2):
            if not any(f.strip() for f in fields):
                continue
            if len(fields) != len(COLUMNS):
                raise BenchError(f"{path}: line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
            gap = Gap(*(f.strip() for f in fields))
            if not gap.analysis:
                raise BenchError(f"{path}: line {number} ({gap.block} {gap.figure}) gives no analysis")
            if not gap.best:
                raise BenchError(f"{path}: line {number} ({gap.block} {gap.figure}) gives no best figure")
            if (gap.block, gap.figure) in seen:
                raise BenchError(f"{path}: line {number}: {gap.block} {gap.figure} is listed twice")
            seen.add((gap.block, gap.figure))
            gaps.append(gap)
    return gaps


def split(gaps: list[Gap], spec: specification.Specification | None = None,
          designs: Path | None = None) -> tuple[list[Gap], list[Gap]]:
    """(figures not met, items not built) of the list."""
    unbuilt = {u.line() for u in specification.unbuilt(spec, designs)}
    return [g for g in gaps if (g.block, g.figure) not in unbuilt], [g for g in gaps if (g.block, g.figure) in unbuilt]


def check(block: str, table, post=None, path: Path = GAPS) -> list[str]:
    """What is wrong between a block's datasheet (pre- and post-layout figures) and the list: a
    failing row not listed, a listed row that passes, a listed row whose limit is not spec.csv's."""
    listed = {g.figure: g for g in load(path) if g.block == block}
    problems = []
    for key, row in table.iterrows():
        failed = [stage for stage, t in (("pre-layout", table), ("post-layout", post))
                  if t is not None and key in t.index and not bool(t.loc[key, "pass"])]
        gap = listed.pop(key, None)
        if failed and gap is None:
            where = " and ".join(failed)
            worst = (post if failed == ["post-layout"] else table).loc[key, "worst_condition"]
            problems.append(f"{block} {key} ({row.figure}, limit {row.limit} {row.unit}) fails {where} at {worst} "
                            f"and is not in {Path(path).name}")
        elif gap is not None and not failed:
            problems.append(f"{Path(path).name} lists {block} {key} ({row.figure}) but it now passes: take the line out")
        elif gap is not None and gap.limit != row.limit:
            problems.append(f"{Path(path).name} lists {block} {key} with limit {gap.limit!r}; spec.csv holds {row.limit!r}")
    for key in [k for k in listed if not k.startswith(("fault: ", "bench: ")) and k != "block"]:
        problems.append(f"{Path(path).name} lists {block} {key}, which is not a row of its spec.csv")
    return problems


def check_unbuilt(path: Path = GAPS, spec: specification.Specification | None = None,
                  designs: Path | None = None) -> list[str]:
    """The list holds exactly the items the specification and the block folders say are not built:
    each one, with the specification's limit, and no line for a block, row or fault that is built."""
    want = {u.line(): u for u in specification.unbuilt(spec, designs)}
    name = Path(path).name
    have = {(g.block, g.figure): g for g in load(path)}
    problems = [f"{name} lacks {u.block} {u.figure} ({u.what}), which is not built" for k, u in want.items() if k not in have]
    problems += [f"{name} lists {k[0]} {k[1]} with limit {have[k].limit!r}; the specification's is {u.limit!r}"
                 for k, u in want.items() if k in have and have[k].limit != u.limit]
    problems += [f"{name} lists {g.block} {g.figure} as not built, but it is built"
                 for k, g in have.items() if k not in want and (g.figure.startswith("bench: ") or g.figure == "block")]
    spec = spec or specification.load()
    problems += [f"{name} lists {g.block} {g.figure}, which is not a fault the specification gives {g.block}"
                 for g in have.values() if g.figure.startswith("fault: ")
                 and g.figure[len("fault: "):] not in {f["fault"] for f in spec.faults_of(g.block)}]
    return problems


def check_faults(block: str, unmet: dict, planted: set, path: Path = GAPS) -> list[str]:
    """What is wrong between a block's planted faults as a fault run found them and the list: `unmet`
    maps the specification's fault to the checks it must fail that were not seen failing (faults.unmet),
    `planted` names the specification's faults the run planted. A fault short of its checks must be
    listed ("fault: <name>"); a listed fault that the run saw fail every check must not be."""
    name = Path(path).name
    listed = {g.figure[len("fault: "):] for g in load(path) if g.block == block and g.figure.startswith("fault: ")}
    problems = [f"{block} fault {f!r} is not seen failing {' '.join(checks)}, which the specification says must fail, "
                f"and is not in {name}" for f, checks in unmet.items() if f not in listed]
    problems += [f"{name} lists {block} fault: {f}, but every check it must fail was seen failing: take the line out"
                 for f in sorted(listed & set(planted)) if f not in unmet]
    return problems


def report(path: Path = GAPS, spec: specification.Specification | None = None, designs: Path | None = None) -> str:
    """The whole list: figures not met, then items not built (those the list lacks too, so that an
    emptied list never reads as nothing outstanding)."""
    unmet, unbuilt = split(load(path), spec, designs)
    listed = {(g.block, g.figure) for g in unbuilt}
    lacking = [u for u in specification.unbuilt(spec, designs) if u.line() not in listed]
    if not unmet and not unbuilt and not lacking:
        return "gaps.csv: no figures outstanding"
    total = len(unbuilt) + len(lacking)
    lines = [f"gaps.csv: {len(unmet)} figure(s) not met, {total} item(s) of the specification not built", "",
             f"Figures not met ({len(unmet)}):"]
    lines += [f"  {g.block} {g.figure}: limit {g.limit}; best {g.best}; {g.analysis}"
              + (f" Attempts: {g.attempts}" if g.attempts else " Attempts: none recorded") for g in unmet] or ["  none"]
    lines += ["", f"Not built ({total}):"]
    lines += [f"  {g.block} {g.figure}: {g.limit}; {g.best}; {g.analysis}" for g in unbuilt]
    lines += [f"  {u.block} {u.figure}: {u.limit}; {u.what} (NOT LISTED in gaps.csv)" for u in lacking]
    return "\n".join(lines if total else lines + ["  none"])


def _main(argv) -> int:
    ap = argparse.ArgumentParser(description="Print what the specification asks for and is not yet met or built (gaps.csv)")
    ap.add_argument("--gaps", type=Path, default=GAPS)
    args = ap.parse_args(argv)
    try:
        print(report(args.gaps))
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    return 0


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
