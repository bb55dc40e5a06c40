import math
import subprocess
import sys
import threading

import numpy as np
import pytest

from lift_charge import block_params
from lift_charge.block_params import (
    OVERDRIVES, POLARITY, TRIP_FIRST, TRIP_RESOLUTION, ParameterError, Processes, Trials, decision_of, fit_delay,
    fit_track, peel, residues, rising_after, run_decks, trim_bracket, values_of, window_mean,
)
from lift_charge.msb_dnl import transition
from lift_charge.spice import SimulationError, TimestepError
from tests.fake_ngspice import failing_ngspice

# unequal weights with a light MSB and a heavy C0, relative to C_H
CAPACITANCES = [0.00104, 0.00197, 0.00392, 0.00790, 0.01571, 0.03152, 0.06288, 0.12590, 0.25050]
CHARGES = [0.00103, 0.00199, 0.00394, 0.00786, 0.01577, 0.03147, 0.06295, 0.12581, 0.25110]


def sequence(held, capacitances=CAPACITANCES, charges=CHARGES, polarity=POLARITY):
    """Residues r_0 to r_9 by eq. 2, capacitor 8 first."""
    values = [held]
    shared, signed = 0.0, 0.0
    for capacitor in range(8, -1, -1):
        shared += capacitances[capacitor]
        signed += (1 if polarity[capacitor] else -1) * charges[capacitor]
        values.append((held - signed) / (1 + shared))
    return values


def test_peel_known_weights():
    capacitances, charges = peel(sequence(0.0012), sequence(0.2511))
    assert capacitances == pytest.approx(CAPACITANCES, rel=1e-9)
    assert charges == pytest.approx(CHARGES, rel=1e-9)


def test_peel_inputs_in_either_order():
    forward = peel(sequence(-0.003), sequence(0.26))
    backward = peel(sequence(0.26), sequence(-0.003))
    assert forward[0] == pytest.approx(backward[0], rel=1e-9)
    assert forward[1] == pytest.approx(backward[1], rel=1e-9)
    assert forward[1] == pytest.approx(CHARGES, rel=1e-9)


def test_peel_catches_doubled_hold_capacitance():
    # Halved ratios, as with C_H twice as large, must not read as the same weights.
    doubled = peel(sequence(0.0, [c / 2 for c in CAPACITANCES], [q / 2 for q in CHARGES]),
                   sequence(0.25, [c / 2 for c in CAPACITANCES], [q / 2 for q in CHARGES]))
    assert doubled[0][8] == pytest.approx(CAPACITANCES[8] / 2, rel=1e-9)
    assert doubled[1][8] == pytest.approx(CHARGES[8] / 2, rel=1e-9)


def test_peel_swapped_polarity_fails():
    wrong = list(POLARITY)
    wrong[7] = 1 - wrong[7]
    with pytest.raises(ParameterError, match="capacitor 7"):
        peel(sequence(0.0), sequence(0.25), polarity=wrong)


@pytest.mark.parametrize("zero, step", [
    (sequence(0.1), sequence(0.1)),
    (sequence(0.0)[:9], sequence(0.25)),
    (sequence(0.0)[:5] + [math.nan] + sequence(0.0)[6:], sequence(0.25)),
])
def test_peel_bad_residues_fail(zero, step):
    with pytest.raises(ParameterError):
        peel(zero, step)


def test_peel_growing_difference_fails():
    # a residue difference larger than the held one needs a negative capacitance
    step = sequence(0.25)
    step[3] = sequence(0.0)[3] + 0.3
    with pytest.raises(ParameterError, match="decision 3"):
        peel(sequence(0.0), step)


def sine_samples(count=16, amplitude=0.5, rate=250e3):
    period = 1 / (16 * rate)
    frequency = rate * 7 / 16
    moments = (8 * np.arange(1, count + 1) + 4) * period
    omega = 2 * math.pi * frequency
    return amplitude * np.sin(omega * moments), amplitude * omega * np.cos(omega * moments)


