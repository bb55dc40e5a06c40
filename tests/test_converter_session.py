import pytest

from lift_charge import converter_session
from lift_charge.converter_session import Tolerances, run_attempts
from lift_charge.spice import SimulationError, TimestepError

ATTEMPTS = (Tolerances(12, 20e-9), Tolerances(1, 20e-9), Tolerances(1, 5e-9))


class FakeSession:
    """Records the commands of one ngspice and stalls its transient if told to."""

    def __init__(self, tolerances, stalls):
        self.tolerances = tolerances
        self.stalls = stalls
        self.commands = []
        self.closed = False

    def run(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.stalls:
            raise TimestepError("timestep too small")
        return []

    def close(self):
        self.closed = True


def sessions_stalling(count):
    started = []

    def start(tolerances, attempt):
        started.append(FakeSession(tolerances, attempt < count))
        return started[-1]

    return started, start


def test_a_trial_that_runs_through_is_not_retried():
    started, start = sessions_stalling(0)
    session = run_attempts(start, lambda session: session.run("reset"), 5.2e-6, ATTEMPTS)
    assert started == [session]
    assert session.commands == ["option xtrtol=12", "reset", "tran 1n 5.2e-06 0 2e-08 uic"]
    assert not session.closed


def test_a_stalled_trial_runs_again_in_a_fresh_ngspice_at_trtol_1():
    started, start = sessions_stalling(1)
    retries = []
    session = run_attempts(start, lambda session: None, 5.2e-6, ATTEMPTS, on_retry=lambda: retries.append(1))
    assert len(started) == 2 and started[0].closed and session is started[1]
    assert session.tolerances == Tolerances(1, 20e-9)
    assert session.commands[0] == "option xtrtol=1"
    assert retries == [1]


def test_a_second_stall_takes_the_finer_step():
    started, start = sessions_stalling(2)
    session = run_attempts(start, lambda session: None, 2.45e-6, ATTEMPTS)
    assert session.commands[-1] == "tran 1n 2.45e-06 0 5e-09 uic"


def test_a_third_stall_fails_and_closes_every_session():
    started, start = sessions_stalling(3)
    with pytest.raises(TimestepError):
        run_attempts(start, lambda session: None, 5.2e-6, ATTEMPTS)
    assert len(started) == 3 and all(session.closed for session in started)


def test_another_error_is_not_retried():
    started = []

    def start(tolerances, attempt):
        started.append(FakeSession(tolerances, False))
        return started[-1]

    def setup(session):
        raise SimulationError("Error: unknown parameter")

    with pytest.raises(SimulationError):
        run_attempts(start, setup, 5.2e-6, ATTEMPTS)
    assert len(started) == 1 and started[0].closed


def test_a_trial_deck_sets_its_parameters_last(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = converter_session.converter_deck("header.spice", "cells.spice", parameters=".param vd=0.001 trim_code=31")
    assert deck.index(".param vd=0.001 trim_code=31") > deck.index(".param fclk=4e6 trim_code=32")
    assert deck.rstrip().endswith(".end")


def test_concurrent_jobs_keep_their_order_and_raise_the_first_error():
    converter = object.__new__(converter_session.Converter)
    assert converter.concurrently(lambda: 1, lambda: 2, lambda: 3) == [1, 2, 3]

    def fails():
        raise SimulationError("stalled")

    with pytest.raises(SimulationError):
        converter.concurrently(lambda: 1, fails)
