"""`make release`: refused, naming every reason, while an item of the specification is not built, a
failing datasheet row has no line in gaps.csv, a listed figure lacks its analysis and three attempts,
or a datasheet is older than its block's sources; otherwise notes from the datasheets and a tag.
Tried on a clone of the repository and on a small repository of the toy block, each reason planted
just past (two attempts instead of three, one failing row without its line, one source committed
after the datasheet, the emptied list) beside its passing twin."""

import shutil
import subprocess

import pytest

from bencheye import ROOT, gaps, release
from bencheye.errors import BenchError

TOY = ROOT / "tests/cases/cs_amp"
HEADER = ",".join(gaps.COLUMNS) + "\n"
THREE = "1: load 13 to 6.5 kohm, 0.9 GHz, gain 3 dB; 2: 10 fF load, 1.1 GHz; 3: inductive peaking drawn, 4 GHz"
STANDING = f'cs_amp,bandwidth,>= 10,0.621 GHz at ff 1.98 V 125 C,one pole of 13 kohm and 20 fF sits near 0.7 GHz,"{THREE}"\n'


def git(root, *args):
    return subprocess.run(["git", *args], cwd=root, check=True, capture_output=True, text=True).stdout


def commit(root, message="change"):
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", message)


def identity(root):
    git(root, "config", "user.email", "ci@bench-eye")
    git(root, "config", "user.name", "bench-eye ci")


@pytest.fixture
def clone(tmp_path):
    subprocess.run(["git", "clone", "-q", str(ROOT), str(tmp_path / "clone")], check=True)
    identity(tmp_path / "clone")
    return tmp_path / "clone"


@pytest.fixture
def toy(tmp_path):
    """A repository of one block (the toy, whose bandwidth row fails) and a specification of its three
    rows over its own three corners; its bandwidth stands in gaps.csv with analysis and three attempts."""
    root = tmp_path / "toy"
    shutil.copytree(TOY, root / "designs/cs_amp", ignore=shutil.ignore_patterns("__pycache__"))
    spec = root / "docs/specification"
    spec.mkdir(parents=True)
    (spec / "limits.csv").write_text("block,key,figure,limit,unit,conditions\ncs_amp,current,supply current,<= 0.2,mA,x\n"
                                     "cs_amp,gain,low-frequency gain,>= 6,dB,x\ncs_amp,bandwidth,-3 dB bandwidth,>= 10,GHz,x\n")
    conditions = (ROOT / "docs/specification/conditions.csv").read_text()
    conditions = (conditions.replace("mos_corners,tt ff ss fs sf,", "mos_corners,tt ff ss,").replace("res_corners,nom low high,", "res_corners,nom,")
                  .replace("cap_corners,nom low high,", "cap_corners,nom,").replace("crossed_corners,45,", "crossed_corners,3,"))
    (spec / "conditions.csv").write_text(conditions)
    (spec / "faults.csv").write_text("block,fault,planted_in,must_fail\n")
    (root / "gaps.csv").write_text(HEADER + STANDING)
    toml = root / "designs/cs_amp/block.toml"
    toml.write_text(toml.read_text() + '\n[views]\ntestbench = "benches/user_tb.sch"   # a user\'s bench on the symbol\n')
    (root / "designs/cs_amp/benches/user_tb.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\n")
    git(root, "init", "-q")
    identity(root)
    commit(root, "toy")
    return root


def refused(root, *words):
    with pytest.raises(BenchError) as caught:
        release.release("0.0.1", root)
    text = str(caught.value)
    assert text.startswith("no release 0.0.1: (1) ")
    for w in words:
        assert w in text, text
    assert not (root / "releases").exists()
    return text


# ---------------------------------------------------------------- the repository as it is
def test_the_repository_is_refused_naming_each_reason(clone):
    text = refused(clone, "item(s) of the specification are not built: ", "bandgap block", "bandgap tempco",
                   "bandgap fault: the PTAT resistor halved", "cml_driver power (0 attempt(s))",
                   "stand without their analysis and 3 recorded attempts")
    assert "(2) " in text


def test_the_emptied_list_is_refused(clone):
    (clone / "gaps.csv").write_text(HEADER)
    refused(clone, "gaps.csv is empty while ", "cml_driver power fails pre-layout", "tempmon slope fails pre-layout",
            "item(s) of the specification are not built")


