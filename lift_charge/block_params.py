"""Parameters of the real-number model from block runs on the transistors.

Every deck holds the analog core in the order of sar_adc, so a mismatch sample
here draws the same devices as the same sample of the whole converter. The DAC
and the track-and-hold are run at each conversion rate, and the comparator
once, since its trip points, noise and delay do not depend on the clock.
"""

import argparse
import math
import os
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lift_charge.measure import MeasurementError, column, crossings, read_wrdata
from lift_charge.model import CAPACITORS, TRIM_BITS, alpha_of, write_parameters
from lift_charge.msb_dnl import transition
from lift_charge.spice import ERROR_PATTERN, VALUE_PATTERN, Session, SimulationError, TimestepError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

RATES = (250e3, 500e3)
CYCLES = 16
VREF = 1.0

# sharing sequences
# POL of capacitors 0 to 8, the decisions of an ideal converter at +0.125 V,
# so that the residues of both inputs stay within +-0.15 V.
POLARITY = (1, 1, 1, 1, 1, 1, 0, 0, 1)
STEP_INPUT = 0.25
RESIDUE_WINDOW = 10e-9

# track-and-hold: 16 samples of a full-scale sine at 7/16 of the rate, after
# one that settles, in conversions shortened to 8 clock periods. With 12, the
# fitted held error moved by up to 0.12 LSB at ss_cold and 500 kS/s.
SINE_AMPLITUDE = 0.5
SINE_SAMPLES = 16
SINE_FREQUENCY = 7 / 16
SINE_LENGTH = 8
# The held runs take a maximum step of 16% of a clock period, 20 ns at
# 500 kS/s as before and 40 ns at 250 kS/s. 25 ns at 500 kS/s moved the fitted
# cubic term by 6%, and 100 ns bent the fit.
HELD_STEP = 0.16

DECKS = ("sharing", "comparator", "noise")

# comparator
TRIP_RESOLUTION = 10e-6
# The first bracket is 20.4 mV wide, just under 2048 resolutions, so it
# takes 11 trials (22 mV took 12). TRIM = 0 sat between -20.6 and -14.9 mV
# at the three corners. A bank that puts it outside costs a widening, and
# every later bracket follows the trip points already found.
TRIP_FIRST = (-0.0284, -0.008)
# One decision a trial, from reset at a clock edge 0.5 ns into the run (the
# deck's edge), so that the run spends its points on the decision. The
# maximum step is fixed at 0.2 ns: with the default of 1 ns the step sizes
# followed the input, and the decision flipped back and forth over about
# 15 uV around the trip point.
TRIP_EDGE = 0.5e-9
TRIP_STOP = 30.5e-9
TRIP_STEP = 0.2e-9
# A trial stops once the latch and its output have both passed this fraction
# of the supply on the deciding side.
DECIDED = 0.8
# Over 27 earlier block runs (three samples and the nominal run at each of
# tt, ss_cold and ff_hot, some twice), the guesses of trim_bracket missed by
# up to 0.14 mV on bits 0 to 3, 0.28 mV on bit 4 and 0.34 mV on bit 5. A
# bracket that misses costs about 7 more trials.
TRIP_MARGIN = 0.15e-3
TRIP_MARGIN_PART = 0.02
# Overdrives of the delay trials, from the trip point at TRIM = 32. Each
# starts with the output latch on the other side, so that every delay is a
# rising OUTP or OUTN.
OVERDRIVES = (0.1e-3, -0.1e-3, 1e-3, -1e-3, 10e-3, -10e-3)
DELAY_REFERENCE = 1e-3


class ParameterError(MeasurementError):
    pass


# arithmetic

