"""`make release VERSION=x.y.z`: the release notes from every block's committed datasheet
(releases/<version>.md), committed and tagged v<version>, unless a reason to refuse stands:

- an item of the specification is not built (a block, row, fault or bench sweep: specification.unbuilt);
- a committed datasheet (before or after layout) holds a failing row with no line in gaps.csv, or gaps.csv
  is empty beside failing rows;
- a figure stands in gaps.csv without its analysis and three recorded attempts (only such a figure may
  stand at a release);
- a datasheet is older than its block's sources (a source changed in a later commit, or is changed and
  not committed), or is missing.

The refusal names every reason. A failing row is one the datasheet marks NO, or whose min or max lies
outside the limit spec.csv holds now.
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import ROOT, cli, gaps, spec, specification
from .block import load
from .errors import BenchError

NOT_SOURCES = ("datasheet.md", "signoff.md", "model.py")  # outputs of make datasheet, and the views' model
NOT_SOURCE_FOLDERS = ("tests", "views", "layout/faults")  # tests, views and planted faults do not change a figure
# (nor does the user's bench on the block's symbol, block.toml [views] testbench)


def _git(root: Path, *args: str) -> str:
    done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True, check=False)
    if done.returncode != 0:
        raise BenchError(f"git {' '.join(args)} failed in {root}: {done.stderr.strip()}")
    return done.stdout


# ---------------------------------------------------------------- the committed datasheets
def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def _tables(text: str) -> list[list[dict]]:
    """Every Markdown table of a text, as rows of header -> cell."""
    out, lines = [], text.splitlines()
    k = 0
    while k < len(lines):
        if lines[k].startswith("|") and k + 1 < len(lines) and lines[k + 1].startswith("| ---"):
            head = _cells(lines[k])
            rows = []
            k += 2
            while k < len(lines) and lines[k].startswith("|"):
                rows.append(dict(zip(head, _cells(lines[k]))))
                k += 1
            out.append(rows)
        else:
            k += 1
    return out


def _number(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        return float("nan")


def failing_rows(folder: Path) -> list[tuple[str, str, str]]:
    """(key, stage, why) of every row the committed datasheet of the block in `folder` shows failing,
    before layout (its first table) and after (the table with post pass), against spec.csv's limits."""
    sheet = folder / "datasheet.md"
    table = spec.load(folder / "spec.csv")
    keys = {row.figure: key for key, row in table.iterrows()}
    tables = _tables(sheet.read_text())
    pre = next((t for t in tables if t and "pass" in t[0] and "min" in t[0]), [])
    post = next((t for t in tables if t and "post pass" in t[0]), [])
    out = []
    for stage, rows, verdict, span in (("pre-layout", pre, "pass", None), ("post-layout", post, "post pass", "post min..max")):
        for r in rows:
            key = keys.get(r["figure"])
            if key is None:
                out.append((r["figure"], stage, f"a row spec.csv does not hold ({r['figure']!r})"))
                continue
            limit = spec.parse_limit(table.loc[key, "limit"])
            lo, hi = (r.get(span, "").split("..", 1) + [""])[:2] if span else (r["min"], r["max"])
            if r[verdict] != "yes":
                out.append((key, stage, f"marked {r[verdict]}"))
            elif not (limit.holds(_number(lo)) and limit.holds(_number(hi))):
                out.append((key, stage, f"{lo} to {hi} outside {table.loc[key, 'limit']}"))
    return out


def stale(root: Path, folder: Path) -> str | None:
    """Why the block's committed datasheet is older than its sources (its folder's files and its parts',
    but for the outputs, tests, views, planted faults and the views' user bench), or None."""
    sheet = (folder / "datasheet.md").relative_to(root)
    made = _git(root, "log", "-1", "--format=%H", "--", str(sheet)).strip()
    if not made:
        return f"{sheet} is not committed"
    sources = []
    for f in [folder, *(folder.parent / p for p in load(folder).parts)]:
        rel = f.relative_to(root)
        bench = load(f).views.get("testbench")
        for name in _git(root, "ls-files", "--", str(rel)).splitlines():
            inner = Path(name).relative_to(rel)
            if (inner.name in NOT_SOURCES or any(str(inner).startswith(d + "/") for d in NOT_SOURCE_FOLDERS)
                    or str(inner) == bench):
                continue
            sources.append(name)
    later = [line for line in _git(root, "log", "--format=%h", f"{made}..HEAD", "--", *sources).splitlines() if line]
    changed = [line[3:] for line in _git(root, "status", "--porcelain", "--", *sources).splitlines() if line]
    if later or changed:
        touched = sorted(set(_git(root, "diff", "--name-only", made, "--", *sources).split()))
        return (f"{sheet} (commit {made[:7]}) is older than its sources: {', '.join(touched[:6])}"
                + (" ..." if len(touched) > 6 else "")
                + (f" changed in {len(later)} later commit(s)" if later else " changed and not committed"))
    return None


