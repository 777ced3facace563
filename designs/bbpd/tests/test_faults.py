"""The detector's planted faults, each on a copy (netlist or layout), each caught by the check named for
it: the specification's six and one for every other row (build/reports/bbpd_faults.csv lists them)."""

import pandas as pd

from bencheye import BUILD, faults, gaps

REPORT = BUILD / "reports" / "bbpd_faults.csv"
EXPECTED = {  # fault -> the checks that must be seen failing
    "regenerating pair removed from the sampling latch": "tau clk_q",
    "XORs' inputs swapped (UP and DN exchanged)": "pd_dead pd_mono max_rate",
    "XOR tails a quarter of their width": "swing",
    "preamplifier's input pair a sixteenth of its area": "offset",
    "every tail device doubled (m = 2)": "sens",
    "bias line shorted to VDD (every tail's gate at the supply)": "power",
    "clock buffer's shift resistor opened": "device_limits",
    "UPP shorted to VDD in layout": "lvs",
    "one spacing cut": "drc",
    "a net opened in layout (rp: its channel track cut between XRS and XUP)": "lvs",
}


def test_every_planted_fault_is_caught(bbpd, tmp_path):
    code = faults.main(["--block", "bbpd", "--build", str(tmp_path), "--report", str(REPORT)])
    table = pd.read_csv(REPORT)
    assert list(table.fault) == list(EXPECTED)
    assert dict(zip(table.fault, table.expected_failed)) == EXPECTED, table.to_string()
    assert (table.caught == "yes").all(), table.to_string()
    # each of the specification's faults fails every check the specification says it must, or stands in
    # gaps.csv ("fault: <name>") with what it misses
    assert gaps.check_faults("bbpd", faults.unmet(bbpd, table), faults.planted(table)) == []
    assert code == 0


def test_every_row_is_broken_by_some_fault(bbpd):
    """Each spec row but the area (held on the layout's box) has a planted fault it must catch."""
    broken = {key for f in bbpd.faults for key in f["expect"]}
    assert broken == set(bbpd.rows) - {"area"}
