"""The temperature monitor's planted faults, each on a copy (netlist or layout), each caught by the check named for it
(a netlist fault at every corner of the fault plan); build/reports/tempmon_faults.csv lists them."""

import pandas as pd

from bencheye import BUILD, faults, gaps

REPORT = BUILD / "reports" / "tempmon_faults.csv"
EXPECTED = {  # fault -> the rows that must be seen failing
    "ratio p changed 8 to 4 units": "slope trim_err raw_err",
    "bias resistor R1 doubled": "trim_err raw_err",
    "output legs unmatched (MB2 at half its length)": "raw_err slope",
    "leg cascode MAC removed (shorted)": "supply_sens",
    "start-up injector MS1 removed": "settle",
    "sink cascode MN5C shorted": "device_limits",
    "start-up resistor a hundredth (RSU 2 um)": "supply_current",
    "output legs six times as wide (MA, MB W 120 um)": "area",
    "a Q8 unit's emitter opened in layout": "lvs",
    "one spacing cut": "drc",
    "a net shorted in layout (vp to vn)": "lvs",
}


def test_every_planted_fault_is_caught(tm, tmp_path):
    code = faults.main(["--block", "tempmon", "--build", str(tmp_path), "--report", str(REPORT)])
    table = pd.read_csv(REPORT)
    assert list(table.fault) == list(EXPECTED)
    assert dict(zip(table.fault, table.expected_failed)) == EXPECTED, table.to_string()
    assert (table.caught == "yes").all(), table.to_string()
    circuit = table[table.fault.isin([f["name"] for f in tm.faults])]
    assert (circuit.corners_caught == "5/5").all(), circuit.to_string()
    # each of the specification's faults fails every check the specification says it must, or stands in
    # gaps.csv ("fault: <name>") with what it misses
    assert gaps.check_faults("tempmon", faults.unmet(tm, table), faults.planted(table)) == []
    assert code == 0
