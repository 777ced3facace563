"""The list of what the specification asks for and is not met or not built (gaps.csv), and the rule that
nothing else is skipped."""

import re
import shutil
import subprocess
import sys

import pandas as pd
import pytest

from bencheye import ROOT, gaps, release, spec, specification
from bencheye.block import every
from bencheye.errors import BenchError

HEADER = ",".join(gaps.COLUMNS) + "\n"


def table(**rows):
    """A datasheet table: key -> (pass, limit)."""
    return pd.DataFrame([dict(key=k, figure=f"the {k}", limit=limit, unit="dB", worst_condition="tt 1.8 V 27 C",
                              **{"pass": ok}) for k, (ok, limit) in rows.items()]).set_index("key", drop=False)


def test_the_committed_list_is_well_formed():
    gaps.load(gaps.GAPS)
    text = gaps.report(gaps.GAPS)
    assert text.startswith("gaps.csv: ") and "Figures not met (" in text and "Not built (" in text
    assert "NOT LISTED" not in text


def test_an_empty_list_says_so_only_when_nothing_is_unbuilt(tmp_path):
    path = tmp_path / "gaps.csv"
    path.write_text(HEADER)
    text = gaps.report(path)  # the real specification: the bandgap is not built
    assert "no figures outstanding" not in text and "bandgap block: built;" in text and "NOT LISTED" in text
    built = specification.Specification(tmp_path, [], {}, [])
    assert gaps.report(path, built) == "gaps.csv: no figures outstanding"


@pytest.mark.parametrize("text, message", [
    ("", "the header must be"),
    ("block,figure,limit,measured,worst_condition,reason\n", "the header must be"),
    (HEADER + "ctle,peaking,>= 6,5.9 dB at ss 1.62 V 125 C,,\n", r"line 2 \(ctle peaking\) gives no analysis"),
    (HEADER + "ctle,peaking,>= 6,,why,\n", r"line 2 \(ctle peaking\) gives no best figure"),
    (HEADER + "ctle,peaking,>= 6\n", "line 2 has 3 fields"),
    (HEADER + "ctle,peaking,>= 6,5.9,why,\nctle,peaking,>= 6,5.9,why,\n", "listed twice"),
])
def test_a_malformed_list_is_refused(tmp_path, text, message):
    path = tmp_path / "gaps.csv"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        gaps.load(path)


def test_missing_list_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        gaps.load(tmp_path / "gaps.csv")


def test_attempts_are_counted_once_each():
    gap = lambda text: gaps.Gap("b", "k", "<= 1", "2", "why", text)  # noqa: E731
    assert gap("").attempt_count == 0
    assert gap("1: wider pair, 4.1 mV; 2: longer pair, 4.0 mV").attempt_count == 2
    assert gap("1: a; 2: b; 3: c").attempt_count == 3
    assert gap("1: a; 1: a again; 2: b").attempt_count == 2


def test_a_failing_row_must_be_listed_and_a_listed_row_must_fail(tmp_path):
    path = tmp_path / "gaps.csv"
    path.write_text(HEADER + "blk,b,>= 6,5 dB at ss,measured short,\nblk,c,>= 1,2 at tt,was short,\nblk,z,<= 1,2 at tt,gone,\n")
    problems = gaps.check("blk", table(a=(False, "<= 3"), b=(False, ">= 6"), c=(True, ">= 1")), path=path)
    assert any(re.search(r"blk a .* fails pre-layout .* not in gaps.csv", p) for p in problems), problems
    assert any("lists blk c (the c) but it now passes" in p for p in problems)
    assert any("lists blk z, which is not a row" in p for p in problems)
    assert not any(" b " in p for p in problems)
    assert len(problems) == 3


def test_a_post_layout_failure_must_be_listed(tmp_path):
    path = tmp_path / "gaps.csv"
    path.write_text(HEADER)
    (problem,) = gaps.check("blk", table(a=(True, ">= 6")), table(a=(False, ">= 6")), path=path)
    assert "fails post-layout" in problem