TRACK = {"track_offset": 0.4e-3, "track_gain_error": -0.006, "track_cubic": 0.012,
         "track_delay": 3.1e-9, "track_delay_square": -0.8e-9}


def held_by_model(vin, slope, track=TRACK):
    return (track["track_offset"] + (1 + track["track_gain_error"]) * vin + track["track_cubic"] * vin ** 3
            - (track["track_delay"] + track["track_delay_square"] * vin ** 2) * slope)


def test_track_fit_known_coefficients():
    vin, slope = sine_samples()
    fitted, residual = fit_track(vin, slope, held_by_model(vin, slope))
    for name, value in TRACK.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-15), name
    assert residual < 1e-12


def test_track_fit_sign_of_delay():
    vin, slope = sine_samples()
    late = dict(TRACK, track_delay=-TRACK["track_delay"])
    fitted, _ = fit_track(vin, slope, held_by_model(vin, slope, late))
    assert fitted["track_delay"] == pytest.approx(-3.1e-9, rel=1e-6)


def test_track_fit_residual_of_second_harmonic():
    vin, slope = sine_samples()
    extra = 1e-4 * (2 * (vin / 0.5) ** 2 - 1)
    _, residual = fit_track(vin, slope, held_by_model(vin, slope) + extra)
    assert residual == pytest.approx(1e-4 / math.sqrt(2), rel=0.05)


def test_track_fit_too_few_or_degenerate_samples_fail():
    vin, slope = sine_samples(count=6)
    with pytest.raises(ParameterError):
        fit_track(vin, slope, held_by_model(vin, slope))
    constant = np.full(16, 0.2)
    with pytest.raises(ParameterError):
        fit_track(constant, np.zeros(16), constant)
    vin, slope = sine_samples()
    held = held_by_model(vin, slope)
    held[4] = math.nan
    with pytest.raises(ParameterError):
        fit_track(vin, slope, held)


def test_delay_fit_known_coefficients():
    overdrives = np.array(OVERDRIVES)
    delays = 11.3e-9 + 0.42e-9 * np.log(1e-3 / np.abs(overdrives))
    delay, regeneration = fit_delay(overdrives, delays)
    assert delay == pytest.approx(11.3e-9, rel=1e-9)
    assert regeneration == pytest.approx(0.42e-9, rel=1e-9)


def test_delay_fit_bad_input_fails():
    with pytest.raises(ParameterError):
        fit_delay([1e-3, -1e-3], [11e-9, 11e-9])
    with pytest.raises(ParameterError):
        fit_delay([1e-4, 1e-3], [12e-9, -11e-9])
    with pytest.raises(ParameterError):
        fit_delay([1e-4, 1e-3, 1e-2], [12e-9, 11e-9])


def test_window_mean_and_residues():
    period = 250e-9
    time = np.linspace(0, 2 * 16 * period, 20001)
    vpn = 0.1 + 0.02 * np.floor(time / period)
    found = residues(time, vpn, period, 1)
    # held flat within each period, so each window reads its period's level
    expected = [0.1 + 0.02 * (16 + 4 + decision) for decision in range(10)]
    assert found == pytest.approx(expected, abs=1e-4)
    ramp = window_mean(time, 2 * time, 1e-6, 2e-6)
    assert ramp == pytest.approx(3e-6, rel=1e-9)
    with pytest.raises(ParameterError):
        window_mean(time, vpn, time[-1] - 1e-9, time[-1] + 1e-9)


def test_rising_output_after_the_edge():
    time = np.linspace(0, 32e-9, 3201)
    outp = np.where(time < 14.2e-9, 0.0, 1.2)
    outp[time < 1e-9] = 1.2
    # the glitch before the edge is not a decision
    assert rising_after(time, outp, 0.6, 2e-9, 32e-9) == pytest.approx(14.2e-9, abs=0.02e-9)
    with pytest.raises(ParameterError):
        rising_after(time, np.zeros_like(time), 0.6, 2e-9, 32e-9)


