from pathlib import Path

import pytest

from lift_charge import converter_benches
from lift_charge.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

DECK = """wake: a deck
.include $ROOT/benches/converter_fixture.spice

vpd pd_src 0 pwl(0 {vddd} 10.6u {vddd} 10.601u 0)
.save v(pd_src)

.control
set wr_singlescale
tran 1n 23.5u 0 20n uic
wrdata converter.txt v(pd_src) v(DONE)
.endc
.end
"""


def test_deck_parts_known_answer():
    stimulus, stop, vectors = converter_benches.deck_parts(DECK)
    assert "vpd pd_src" in stimulus and ".save v(pd_src)" in stimulus
    assert ".control" not in stimulus and "tran" not in stimulus
    assert stop == pytest.approx(23.5e-6)
    assert vectors == ["v(pd_src)", "v(DONE)"]


@pytest.mark.parametrize("bench", ["wake", "supply_current"])
def test_the_benches_decks_are_read(bench):
    stimulus, stop, vectors = converter_benches.deck_parts((ROOT / "benches" / f"{bench}.sp").read_text())
    assert 20e-6 < stop < 30e-6
    assert "v(DONE)" in vectors and "vpd pd_src" in stimulus


@pytest.mark.parametrize("broken", [
    DECK.replace(".include $ROOT/benches/converter_fixture.spice", ""),
    DECK.replace("tran 1n 23.5u 0 20n uic", "tran 1n 23.5u"),
    DECK.replace("wrdata converter.txt", "wrdata other.txt"),
    DECK.replace(".endc\n", ""),
    DECK.replace("tran 1n 23.5u 0 20n uic", "tran 1n 23.5u 0 20n uic\ntran 1n 3u 0 20n uic"),
    DECK.replace("23.5u", "23.5x"),
])
def test_a_deck_out_of_form_fails(broken):
    with pytest.raises(MeasurementError):
        converter_benches.deck_parts(broken)


@pytest.mark.parametrize("text, value", [("23.5u", 23.5e-6), ("5.2e-6", 5.2e-6), ("12U", 12e-6), ("1m", 1e-3)])
def test_seconds(text, value):
    assert converter_benches.seconds(text) == pytest.approx(value)


def test_linearity_inputs_span_the_range_in_seven_steps():
    inputs = converter_benches.INPUTS
    assert len(inputs) == 8
    assert inputs[0] == pytest.approx(-0.45) and inputs[-1] == pytest.approx(0.45)
    assert inputs[1] - inputs[0] == pytest.approx(0.9 / 7)


def test_without_the_run_environment_it_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert converter_benches.main(["wake"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    assert converter_benches.main(["other"]) == 2


def test_another_clock_is_refused(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_FCLK", "8e6")
    assert converter_benches.main(["dc_linearity"]) == 1
    assert "4e+06 Hz" in capsys.readouterr().err


def test_the_fixture_s_own_tolerances_come_first():
    from lift_charge.converter_session import FIXTURE_ATTEMPTS
    assert FIXTURE_ATTEMPTS[0].trtol == 1 and FIXTURE_ATTEMPTS[-1].max_step < FIXTURE_ATTEMPTS[0].max_step