def test_a_listed_limit_must_be_the_held_one(tmp_path):
    path = tmp_path / "gaps.csv"
    path.write_text(HEADER + "blk,a,>= 5,4 at tt,short,\n")
    (problem,) = gaps.check("blk", table(a=(False, ">= 6")), path=path)
    assert "limit '>= 5'; spec.csv holds '>= 6'" in problem


# ---------------------------------------------------------------- what is not built
def test_the_list_holds_exactly_what_is_not_built():
    assert gaps.check_unbuilt() == []
    _, unbuilt = gaps.split(gaps.load())
    assert {(g.block, g.figure) for g in unbuilt} == {u.line() for u in specification.unbuilt()}
    assert ("bandgap", "block") in {(g.block, g.figure) for g in unbuilt}


def edited_list(tmp_path, edit):
    path = tmp_path / "gaps.csv"
    lines = gaps.GAPS.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_an_unbuilt_item_left_out_fails(tmp_path):
    path = edited_list(tmp_path, lambda ls: [l for l in ls if not l.startswith("bandgap,tempco,")])
    (problem,) = gaps.check_unbuilt(path)
    assert "lacks bandgap tempco (temperature coefficient (box) (<= 30 ppm/°C)), which is not built" in problem


def test_a_built_item_listed_as_unbuilt_fails(tmp_path):
    path = edited_list(tmp_path, lambda ls: ls + ["ctle,block,built,not built,x,"])
    (problem,) = gaps.check_unbuilt(path)
    assert "lists ctle block as not built, but it is built" in problem
    path = edited_list(tmp_path, lambda ls: ls + ["ctle,fault: Vittoz resistor tripled,must fail: current,x,y,"])
    (problem,) = gaps.check_unbuilt(path)
    assert "lists ctle fault: Vittoz resistor tripled, which is not a fault the specification gives ctle" in problem


def test_a_fault_short_of_its_checks_must_be_listed_and_a_listed_fault_must_be_short(tmp_path):
    """A built fault of the specification that a fault run did not see fail every check it must fail
    (faults.unmet) stands in the list as "fault: <name>"; once caught by every one, its line goes."""
    path = tmp_path / "gaps.csv"
    path.write_text(HEADER + "blk,fault: pair swapped,must fail: a b,a fails; b not,b reads a ratio,\n")
    planted = {"pair swapped", "net opened"}
    assert gaps.check_faults("blk", {"pair swapped": ["b"]}, planted, path) == []
    (problem,) = gaps.check_faults("blk", {}, planted, path)
    assert "lists blk fault: pair swapped, but every check it must fail was seen failing" in problem
    assert gaps.check_faults("blk", {}, {"net opened"}, path) == []  # a run that did not plant it says nothing of it
    (problem,) = gaps.check_faults("blk", {"pair swapped": ["b"], "net opened": ["lvs"]}, planted, path)
    assert "blk fault 'net opened' is not seen failing lvs, which the specification says must fail, and is not in" in problem


def test_the_fault_run_reports_what_a_fault_misses():
    import pandas as pd

    from bencheye import faults
    from bencheye.block import load

    ctle = load("ctle")
    table = pd.DataFrame([dict(spec="Vittoz resistor doubled", expected_failed="current"),
                          dict(spec="degeneration resistor halved", expected_failed="dc_gain"),
                          dict(spec="MiM capacitor opened", expected_failed="lvs")])
    assert faults.unmet(ctle, table) == {"Vittoz resistor doubled": ["peaking"], "MiM capacitor opened": ["peaking"]}
    table.loc[0, "expected_failed"] = "current peaking"
    table.loc[2, "expected_failed"] = "lvs peaking"
    assert faults.unmet(ctle, table) == {}


