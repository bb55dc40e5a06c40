import pytest

from lift_charge import converter_session
from lift_charge.spice import TimestepError


class FakeSession:
    """Records the commands and stalls the first transients it is given."""

    def __init__(self, stalls):
        self.stalls = stalls
        self.commands = []

    def run(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.stalls:
            self.stalls -= 1
            raise TimestepError("timestep too small")
        return []


def converter_with(session):
    converter = object.__new__(converter_session.Converter)
    converter.session = session
    converter.retries = 0
    return converter


def test_a_trial_that_runs_through_is_not_retried():
    session = FakeSession(0)
    converter_with(session).transient(5.2e-6)
    assert session.commands == ["tran 1n 5.2e-06 0 20n uic"]


def test_a_stalled_trial_runs_again_at_trtol_1_and_trtol_7_comes_back():
    session = FakeSession(1)
    converter = converter_with(session)
    converter.transient(5.2e-6)
    assert converter.retries == 1
    assert session.commands == ["tran 1n 5.2e-06 0 20n uic", "option xtrtol=1", "tran 1n 5.2e-06 0 20n uic",
                                "option xtrtol=7"]


def test_a_second_stall_takes_the_finer_step():
    session = FakeSession(2)
    converter_with(session).transient(2.45e-6)
    assert session.commands[-2:] == ["tran 1n 2.45e-06 0 5n uic", "option xtrtol=7"]


def test_a_third_stall_fails_and_still_restores_trtol_7():
    session = FakeSession(3)
    with pytest.raises(TimestepError):
        converter_with(session).transient(5.2e-6)
    assert session.commands[-1] == "option xtrtol=7"