def peel(zero, step, polarity=POLARITY):
    """Capacitance and charge of each DAC capacitor, relative to C_H, from residues.

    zero and step hold the residues r_0 to r_9 read before each decision of
    two sharing sequences with the same POL, at two inputs. Capacitor 9 - i
    joins before decision i. With S the shared capacitance and Q the signed
    shared charge, r_i = (r_0 - Q_i) / (1 + S_i), so the input difference
    shrinks as 1 / (1 + S_i) and gives S_i, and then Q_i = r_0 - r_i (1 + S_i).
    """
    zero = [float(value) for value in zero]
    step = [float(value) for value in step]
    if len(zero) != CAPACITORS + 1 or len(step) != CAPACITORS + 1:
        raise ParameterError(f"expected {CAPACITORS + 1} residues of each sequence, found {len(zero)} and {len(step)}")
    if not all(math.isfinite(value) for value in zero + step):
        raise ParameterError("residue that is not finite")
    difference = step[0] - zero[0]
    if difference == 0:
        raise ParameterError("the two held inputs are equal")

    capacitances, charges = [0.0] * CAPACITORS, [0.0] * CAPACITORS
    shared, signed = 0.0, 0.0
    for decision in range(1, CAPACITORS + 1):
        capacitor = CAPACITORS - decision
        ratio = (step[decision] - zero[decision]) / difference
        if not 0 < ratio <= 1:
            raise ParameterError(f"residue difference before decision {decision} is {ratio:.4g} of the held one")
        total = 1 / ratio - 1
        total_signed = zero[0] - zero[decision] * (1 + total)
        sign = 1 if polarity[capacitor] else -1
        capacitances[capacitor] = total - shared
        charges[capacitor] = sign * (total_signed - signed)
        if capacitances[capacitor] <= 0 or charges[capacitor] <= 0:
            raise ParameterError(f"capacitor {capacitor}: capacitance {capacitances[capacitor]:.4g}, "
                                 f"charge {charges[capacitor]:.4g} V, both must be positive")
        shared, signed = total, total_signed
    return capacitances, charges


def fit_track(vin, slope, held):
    """Least-squares fit of the model's held value, and the rms of what is left.

    held = offset + (1 + gain_error) vin + cubic vin^3 - (delay + delay_square vin^2) slope
    """
    vin, slope, held = (np.asarray(values, dtype=float) for values in (vin, slope, held))
    if not (vin.shape == slope.shape == held.shape) or vin.ndim != 1:
        raise ParameterError("track-and-hold samples of unequal length")
    if len(vin) < 8:
        raise ParameterError(f"{len(vin)} track-and-hold samples, at least 8 needed")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(held))):
        raise ParameterError("track-and-hold sample that is not finite")
    basis = np.column_stack([np.ones_like(vin), vin, vin ** 3, -slope, -vin ** 2 * slope])
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(basis / scale) < basis.shape[1]:
        raise ParameterError("track-and-hold samples do not separate the five terms")
    solution, *_ = np.linalg.lstsq(basis / scale, held - vin, rcond=None)
    solution = solution / scale
    residual = held - vin - basis @ solution
    names = ("track_offset", "track_gain_error", "track_cubic", "track_delay", "track_delay_square")
    return dict(zip(names, (float(value) for value in solution))), float(np.sqrt(np.mean(residual ** 2)))


def fit_delay(overdrives, delays):
    """delay = comparator_delay + comparator_regeneration ln(1 mV / |v|), by least squares."""
    overdrives = np.abs(np.asarray(overdrives, dtype=float))
    delays = np.asarray(delays, dtype=float)
    if overdrives.shape != delays.shape or overdrives.ndim != 1:
        raise ParameterError("overdrives and delays of unequal length")
    if not (np.all(np.isfinite(delays)) and np.all(delays > 0) and np.all(overdrives > 0)):
        raise ParameterError("decision delays and overdrives must be positive")
    logarithm = np.log(DELAY_REFERENCE / overdrives)
    if len(np.unique(logarithm)) < 2:
        raise ParameterError("decision delays at fewer than two overdrives")
    slope, intercept = np.polyfit(logarithm, delays, 1)
    return float(intercept), float(slope)


def trim_bracket(offset, steps):
    """Bracket of the trip point at TRIM = 2^b, b = len(steps), from the searches before it.

    Bit 0 is guessed from the trip at TRIM = 0, which lies about 31.5 steps
    below the neutral point (the comparator's own offset, sigma 0.95 mV, moves
    the guess by 0.03 mV), and every later bit as twice the bit below.
    """
    if steps:
        guess = 2 * steps[-1]
    else:
        guess = -offset / (2 ** (TRIM_BITS - 1) - 0.5)
    half_width = TRIP_MARGIN + TRIP_MARGIN_PART * abs(guess)
    return offset + guess - half_width, offset + guess + half_width


