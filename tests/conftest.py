import pytest

from bencheye import hand, layout


@pytest.fixture(scope="session")
def hand_sims(tmp_path_factory):
    """The short form of every Release 1a bench, simulated once per test session."""
    return hand.simulate(hand.SHORT, tmp_path_factory.mktemp("hand"))


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The layout drawn, checked and extracted once per test session (Releases 3a and 3b)."""
    return layout.build(tmp_path_factory.mktemp("layout"))
