import pytest

from bencheye import hand


@pytest.fixture(scope="session")
def hand_sims(tmp_path_factory):
    """The short form of every lecture-relation bench, simulated once per test session."""
    return hand.simulate(hand.SHORT, tmp_path_factory.mktemp("hand"))