def window_mean(time, value, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule on its own points."""
    if start < time[0] or stop > time[-1]:
        raise ParameterError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start))


def residues(time, vpn, period, conversion):
    """V_PN just before each of the ten decision clock edges of one conversion."""
    start = conversion * CYCLES * period
    edges = [start + (4.5 + decision) * period for decision in range(CAPACITORS + 1)]
    return [window_mean(time, vpn, edge - RESIDUE_WINDOW, edge) for edge in edges]


def rising_after(time, value, level, start, stop):
    moments = [moment for moment in crossings(time, value, level) if start <= moment <= stop]
    if not moments:
        raise ParameterError(f"no decision between {start:.4g} and {stop:.4g} s")
    return moments[0]


def decision_of(levels, supply):
    """True when one trial decided OUTP high, from the last point of its run.

    levels holds set_end, clear_end, outp_end and outn_end. The latch's set
    node rises for OUTP and clear for OUTN, and the output on that side must
    have followed.
    """
    high = DECIDED * supply
    try:
        set_high, clear_high = levels["set_end"] > high, levels["clear_end"] > high
        output = levels["outp_end"] if set_high else levels["outn_end"]
    except KeyError as error:
        raise SimulationError(f"no level of {error.args[0]} after the trial") from None
    if set_high == clear_high:
        raise SimulationError(f"no decision: set {levels['set_end']:.3f} V, clear {levels['clear_end']:.3f} V")
    if not output > high:
        side = "OUTP" if set_high else "OUTN"
        raise SimulationError(f"{side} did not follow the latch: {output:.3f} V")
    return set_high


def values_of(lines, names):
    """The named 'name = number' values among ngspice's lines; any error line fails."""
    found = {}
    for line in lines:
        if ERROR_PATTERN.search(line):
            raise SimulationError(line.strip())
        match = VALUE_PATTERN.match(line.split("->")[-1])
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice printed no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} = {found[name]} is not finite")
    return found


# runs

class Trials:
    """Single comparator decisions from reset, for the trip searches and the delays.

    The input and the trim code are moved with alter, which needs no reset.
    Each run stops at the first point where the decision is complete.
    """

    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.count = 0
        self.retries = 0
        self.stop_at_decision()

    def stop_at_decision(self):
        """Breakpoints that end a run once it has decided; a reset clears them."""
        high = DECIDED * self.supply
        self.session.run(f"stop when v(xcmp.set) > {high:.6g} when v(outp) > {high:.6g}\n"
                         f"stop when v(xcmp.clear) > {high:.6g} when v(outn) > {high:.6g}")

    def set_input(self, vd):
        self.session.run(f"alter vtripp dc={vd / 2:.9g}\nalter vtripn dc={-vd / 2:.9g}")

    def set_code(self, code):
        self.session.run("\n".join(f"alter vtrim{bit} dc={self.supply * (code >> bit & 1):g}"
                                   for bit in range(TRIM_BITS)))

    def transient(self, step):
        try:
            self.session.run(f"tran {step:g} {TRIP_STOP:g} 0 {step:g}")
        except TimestepError:
            raise
        except SimulationError as error:
            # A stop at the decision ends the run with this message.
            if not str(error).startswith("tran simulation interrupted"):
                raise

    def decides_high(self, vd, code):
        self.set_input(vd)
        self.set_code(code)
        self.count += 1
        try:
            self.transient(TRIP_STEP)
        except TimestepError:
            self.retries += 1
            self.transient(TRIP_STEP / 4)
        levels = self.session.values("let set_end = v(xcmp.set)[length(time) - 1]\n"
                                     "let clear_end = v(xcmp.clear)[length(time) - 1]\n"
                                     "let outp_end = v(outp)[length(time) - 1]\n"
                                     "let outn_end = v(outn)[length(time) - 1]\n"
                                     "print set_end clear_end outp_end outn_end")
        try:
            return decision_of(levels, self.supply)
        except SimulationError as error:
            raise SimulationError(f"{error} at vd={vd:.6g} code={code}") from None

    def delay(self, vd, code, rising_outp, path):
        """Time from the clock edge to the rising output of one decision."""
        if self.decides_high(vd, code) != rising_outp:
            raise SimulationError(f"decision at vd={vd:.6g} code={code} went against its overdrive")
        self.session.run(f"wrdata {path} v(outp) v(outn)")
        columns = read_wrdata(path)
        output = column(columns, "outp" if rising_outp else "outn")
        return rising_after(column(columns, "time"), output, self.supply / 2, TRIP_EDGE, TRIP_STOP) - TRIP_EDGE