# ---------------------------------------------------------------- the toy repository: each reason alone
def test_a_figure_with_analysis_and_three_attempts_may_stand(toy):
    out = release.release("0.0.1", toy)
    text = out.read_text()
    assert "# bench-eye 0.0.1" in text and "cs_amp bandwidth (limit >= 10)" in text and THREE in text
    assert "| -3 dB bandwidth |" in text
    assert git(toy, "tag", "--list", "v0.0.1").strip() == "v0.0.1"
    with pytest.raises(BenchError, match="exists already"):
        release.release("0.0.1", toy)
    with pytest.raises(BenchError, match="VERSION must be x.y.z"):
        release.release("v1", toy)


def test_two_attempts_instead_of_three_are_refused(toy):
    (toy / "gaps.csv").write_text(HEADER + STANDING.replace("; 3: inductive peaking drawn, 4 GHz", ""))
    commit(toy)
    text = refused(toy, "1 figure(s) stand without their analysis and 3 recorded attempts: cs_amp bandwidth (2 attempt(s))")
    assert "(2) " not in text


def test_one_failing_row_without_its_line_is_refused(toy):
    sheet = toy / "designs/cs_amp/datasheet.md"
    lines = sheet.read_text().splitlines()
    k = next(i for i, line in enumerate(lines) if line.startswith("| low-frequency gain |"))
    lines[k] = lines[k].replace("| yes |", "| NO |")
    sheet.write_text("\n".join(lines) + "\n")
    commit(toy)
    text = refused(toy, "1 failing row(s) of the committed datasheets have no line in gaps.csv: cs_amp gain fails pre-layout (marked NO)")
    assert "(2) " not in text


def test_the_emptied_list_beside_a_failing_row_is_refused(toy):
    (toy / "gaps.csv").write_text(HEADER)
    commit(toy)
    text = refused(toy, "gaps.csv is empty while 1 row(s) fail in the committed datasheets: cs_amp bandwidth fails pre-layout")
    assert "(2) " not in text


def test_a_source_committed_after_the_datasheet_is_refused(toy):
    measure = toy / "designs/cs_amp/measure.py"
    measure.write_text(measure.read_text() + "\n# a later edit\n")
    text = refused(toy, "designs/cs_amp/datasheet.md (commit ", "is older than its sources: designs/cs_amp/measure.py changed and not committed")
    commit(toy)
    text = refused(toy, "designs/cs_amp/measure.py changed in 1 later commit(s)")
    assert "(2) " not in text


def test_a_test_a_fault_script_or_the_users_bench_committed_later_leaves_the_datasheet_current(toy):
    (toy / "designs/cs_amp/tests").mkdir(exist_ok=True)
    (toy / "designs/cs_amp/tests/test_more.py").write_text("def test_nothing_new():\n    assert True\n")
    (toy / "designs/cs_amp/layout/faults").mkdir(parents=True)
    (toy / "designs/cs_amp/layout/faults/open.tcl").write_text("# a planted fault\n")
    (toy / "designs/cs_amp/benches/user_tb.sch").write_text("v {xschem version=3.4.7 file_version=1.2}\nT {redrawn} 0 0 0 0 0.4 0.4 {}\n")
    commit(toy)
    assert release.refusals(toy) == []


def test_an_unbuilt_fault_is_refused(toy):
    (toy / "docs/specification/faults.csv").write_text("block,fault,planted_in,must_fail\ncs_amp,load resistor halved,netlist,gain\n")
    commit(toy)
    text = refused(toy, "1 item(s) of the specification are not built: cs_amp fault: load resistor halved")
    assert "(2) " not in text


def test_every_reason_at_once_is_named(toy):
    (toy / "gaps.csv").write_text(HEADER)
    (toy / "docs/specification/faults.csv").write_text("block,fault,planted_in,must_fail\ncs_amp,load resistor halved,netlist,gain\n")
    measure = toy / "designs/cs_amp/measure.py"
    measure.write_text(measure.read_text() + "\n# a later edit\n")
    text = refused(toy, "(1) 1 item(s) of the specification are not built", "(2) gaps.csv is empty while 1 row(s) fail",
                   "(3) 1 datasheet(s) are older than their sources")
