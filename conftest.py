"""Nothing is skipped in bench-eye: a figure not yet met is carried in gaps.csv, a missing tool or
PDK is an error. A test that ends skipped or xfailed (whatever asked for it) fails the run."""

import pytest

NOT_RUN = []


def pytest_runtest_logreport(report):
    """Every test's reports, in the process that prints the summary (with pytest-xdist, the reports the
    workers send back as well as a worker's own)."""
    if report.skipped:
        NOT_RUN.append(f"{report.nodeid} ({'xfail' if hasattr(report, 'wasxfail') else 'skip'})")
    elif hasattr(report, "wasxfail"):
        NOT_RUN.append(f"{report.nodeid} (xpass)")


def pytest_sessionfinish(session, exitstatus):
    if NOT_RUN:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def pytest_terminal_summary(terminalreporter):
    if NOT_RUN:
        terminalreporter.write_line("bench-eye: tests may not be skipped or xfailed (carry a shortfall in gaps.csv):", red=True)
        for name in NOT_RUN:
            terminalreporter.write_line(f"  {name}", red=True)