class Processes:
    """The ngspice processes of one block run, so that a deck that fails stops the others."""

    def __init__(self):
        self.lock = threading.Lock()
        self.started = []
        self.stopped = False

    def add(self, process):
        with self.lock:
            self.started.append(process)
            if self.stopped:
                process.kill()

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.started:
                if process.poll() is None:
                    process.kill()
                    process.wait()


class DeckSession(Session):
    """A Session whose ngspice is known to processes before its first command."""

    def __init__(self, deck, log, processes):
        self.processes = processes
        super().__init__(deck, log)

    def run(self, text):
        if self.count == 0:
            self.processes.add(self.process)
        return super().run(text)


def run_decks(jobs):
    """Run each job in its own thread with one Processes, and return their results in order.

    The first job that fails kills every ngspice of the others, and its error
    is raised once all threads have ended.
    """
    processes = Processes()
    errors = []

    def guarded(job):
        try:
            return job(processes)
        except BaseException as error:
            with processes.lock:
                errors.append(error)
            processes.stop()
            raise

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(guarded, job) for job in jobs]
        try:
            for future in futures:
                future.exception()
        except BaseException:
            processes.stop()
            raise
    if errors:
        raise errors[0]
    return [future.result() for future in futures]


def compose(title, template, header, netlist):
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    core = (ROOT / "benches/model_core.sp").read_text()
    stimulus = (ROOT / "benches" / template).read_text()
    return f"{title}\n.include {header}\n.include {netlist}\n.include {stdcells}\n{core}\n{stimulus}\n.end\n"