def levels(set_end=0.0, clear_end=0.0, outp_end=0.0, outn_end=1.2):
    return {"set_end": set_end, "clear_end": clear_end, "outp_end": outp_end, "outn_end": outn_end}


def test_decision_of_either_side():
    assert decision_of(levels(set_end=1.15, outp_end=1.05, outn_end=1.2), 1.2) is True
    assert decision_of(levels(clear_end=1.15, outp_end=0.0, outn_end=1.2), 1.2) is False
    # OUTP held high from before, OUTN rising
    assert decision_of(levels(clear_end=1.1, outp_end=1.2, outn_end=1.0), 1.2) is False


@pytest.mark.parametrize("found", [
    levels(),
    levels(set_end=1.2, clear_end=1.2, outp_end=1.2),
    levels(set_end=0.9, outp_end=1.2),
    levels(set_end=1.2, outp_end=0.3),
    levels(clear_end=1.2, outn_end=0.5),
    {"set_end": 1.2, "outp_end": 1.2},
])
def test_decision_of_garbled_levels_fails(found):
    with pytest.raises(SimulationError):
        decision_of(found, 1.2)


class StoppingSession:
    """Answers like ngspice: the tran ends at a stop or with an error, then the levels."""

    def __init__(self, outcome, found):
        self.outcome, self.found, self.commands = outcome, found, []

    def run(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.outcome is not None:
            outcome, self.outcome = self.outcome, None
            raise outcome
        return []

    def values(self, text):
        self.commands.append(text)
        return self.found


def test_trial_stopped_at_its_decision():
    session = StoppingSession(SimulationError("tran simulation interrupted (after: tran 2e-10 3.2e-08 0 2e-10)"),
                              levels(set_end=1.19, outp_end=1.0))
    trials = Trials(session, 1.2)
    assert trials.decides_high(-18.1e-3, 0) is True
    assert sum(command.startswith("stop when") for command in session.commands) == 1
    assert trials.count == 1 and trials.retries == 0


def test_trial_that_stalls_is_run_again_finer():
    session = StoppingSession(TimestepError("timestep too small (after: tran)"), levels(clear_end=1.19))
    trials = Trials(session, 1.2)
    assert trials.decides_high(-18.1e-3, 0) is False
    assert trials.retries == 1
    retry = [command for command in session.commands if command.startswith("tran")][-1]
    assert retry == f"tran 5e-11 {block_params.TRIP_STOP:g} 0 5e-11"


class RecordingSession(StoppingSession):
    """Also writes the outputs of a decision that rises at rise on the given side."""

    def __init__(self, found, rise, side):
        super().__init__(SimulationError("tran simulation interrupted (after: tran)"), found)
        self.rise, self.side = rise, side

    def run(self, text):
        if text.startswith("wrdata"):
            time = np.linspace(0, self.rise + 1e-9, 400)
            rising = np.clip((time - self.rise) / 0.2e-9 + 0.5, 0, 1) * 1.2
            outp, outn = (rising, np.full_like(time, 1.2)) if self.side == "outp" else (np.full_like(time, 1.2), rising)
            with open(text.split()[1], "w") as handle:
                handle.write("time v(outp) v(outn)\n")
                for row in zip(time, outp, outn):
                    handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            return []
        return super().run(text)


@pytest.mark.parametrize("side", ["outp", "outn"])
def test_delay_of_a_trial_from_the_clock_edge(tmp_path, side):
    if side == "outp":
        found = levels(set_end=1.2, outp_end=1.1)
    else:
        found = levels(clear_end=1.2, outp_end=1.2, outn_end=1.1)
    session = RecordingSession(found, block_params.TRIP_EDGE + 12.7e-9, side)
    delay = Trials(session, 1.2).delay(-18.0e-3, 32, side == "outp", tmp_path / "delay.txt")
    assert delay == pytest.approx(12.7e-9, abs=0.01e-9)


def test_delay_against_its_overdrive_fails(tmp_path):
    session = RecordingSession(levels(clear_end=1.2), 12.7e-9, "outn")
    with pytest.raises(SimulationError, match="against its overdrive"):
        Trials(session, 1.2).delay(-17.9e-3, 32, True, tmp_path / "delay.txt")


def test_trial_with_an_error_fails():
    session = StoppingSession(SimulationError("Error: no such vector xcmp.set (after: tran)"), levels(set_end=1.2))
    with pytest.raises(SimulationError, match="no such vector"):
        Trials(session, 1.2).decides_high(0.0, 32)


def test_values_of_reads_and_fails():
    lines = ["latch_vth_v = 0.41", "integration_ns = 5.1", "input_noise_mv = 0.0522"]
    found = values_of(lines, ["input_noise_mv", "integration_ns"])
    assert found["input_noise_mv"] == pytest.approx(0.0522)
    with pytest.raises(SimulationError):
        values_of(lines[:2] + ["operating point off by 0.02 V in the tail"], ["input_noise_mv"])
    with pytest.raises(SimulationError):
        values_of(["input_noise_mv = 0.0522 mV"], ["input_noise_mv"])
    with pytest.raises(SimulationError):
        values_of(["input_noise_mv = nan"], ["input_noise_mv"])
    with pytest.raises(SimulationError):
        values_of(lines + ["Error: no such vector xcmp.dip"], ["input_noise_mv"])


def test_noise_run_that_fails(tmp_path, monkeypatch):
    class Finished:
        returncode = 1

        def __init__(self, *arguments, **options):
            pass

        def communicate(self):
            return "input_noise_mv = 0.05\nintegration_ns = 5.1\n", "ngspice stopped\n"

        def poll(self):
            return self.returncode

    monkeypatch.setattr(block_params, "compose", lambda *arguments: "deck\n")
    monkeypatch.setattr(block_params.subprocess, "Popen", Finished)
    blocks = block_params.Blocks(tmp_path, "header", "netlist", 1.2)
    with pytest.raises(SimulationError, match="exited with 1"):
        blocks.noise()


# decks side by side

def sleeper(processes):
    """A child that would run for a minute unless it is killed."""
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    processes.add(process)
    return process


def test_decks_return_in_order():
    assert run_decks([lambda processes: "sharing", lambda processes: 2, lambda processes: None]) == ["sharing", 2, None]


def test_failing_deck_kills_the_others():
    started = threading.Event()
    children = []

    def long_deck(processes):
        children.append(sleeper(processes))
        started.set()
        if children[0].wait() != 0:
            raise SimulationError("ngspice stopped during: tran")
        return "finished"

    def failing_deck(processes):
        started.wait()
        raise ParameterError("capacitor 3: capacitance -0.1")

    with pytest.raises(ParameterError, match="capacitor 3"):
        run_decks([long_deck, failing_deck])
    assert children[0].returncode is not None and children[0].returncode < 0


def test_deck_started_after_a_failure_is_killed():
    processes = Processes()
    processes.stop()
    child = sleeper(processes)
    assert child.wait() < 0


def test_session_that_fails_to_start_is_killed(tmp_path, monkeypatch):
    children = failing_ngspice(monkeypatch)
    with pytest.raises(SimulationError, match="no such model"):
        run_decks([lambda processes: block_params.DeckSession("deck.sp", tmp_path / "deck.log", processes)])
    assert children[0].poll() is not None and children[0].returncode < 0


def test_main_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDDD": "1.2",
                        "PDK_ROOT": str(tmp_path), "PATH": str(tmp_path)}.items():
        monkeypatch.setenv(name, value)
    assert block_params.main(["--out", str(tmp_path / "out")]) == 1
    assert "error" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("parameters_*.txt"))


