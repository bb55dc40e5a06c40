import pytest

from lift_charge import spice
from lift_charge.spice import SimulationError
from tests.fake_ngspice import failing_ngspice


def test_session_that_fails_to_start_leaves_no_process(tmp_path, monkeypatch):
    children = failing_ngspice(monkeypatch)
    with pytest.raises(SimulationError, match="no such model"):
        spice.Session("deck.sp", tmp_path / "deck.log")
    assert children[0].poll() is not None and children[0].returncode < 0
