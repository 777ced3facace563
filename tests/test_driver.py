"""The ngspice driver refuses bad input loudly, naming the cause and the deck/log."""

import pytest

from bencheye import pdk
from bencheye.errors import BenchError
from bencheye.ngspice import FAILURE, Deck, problem_text, run_deck, run_decks
from bencheye import ROOT

CASES = ROOT / "tests/cases"


def deck(name, template="measures.spice.j2", corner="tt", **extra):
    return Deck(name, template, corner, {"extra": extra}, folder=CASES)


def test_scalar_is_read_back(tmp_path):
    run = run_deck(deck("ok"), tmp_path)
    assert run.scalar("half") == pytest.approx(0.5, rel=1e-9)


def test_pdk_root_unset(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT is not set"):
        run_deck(deck("nopdk"), tmp_path)


def test_pdk_root_wrong(monkeypatch, tmp_path):
    """A PDK_ROOT that holds another kit (the made-up `nokit`) and not sky130A is refused by name."""
    (tmp_path / "nokit/libs.tech/combined").mkdir(parents=True)
    (tmp_path / "nokit/libs.tech/combined/sky130.lib.spice").write_text("* not the kit\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BenchError, match=f"PDK_ROOT={tmp_path} holds no sky130A folder"):
        pdk.model_lib()


def test_ngspice_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="ngspice not found"):
        run_deck(deck("nongspice"), tmp_path)


def test_unknown_corner(tmp_path):
    with pytest.raises(BenchError, match="unknown model corner 'typical'"):
        run_deck(deck("badcorner", corner="typical"), tmp_path)


def test_no_convergence_names_deck_and_log(tmp_path):
    with pytest.raises(BenchError, match=r"did not converge.*deck .*deck\.spice, log .*ngspice\.log"):
        run_deck(deck("nonconverge", template="nonconverge.spice.j2"), tmp_path)


AIDS_TO_SOURCE = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: singular matrix:  check node x1.vdiv

"""
STEPPING = AIDS_TO_SOURCE + "Note: Source stepping completed\n"


def test_a_singular_matrix_inside_a_completed_stepping_is_no_failure():
    """Source stepping that meets a singular matrix on its way and completes found the operating point;
    one that does not complete, or a singular matrix outside stepping, still fails the deck."""
    assert not FAILURE.search(problem_text("", STEPPING))
    assert FAILURE.search(problem_text("", STEPPING.replace("Note: Source stepping completed", "Warning: source stepping failed")))
    assert FAILURE.search(problem_text("", "Warning: singular matrix:  check node a\n"))
    assert FAILURE.search(problem_text("", STEPPING + "Warning: singular matrix:  check node b\n"))


def test_missing_measurement(tmp_path):
    run = run_deck(deck("missing"), tmp_path)
    with pytest.raises(BenchError, match="measurement 'gain' missing.*ngspice.log"):
        run.scalar("gain")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_measurement_not_finite(tmp_path, value):
    run = run_deck(deck("notfinite", gain=value), tmp_path)
    with pytest.raises(BenchError, match="'gain' is not finite"):
        run.scalar("gain")


def test_missing_sweep_file(tmp_path):
    run = run_deck(deck("nosweep"), tmp_path)
    with pytest.raises(BenchError, match="sweep 'ac' missing"):
        run.table("ac")


def test_template_needs_every_value(tmp_path):
    with pytest.raises(BenchError, match="needs a value"):
        run_deck(Deck("novalue", "measures.spice.j2", "tt", {}, folder=CASES), tmp_path)


def test_decks_run_in_parallel_and_apart(tmp_path):
    runs = run_decks([deck(f"d{k}", k=k) for k in range(4)], tmp_path)
    assert [runs[f"d{k}"].scalar("k") for k in range(4)] == [0, 1, 2, 3]


def test_duplicate_deck_names(tmp_path):
    with pytest.raises(BenchError, match="unique"):
        run_decks([deck("same"), deck("same")], tmp_path)


OPTRAN_ERR = AIDS_TO_SOURCE + """Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""


def test_a_singular_matrix_before_a_successful_transient_op_is_no_failure():
    """Every aid failed (one on a singular matrix), then the transient operating point succeeded (ngspice
    45's optran, as an extracted netlist at ff, 1.98 V, -40 C met it): the deck found its operating point.
    Without that success, or with an error inside the span, the deck still fails."""
    assert not FAILURE.search(problem_text("", OPTRAN_ERR))
    assert FAILURE.search(problem_text("", OPTRAN_ERR.replace("finished successfully", "failed")))
    assert FAILURE.search(problem_text("", OPTRAN_ERR.replace("Note: Transient op started\n",
                                                              "Error: simulation(s) aborted\nNote: Transient op started\n")))