def test_an_unbuilt_items_limit_must_be_the_specifications(tmp_path):
    path = edited_list(tmp_path, lambda ls: [l.replace("bandgap,tempco,<= 30,", "bandgap,tempco,<= 31,") for l in ls])
    (problem,) = gaps.check_unbuilt(path)
    assert "lists bandgap tempco with limit '<= 31'; the specification's is '<= 30'" in problem


def test_a_fault_or_row_a_block_lacks_is_unbuilt(tmp_path):
    designs = tmp_path / "designs"
    shutil.copytree(ROOT / "designs/ctle", designs / "ctle", ignore=shutil.ignore_patterns("tests", "__pycache__"))
    toml = designs / "ctle/block.toml"
    toml.write_text(toml.read_text().replace('spec = "Vittoz resistor doubled"\n', ""))
    csv = designs / "ctle/spec.csv"
    csv.write_text("\n".join(l for l in csv.read_text().splitlines() if not l.startswith("noise,")) + "\n")
    mine = {u.line() for u in specification.unbuilt(designs=designs) if u.block == "ctle"}
    assert mine == {("ctle", "fault: Vittoz resistor doubled"), ("ctle", "noise")}


# ---------------------------------------------------------------- the list against the committed datasheets
@pytest.mark.parametrize("name", [f.name for f in every()])
def test_the_figures_not_met_are_the_failing_rows_of_the_committed_datasheets(name):
    """A row the committed datasheet shows failing (before or after layout, or outside the limit spec.csv
    holds now) is listed, and a listed row fails there."""
    unmet, _ = gaps.split(gaps.load())
    listed = {g.figure: g for g in unmet if g.block == name and not g.figure.startswith("fault: ")}
    failing = {key for key, _, _ in release.failing_rows(ROOT / "designs" / name)}
    assert set(listed) == failing
    held = spec.load(ROOT / "designs" / name / "spec.csv")
    assert all(g.limit == held.loc[k, "limit"] for k, g in listed.items())


def test_a_row_failing_only_against_todays_limit_counts(tmp_path):
    """The CML driver's power row: a datasheet that marked it passing against an eased limit fails
    against the limit spec.csv holds."""
    folder = tmp_path / "blk"
    folder.mkdir()
    (folder / "spec.csv").write_text("key,figure,limit,unit,conditions,note\npower,power,<= 20,mW,x,\n")
    (folder / "datasheet.md").write_text("| figure | specification | limit | unit | min | typ | max | yield (95 % CI) | pass | worst condition |\n"
                                         "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |\n"
                                         "| power | <= 20 mW | <= 33 | mW | 17.45 | 23.34 | 20.2 | - | yes | fs 1.98 V -40 C |\n")
    (row,) = release.failing_rows(folder)
    assert row[:2] == ("power", "pre-layout") and "outside <= 20" in row[2]
    (folder / "datasheet.md").write_text((folder / "datasheet.md").read_text().replace("| 20.2 |", "| 19.8 |"))
    assert release.failing_rows(folder) == []


@pytest.mark.parametrize("workers", [[], ["-n", "2", "--dist", "loadfile"]], ids=["one process", "two workers"])
def test_a_skipped_or_xfailed_test_fails_the_run(workers):
    """In one process and as make test runs it (pytest-xdist workers report to the one that sums up)."""
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *workers,
                           str(ROOT / "tests/cases/skipping.py")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0, done.stdout
    assert "tests may not be skipped or xfailed" in done.stdout
    assert "test_skips_itself (skip)" in done.stdout and "test_expected_to_fail (xfail)" in done.stdout


def test_no_test_asks_to_be_skipped():
    allowed = {ROOT / "conftest.py", ROOT / "tests/cases/skipping.py", ROOT / "tests/test_gaps.py"}
    pattern = re.compile(r"pytest\.(skip|xfail|importorskip)\b|mark\.(skip|skipif|xfail)\b")
    for path in [*ROOT.glob("tests/**/*.py"), *ROOT.glob("designs/**/*.py"), ROOT / "conftest.py"]:
        if path not in allowed:
            assert not pattern.search(path.read_text()), path