class Blocks:
    def __init__(self, folder, header, netlist, supply):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.supply = supply
        self.figures = {deck: {} for deck in DECKS}

    def deck(self, name, title, template):
        path = self.folder / f"{name}.sp"
        path.write_text(compose(title, template, self.header, self.netlist))
        return path

    def transient(self, session, stop, step):
        try:
            session.run(f"tran 1n {stop:.6g} 0 {step:g}")
        except TimestepError:
            # The kit's models now and then stall on an edge. The same run
            # with a finer maximum step goes through.
            session.run(f"tran 1n {stop:.6g} 0 {step / 4:g}")

    def record(self, session, name, vectors):
        path = self.folder / f"{name}.txt"
        session.run(f"wrdata {path} {vectors}")
        return read_wrdata(path)

    def sharing(self, rates, processes=None):
        """DAC capacitances and charges and the track-and-hold fit at each rate."""
        found = {}
        deck = self.deck("model_sharing", "model parameters: sharing sequences and held sine", "model_sharing.sp")
        with DeckSession(deck, self.folder / "model_sharing.log", processes or Processes()) as session:
            session.run("set noaskquit\nset wr_singlescale\nset wr_vecnames")
            polarity = "\n".join(f"alterparam pol_{k}={bit}" for k, bit in enumerate(POLARITY))
            for rate in rates:
                period = 1 / (CYCLES * rate)
                session.run(f"alterparam tclk={period:.9g}\n{polarity}\nalterparam vstep={STEP_INPUT}\n"
                            f"alterparam length={CYCLES}\nalterparam amp=0\nalterparam dac_on=1\n"
                            "alterparam short_on=0\nreset")
                self.transient(session, 2 * CYCLES * period, 20e-9)
                columns = self.record(session, f"sharing_{rate / 1e3:g}k", "v(P) v(N)")
                time, vpn = column(columns, "time"), column(columns, "p") - column(columns, "n")
                zero, step = residues(time, vpn, period, 0), residues(time, vpn, period, 1)
                capacitances, charges = peel(zero, step)

                frequency = rate * SINE_FREQUENCY
                session.run(f"alterparam vstep=0\nalterparam amp={SINE_AMPLITUDE}\nalterparam fin={frequency:.9g}\n"
                            f"alterparam length={SINE_LENGTH}\nalterparam dac_on=0\nalterparam short_on=1\nreset")
                self.transient(session, (SINE_SAMPLES + 1) * SINE_LENGTH * period, HELD_STEP * period)
                columns = self.record(session, f"held_{rate / 1e3:g}k", "v(P) v(N)")
                time, vpn = column(columns, "time"), column(columns, "p") - column(columns, "n")
                samples = range(1, SINE_SAMPLES + 1)
                moments = np.array([(SINE_LENGTH * sample + 4) * period for sample in samples])
                held = [window_mean(time, vpn, moment + period / 2 - RESIDUE_WINDOW, moment + period / 2)
                        for moment in moments]
                omega = 2 * math.pi * frequency
                vin = SINE_AMPLITUDE * np.sin(omega * moments)
                slope = SINE_AMPLITUDE * omega * np.cos(omega * moments)
                track, residual = fit_track(vin, slope, held)
                found[rate] = (capacitances, charges, track, residual)

            drawn = session.values("let c8_unit0_ff = @c.xdac.xc8_0.c1[capacitance] * 1e15\n"
                                   "let c0_ff = @c.xdac.xc0_0.c1[capacitance] * 1e15\nprint c8_unit0_ff c0_ff")
            for name in ("c8_unit0_ff", "c0_ff"):
                if name not in drawn:
                    raise SimulationError(f"no value of {name}")
                self.figures["sharing"][name] = drawn[name]
        return found

    def comparator(self, processes=None, delays=True):
        """Trip point at TRIM = 0, the step of each trim bit and the delay fit."""
        deck = self.deck("model_comparator", "model parameters: comparator trip points and delays",
                         "model_comparator.sp")
        with DeckSession(deck, self.folder / "model_comparator.log", processes or Processes()) as session:
            session.run("set noaskquit\nset wr_singlescale\nset wr_vecnames")
            trials = Trials(session, self.supply)

            def trip(code, low, high):
                return transition(lambda vd: trials.decides_high(vd, code), low, high, resolution=TRIP_RESOLUTION)

            offset = trip(0, *TRIP_FIRST)
            steps = []
            for bit in range(TRIM_BITS):
                steps.append(trip(2 ** bit, *trim_bracket(offset, steps)) - offset)
            self.figures["comparator"]["trip_trials"] = trials.count
            self.figures["comparator"]["retried_trials"] = trials.retries

            if not delays:
                return offset, steps, ([], (0.0, 0.0))

            # Delays at TRIM = 32, rising OUTP first, then with the output
            # latch turned over for OUTN. One set serves both rates, since a
            # decision from reset does not depend on the clock period.
            middle, trip_middle = 2 ** (TRIM_BITS - 1), offset + steps[TRIM_BITS - 1]
            found = {}
            for outp_before in (0, 1):
                if outp_before:
                    session.run("alterparam outp_before=1\nreset")
                    trials.stop_at_decision()
                for overdrive in OVERDRIVES:
                    if (overdrive > 0) != bool(outp_before):
                        path = self.folder / f"delay_{1e6 * overdrive:+.0f}uv.txt"
                        found[overdrive] = trials.delay(trip_middle + overdrive, middle, overdrive > 0, path)
            measured = [found[overdrive] for overdrive in OVERDRIVES]
            delays = measured, fit_delay(OVERDRIVES, measured)
        return offset, steps, delays

    def noise(self, processes=None):
        deck = self.deck("model_noise", "model parameters: comparator noise", "model_noise.sp")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True)
        (processes or Processes()).add(process)
        stdout, stderr = process.communicate()
        (self.folder / "model_noise.log").write_text(stdout + stderr)
        if process.returncode != 0:
            raise SimulationError(f"ngspice exited with {process.returncode} on the noise deck")
        found = values_of(stdout.splitlines(), ["input_noise_mv", "integration_ns"])
        self.figures["noise"]["integration_ns"] = found["integration_ns"]
        return found["input_noise_mv"] * 1e-3


