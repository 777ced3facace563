import pytest

from bencheye import layout
from bencheye.block import load


@pytest.fixture(scope="session")
def bbpd():
    return load("bbpd")


@pytest.fixture(scope="session")
def built(bbpd, tmp_path_factory):
    """The layout drawn, checked and extracted once per test session."""
    return layout.build(bbpd, tmp_path_factory.mktemp("bbpd_layout"))