def test_main_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert block_params.main([]) == 1


# trip brackets

def test_first_trim_bracket_from_the_offset():
    low, high = trim_bracket(-18.9e-3, [])
    assert 0.5 * (low + high) == pytest.approx(-18.9e-3 + 0.6e-3, abs=1e-9)
    assert high - low == pytest.approx(2 * (0.15e-3 + 0.02 * 0.6e-3), rel=1e-9)


def test_later_trim_brackets_double_the_bit_below():
    low, high = trim_bracket(-18.1e-3, [0.60e-3, 1.19e-3, 2.35e-3, 4.68e-3, 9.22e-3])
    assert 0.5 * (low + high) == pytest.approx(-18.1e-3 + 18.44e-3, abs=1e-9)
    assert high - low == pytest.approx(2 * (0.15e-3 + 0.02 * 18.44e-3), rel=1e-9)


@pytest.mark.parametrize("ratio", [1.96, 2.02])
def test_trim_brackets_hold_a_comparator_off_binary(ratio):
    # offset and steps of tt, each bit ratio times the one below, none missed
    offset, trials = -18.116e-3, []
    steps = [0.6026e-3 * ratio ** bit for bit in range(6)]
    found = []
    for step in steps:
        trip = offset + step
        count = [0]

        def decides_high(vd):
            count[0] += 1
            return vd >= trip

        low, high = trim_bracket(offset, found)
        found.append(transition(decides_high, low, high, resolution=TRIP_RESOLUTION) - offset)
        trials.append(count[0])
        assert low < trip < high
    assert found == pytest.approx(steps, abs=TRIP_RESOLUTION)
    assert max(trials) <= 7