def measure_blocks(folder, rates=RATES, header=None, netlist=None, supply=None, noise=True, delays=True):
    """Block runs at the corner and sample of the signoff environment: the
    parameters at each rate, and the figures that go with them.

    Without noise or delays the noise deck or the delay trials are left out,
    and their parameters are zero.
    """
    rates = tuple(float(rate) for rate in rates)
    if not rates or any(rate <= 0 for rate in rates):
        raise ParameterError(f"conversion rates {rates} must be positive")
    environment = os.environ
    blocks = Blocks(folder,
                    header or environment["SIGNOFF_HEADER"],
                    netlist or environment["SIGNOFF_NETLIST"],
                    float(supply if supply is not None else environment["SIGNOFF_VDDD"]))
    # Each deck is its own ngspice, so the decks run side by side and a block
    # run takes as long as its longest deck.
    jobs = [lambda processes: blocks.sharing(rates, processes),
            lambda processes: blocks.comparator(processes, delays)] + ([blocks.noise] if noise else [])
    sharing, comparator, *rest = run_decks(jobs)
    noise_value = rest[0] if noise else 0.0
    offset, steps, (measured, (delay, regeneration)) = comparator

    parameters, figures = {}, {}
    for deck in DECKS:
        figures.update(blocks.figures[deck])
    figures["comparator_offset_mv"] = 1e3 * offset
    for bit, step in enumerate(steps):
        figures[f"trim_step_{bit}_mv"] = 1e3 * step
    if noise:
        figures["comparator_noise_mv"] = 1e3 * noise_value
    if delays:
        for overdrive, value in zip(OVERDRIVES, measured):
            output = "outp" if overdrive > 0 else "outn"
            figures[f"decision_{output}_{1e6 * abs(overdrive):.0f}uv_ns"] = 1e9 * value
        figures["comparator_delay_ns"] = 1e9 * delay
        figures["comparator_regeneration_ns"] = 1e9 * regeneration
    for rate in rates:
        capacitances, charges, track, residual = sharing[rate]
        values = {"vref": VREF, "sample_rate": rate}
        for k in range(CAPACITORS):
            values[f"dac_capacitance_{k}"] = capacitances[k]
            values[f"dac_charge_{k}"] = charges[k]
        values.update(track)
        values["comparator_offset"] = offset
        for bit, step in enumerate(steps):
            values[f"comparator_trim_step_{bit}"] = step
        values.update(comparator_noise=noise_value, comparator_delay=delay, comparator_regeneration=regeneration)
        parameters[rate] = values

        tag = f"{rate / 1e3:g}k"
        figures[f"alpha_effective_{tag}"] = alpha_of(values)
        figures[f"c0_lsb_{tag}"] = capacitances[0] * alpha_of(values) * 511
        figures[f"charge_per_capacitance_{tag}_v"] = sum(charges) / sum(capacitances)
        figures[f"track_offset_{tag}_mv"] = 1e3 * track["track_offset"]
        figures[f"track_gain_error_{tag}_pct"] = 100 * track["track_gain_error"]
        figures[f"track_cubic_{tag}"] = track["track_cubic"]
        figures[f"track_delay_{tag}_ns"] = 1e9 * track["track_delay"]
        figures[f"track_delay_square_{tag}_ns"] = 1e9 * track["track_delay_square"]
        figures[f"track_fit_residual_{tag}_mv"] = 1e3 * residual
    return parameters, figures


def measure(folder, rates=RATES, **settings):
    """Parameters of the model at each rate, {rate: {name: value}}."""
    return measure_blocks(folder, rates, **settings)[0]


def write(parameters, path, heading=None):
    write_parameters(parameters, path, heading)


def file_name(rate):
    return f"parameters_{rate / 1e3:g}k.txt"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="folder of the parameter files (default: the run folder)")
    parser.add_argument("--rate", type=float, action="append", help="conversion rate in S/s (default: both)")
    options = parser.parse_args(arguments)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        out = Path(options.out) if options.out else folder
        out.mkdir(parents=True, exist_ok=True)
        rates = tuple(options.rate) if options.rate else RATES
        parameters, figures = measure_blocks(folder, rates)
        corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
        seed = os.environ.get("SIGNOFF_SEED") or "none"
        for rate, values in parameters.items():
            write(values, out / file_name(rate),
                  f"block runs at {corner}, seed {seed}, {rate / 1e3:g} kS/s")
    except (SimulationError, MeasurementError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
