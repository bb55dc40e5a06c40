"""Comparator trip points over the trim codes, at the corner and at 27 C."""

import os
import sys
from pathlib import Path

from lift_charge.block_params import Trials
from lift_charge.measure import MeasurementError
from lift_charge.msb_dnl import transition
from lift_charge.spice import Session, SimulationError
from trim.procedure import CODES

TRIM_TEMPERATURE = 27.0
RESOLUTION = 10e-6

# brackets
# Only the first search starts blind, from eight times the sigma of the
# untrimmed offset (0.95 mV at each corner). Every later one is centred on what
# the trip points already found predict, and a bracket that misses widens.
FIRST_BRACKET = 8e-3
# code 32 from code 31: one trim step, under 0.7 mV by the own row trim_carry_step
CARRY_BRACKET = 1e-3
# the end codes from the step between 31 and 32, 31 steps away
END_PART = 0.25
# code 63 mirrored from code 0 about the untrimmed offset
MIRROR_PART = 0.02
# a code near one already found, from the mean step between the ends
NEAR_MARGIN = 0.15e-3
NEAR_PART = 0.25
# the first code at 27 C from the same code at the corner
TEMPERATURE_STEPS = 2

# The instance is named as in the model's block runs, whose trials this bench
# shares. The clock rises once, 2 ns into each trial.
BENCH = """comparator trip-point search
.include {header}
.include {netlist}
.include {stdcells}
{trim_sources}
vdda VDDA 0 {{vdd}}
vddd VDDD 0 {{vddd}}
vcm cm 0 {{vref/2}}
vtripp inp_src cm dc 0
vtripn inn_src cm dc 0
rinp inp_src INP 100
rinn inn_src INN 100
* the hold capacitors of P and N
cholp INP 0 20p
choln INN 0 20p
vclk clk_src 0 pulse(0 {{vddd}} 2n 1n 1n 1u 2u)
xclock CLKC clk_src VDDD 0 sg13g2_buf_2
xcmp INP INN CLKC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA 0 comparator
xloadp OUTP_B OUTP VDDD 0 sg13g2_buf_1
xloadn OUTN_B OUTN VDDD 0 sg13g2_buf_1
* output latch held low on OUTP at the operating point, off its metastable point
.ic v(xcmp.hold_p)=0 v(xcmp.hold_n)={{vdd}}
.option noopiter
.save v(OUTP) v(OUTN) v(xcmp.set) v(xcmp.clear)
.end
"""


def trim_sources():
    return "\n".join(f"vtrim{bit} TRIM{bit} 0 dc 0" for bit in range(6))


class TripSearch:
    def __init__(self, session, supply):
        self.session = session
        self.trials = Trials(session, supply) if session is not None else None
        self.temperature = None
        self.found = {}
        self.decisions = {}

    def decides_high(self, vd, code, temperature):
        if temperature != self.temperature:
            # A new temperature needs the circuit loaded again, which clears the stops.
            self.session.run(f"reset\noption temp={temperature:g}")
            self.trials.stop_at_decision()
            self.temperature = temperature
        return self.trials.decides_high(vd, code)

    @property
    def retries(self):
        return self.trials.retries

    def decide(self, vd, code, temperature):
        known = self.decisions.setdefault((code, temperature), {})
        if vd not in known:
            known[vd] = self.decides_high(vd, code, temperature)
        return known[vd]

    def trip(self, code, temperature, low=-FIRST_BRACKET, high=FIRST_BRACKET):
        """Differential input where OUTP starts to win, by bisection from a bracket.

        Decisions already made at this code narrow the bracket when they hold
        the trip point between them.
        """
        key = (code, temperature)
        if key not in self.found:
            known = self.decisions.get(key, {})
            below = [vd for vd, high_side in known.items() if not high_side]
            above = [vd for vd, high_side in known.items() if high_side]
            if below and above and max(below) < min(above):
                low, high = max(below), min(above)
            try:
                self.found[key] = transition(lambda vd: self.decide(vd, code, temperature), low, high,
                                             known=known, resolution=RESOLUTION)
            except MeasurementError as error:
                raise SimulationError(f"code {code} at {temperature:g} C: {error}") from None
        return self.found[key]

    def nearer(self, code, temperature, limit, predicted):
        """Whether the trip point of code lies within +-limit, from at most two decisions."""
        if (code, temperature) in self.found:
            return abs(self.found[code, temperature]) < limit
        sides = (limit, -limit) if predicted > 0 else (-limit, limit)
        for vd in sides:
            high_side = self.decide(vd, code, temperature)
            if (vd > 0) != high_side:
                return False
        return True

    def near_bracket(self, code, temperature, step):
        """Bracket of code from the nearest code already found at this temperature."""
        distance, nearest = min((abs(other - code), other) for other, t in self.found if t == temperature)
        centre = self.found[nearest, temperature] + (code - nearest) * step
        half = NEAR_MARGIN + NEAR_PART * distance * abs(step)
        return centre - half, centre + half