def test_first_bracket_takes_eleven_trials():
    trip = -17.3e-3
    count = [0]

    def decides_high(vd):
        count[0] += 1
        return vd >= trip

    assert transition(decides_high, *TRIP_FIRST, resolution=TRIP_RESOLUTION) == pytest.approx(trip, abs=1e-5)
    assert count[0] == 11


# decks that a bench leaves out

def fake_decks(monkeypatch, calls):
    def sharing(self, rates, processes=None):
        calls.append("sharing")
        track = {name: 0.0 for name in ("track_offset", "track_gain_error", "track_cubic", "track_delay",
                                         "track_delay_square")}
        return {rate: (list(CAPACITANCES), list(CHARGES), track, 1e-6) for rate in rates}

    def comparator(self, processes=None, delays=True):
        calls.append(f"comparator delays={delays}")
        measured = [12.7e-9, 12.4e-9, 11.8e-9, 11.4e-9, 10.8e-9, 10.4e-9]
        return -18.1e-3, [0.587e-3 * 2 ** bit for bit in range(6)], (measured, (11.6e-9, 0.42e-9)) if delays \
            else ([], (0.0, 0.0))

    def noise(self, processes=None):
        calls.append("noise")
        return 52e-6

    monkeypatch.setattr(block_params.Blocks, "sharing", sharing)
    monkeypatch.setattr(block_params.Blocks, "comparator", comparator)
    monkeypatch.setattr(block_params.Blocks, "noise", noise)


def test_every_deck_by_default(tmp_path, monkeypatch):
    calls = []
    fake_decks(monkeypatch, calls)
    parameters, figures = block_params.measure_blocks(tmp_path, (250e3, 500e3), "header", "netlist", 1.2)
    assert sorted(calls) == ["comparator delays=True", "noise", "sharing"]
    assert parameters[500e3]["comparator_noise"] == pytest.approx(52e-6)
    assert parameters[250e3]["comparator_delay"] == pytest.approx(11.6e-9)
    assert figures["decision_outn_10000uv_ns"] == pytest.approx(10.4)


def test_noise_and_delays_left_out(tmp_path, monkeypatch):
    calls = []
    fake_decks(monkeypatch, calls)
    parameters, figures = block_params.measure_blocks(tmp_path, (250e3,), "header", "netlist", 1.2,
                                                      noise=False, delays=False)
    assert sorted(calls) == ["comparator delays=False", "sharing"]
    values = parameters[250e3]
    assert values["comparator_noise"] == values["comparator_delay"] == values["comparator_regeneration"] == 0.0
    assert values["comparator_trim_step_5"] == pytest.approx(0.587e-3 * 32)
    assert "comparator_noise_mv" not in figures and "comparator_delay_ns" not in figures