def refusals(root: Path = ROOT) -> list[str]:
    """Every reason the release is refused (none: it may be cut)."""
    root = Path(root).resolve()
    designs = root / "designs"
    spec_ = specification.load(root / "docs" / "specification")
    listed = gaps.load(root / "gaps.csv")
    unmet, _ = gaps.split(listed, spec_, designs)
    reasons = []
    unbuilt = specification.unbuilt(spec_, designs)
    if unbuilt:
        reasons.append(f"{len(unbuilt)} item(s) of the specification are not built: "
                       + "; ".join(f"{u.block} {u.figure}" for u in unbuilt))
    by_line = {(g.block, g.figure): g for g in unmet}
    failing, missing, old = [], [], []
    for toml in sorted(designs.glob("*/block.toml")):
        folder = toml.parent
        if not (folder / "datasheet.md").is_file():
            old.append(f"{folder.relative_to(root)}/datasheet.md is missing (make datasheet writes it)")
            continue
        block = folder.name
        for key, stage, why in failing_rows(folder):
            failing.append((block, key))
            if (block, key) not in by_line:
                missing.append(f"{block} {key} fails {stage} ({why})")
        why_old = stale(root, folder)
        if why_old:
            old.append(why_old)
    if failing and not listed:
        reasons.append(f"gaps.csv is empty while {len(set(failing))} row(s) fail in the committed datasheets: "
                       + "; ".join(missing))
    elif missing:
        reasons.append(f"{len(missing)} failing row(s) of the committed datasheets have no line in gaps.csv: " + "; ".join(missing))
    short = [g for g in unmet if g.attempt_count < gaps.RELEASE_ATTEMPTS]
    if short:
        reasons.append(f"{len(short)} figure(s) stand without their analysis and {gaps.RELEASE_ATTEMPTS} recorded attempts: "
                       + "; ".join(f"{g.block} {g.figure} ({g.attempt_count} attempt(s))" for g in short))
    if old:
        reasons.append(f"{len(old)} datasheet(s) are older than their sources: " + "; ".join(old))
    return reasons


def notes(root: Path, version: str, standing: list) -> str:
    """The release notes: each block's datasheet table and its sign-off lines, as committed."""
    lines = [f"# bench-eye {version}", "", "Every block, row and fault of the specification is built. Per block, the "
             "committed datasheet's table (before layout, over the full plan) and its sign-off summary.", ""]
    if standing:
        lines += ["Figures that stand (gaps.csv: each with its analysis and three recorded attempts):", ""]
        lines += [f"- {g.block} {g.figure} (limit {g.limit}): best {g.best}. {g.analysis} Attempts: {g.attempts}" for g in standing]
        lines.append("")
    sheets = sorted(Path(root, "designs").glob("*/datasheet.md"))
    if not sheets:
        raise BenchError(f"no datasheets under {root}/designs: run make datasheet first")
    for sheet in sheets:
        text = sheet.read_text()
        title = text.splitlines()[0].lstrip("# ").strip()
        table = [line for line in text.splitlines() if line.startswith("|")]
        lines += [f"## {title}", "", f"From `{sheet.relative_to(root)}`.", ""]
        lines += table[: next((k for k, line in enumerate(table[2:], 2) if line.startswith("| figure")), len(table))]
        signoff = sheet.with_name("signoff.md")
        if signoff.is_file():
            lines += ["", *[line for line in signoff.read_text().splitlines() if line.startswith("- ")]]
        lines.append("")
    return "\n".join(lines)


def release(version: str, root: Path = ROOT) -> Path:
    if not re.fullmatch(r"\d+\.\d+\.\d+", version or ""):
        raise BenchError(f"VERSION must be x.y.z (for example 4.0.0), not {version!r}")
    root = Path(root)
    reasons = refusals(root)
    if reasons:
        raise BenchError(f"no release {version}: " + " ".join(f"({k}) {r}." for k, r in enumerate(reasons, 1)))
    tag = f"v{version}"
    if _git(root, "tag", "--list", tag).strip():
        raise BenchError(f"tag {tag} exists already")
    out = root / "releases" / f"{version}.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(notes(root, version, gaps.load(root / "gaps.csv")))
    _git(root, "add", str(out.relative_to(root)))
    _git(root, "commit", "-q", "-m", f"Release {version}", "--", str(out.relative_to(root)))
    _git(root, "tag", "-a", tag, "-m", f"bench-eye {version}")
    return out


def _main(argv) -> int:
    ap = argparse.ArgumentParser(description="Write the release notes and tag, unless a reason to refuse stands")
    ap.add_argument("--version", required=True)
    ap.add_argument("--root", type=Path, default=ROOT)
    args = ap.parse_args(argv)
    try:
        out = release(args.version, args.root)
    except BenchError as exc:
        print(f"bench-eye: {exc}", file=sys.stderr)
        return 2
    print(f"released {args.version}: {out} (tag v{args.version})")
    return 0


def main(argv=None) -> int:
    return cli.main(_main, argv)


if __name__ == "__main__":
    sys.exit(main())