def best_code(search, temperature, start, step, bracket=None):
    """The code with the smallest |trip point|, walking from start as walk_to_smallest does.

    Only the codes walked to are searched to the resolution. A neighbour needs
    one or two decisions at +-|trip point| of the current code to show that it
    is not nearer to zero.
    """
    if step == 0:
        raise SimulationError("the trim does not move the trip point")
    best = min(max(start, 0), CODES - 1)
    low, high = bracket or search.near_bracket(best, temperature, step)
    trip = search.trip(best, temperature, low, high)
    while True:
        neighbours = [code for code in (best - 1, best + 1) if 0 <= code < CODES]
        nearer = [code for code in neighbours
                  if search.nearer(code, temperature, abs(trip), trip + (code - best) * step)]
        if not nearer:
            return best, trip
        found = {code: search.trip(code, temperature) for code in nearer}
        code = min(nearer, key=lambda other: abs(found[other]))
        if abs(found[code]) >= abs(trip):
            return best, trip
        best, trip = code, found[code]


def measure(search, temperature):
    """Trip points of the codes that the figures need, at the corner and at 27 C."""
    below = search.trip(31, temperature)
    above = search.trip(32, temperature, below - CARRY_BRACKET, below + CARRY_BRACKET)
    untrimmed = 0.5 * (below + above)
    guess, half = below - 31 * (above - below), NEAR_MARGIN + END_PART * 31 * abs(above - below)
    low_end = search.trip(0, temperature, guess - half, guess + half)
    guess, half = 2 * untrimmed - low_end, NEAR_MARGIN + MIRROR_PART * abs(untrimmed - low_end)
    high_end = search.trip(CODES - 1, temperature, guess - half, guess + half)
    step = (high_end - low_end) / (CODES - 1)
    code, residual = best_code(search, temperature, round(-low_end / step) if step else 0, step)

    if temperature == TRIM_TEMPERATURE:
        code_27c, drift = code, residual
    else:
        # The corner's step stands in for the one at 27 C.
        half = TEMPERATURE_STEPS * abs(step)
        code_27c, _ = best_code(search, TRIM_TEMPERATURE, code, step, (residual - half, residual + half))
        drift = search.trip(code_27c, temperature, *search.near_bracket(code_27c, temperature, step))
    return {"offset_before": untrimmed, "trim_range": min(abs(low_end - untrimmed), abs(high_end - untrimmed)),
            "trim_step": abs(step), "trim_code": code, "residual_offset": abs(residual), "trim_code_27c": code_27c,
            "drift_27c": abs(drift)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    supply = float(os.environ["SIGNOFF_VDDD"])
    stdcells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = folder / "comparator_trim.sp"
    deck.write_text(BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 stdcells=stdcells, trim_sources=trim_sources()))

    with Session(deck, folder / "comparator_trim.log") as session:
        session.run("set noaskquit")
        search = TripSearch(session, supply)
        found = measure(search, temperature)

    print(f"offset_before_mv = {1e3 * found['offset_before']:.4f}")
    print(f"trim_range_mv = {1e3 * found['trim_range']:.3f}")
    print(f"trim_step_mv = {1e3 * found['trim_step']:.4f}")
    print(f"trim_code = {found['trim_code']}")
    print(f"residual_offset_mv = {1e3 * found['residual_offset']:.4f}")
    print(f"trim_code_27c = {found['trim_code_27c']}")
    print(f"drift_27c_mv = {1e3 * found['drift_27c']:.4f}")
    print(f"trials = {search.trials.count}")
    print(f"retried_trials = {search.retries}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
