"""Every planted fault of the CTLE, each on a copy (netlist or layout), each caught by the
check named for it; build/reports/faults.csv lists them with caught yes/no."""

import pandas as pd

from bencheye import BUILD, faults, gaps

REPORT = BUILD / "reports" / "ctle_faults.csv"
EXPECTED = {  # fault -> the checks that must be seen failing
    "degeneration resistor halved": "dc_gain",
    "Vittoz resistor doubled": "current",
    "input pair a quarter of its area": "offset_sigma",
    "start-up device removed": "startup",
    "peaking capacitor shorted": "eye_h eye_v",
    "tail bias starved (mirror output a tenth)": "eye_h eye_v icm",
    "start-up clamp removed (MS2 taken out)": "device_limits",
    "MiM opened in layout": "lvs peaking",
    "one spacing cut": "drc",
    "a net shorted in layout (OUTN to VDD)": "lvs",
    "guard ring removed": "guard_ring",
}


def test_every_planted_fault_is_caught(ctle, tmp_path):
    code = faults.main(["--block", "ctle", "--build", str(tmp_path), "--report", str(REPORT)])
    table = pd.read_csv(REPORT)
    assert list(table.fault) == list(EXPECTED)
    assert dict(zip(table.fault, table.expected_failed)) == EXPECTED, table.to_string()
    assert (table.caught == "yes").all(), table.to_string()
    circuit = table[table.fault.isin([f["name"] for f in ctle.faults])]
    assert (circuit.corners_caught == "5/5").all(), circuit.to_string()  # at every corner of the short plan
    # each of the specification's faults fails every check the specification says it must, or stands in
    # gaps.csv ("fault: <name>") with what it misses
    assert gaps.check_faults("ctle", faults.unmet(ctle, table), faults.planted(table)) == []
    assert code == 0
