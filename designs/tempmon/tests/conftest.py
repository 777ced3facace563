import pytest

from bencheye import layout
from bencheye.block import load
from bencheye.xschem import netlist


@pytest.fixture(scope="session")
def tm():
    return load("tempmon")


@pytest.fixture(scope="session")
def design(tm):
    return tm.module("design")


@pytest.fixture(scope="session")
def sch_netlist(tm, tmp_path_factory):
    return netlist(tm.schematic, tmp_path_factory.mktemp("tempmon_sch"))


@pytest.fixture(scope="session")
def tech(design, sch_netlist, tmp_path_factory):
    """The technology benches and the block's operating point at tt (design.calibrate), once a test session."""
    return design.calibrate(tmp_path_factory.mktemp("tempmon_cal"), sch_netlist)


@pytest.fixture(scope="session")
def built(tm, tmp_path_factory):
    """The layout drawn, checked and extracted once per test session."""
    return layout.build(tm, tmp_path_factory.mktemp("tempmon_layout"))
