"""The CML driver's planted faults, each on a copy (netlist or layout), each caught by the check named for
it; build/reports/cml_driver_faults.csv lists them."""

import pandas as pd

from bencheye import BUILD, faults, gaps

REPORT = BUILD / "reports" / "cml_driver_faults.csv"
EXPECTED = {  # fault -> the checks that must be seen failing
    "one termination halved (OUTP's fixed strips doubled)": "r_term swing",
    "tail a quarter of its width": "swing",
    "termination opened on OUTN (its fixed strips removed)": "rl r_term",
    "bias divider's top resistor doubled": "cm_drop power",
    "predriver loads at five times their resistance": "rise",
    "predriver unbalanced (RP1 at twice its resistance)": "dcd",
    "predriver bleeds removed": "device_limits",
    "OUTN shorted to VDD in layout": "lvs",
    "one spacing cut": "drc",
    "OUTP strap narrowed to 2 um": "em",
    "a net opened in layout (vdiv: its trunk cut between RA and RB)": "lvs",
}


def test_every_planted_fault_is_caught(cml, tmp_path):
    code = faults.main(["--block", "cml_driver", "--build", str(tmp_path), "--report", str(REPORT)])
    table = pd.read_csv(REPORT)
    assert list(table.fault) == list(EXPECTED)
    assert dict(zip(table.fault, table.expected_failed)) == EXPECTED, table.to_string()
    assert (table.caught == "yes").all(), table.to_string()
    circuit = table[table.fault.isin([f["name"] for f in cml.faults])]
    assert (circuit.corners_caught == "5/5").all(), circuit.to_string()
    # each of the specification's faults fails every check the specification says it must, or stands in
    # gaps.csv ("fault: <name>") with what it misses
    assert gaps.check_faults("cml_driver", faults.unmet(cml, table), faults.planted(table)) == []
    assert code == 0
