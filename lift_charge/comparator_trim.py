"""Comparator trip points over the trim codes, at the corner and at 27 C."""

import os
import sys
from pathlib import Path

from lift_charge.block_params import Trials
from lift_charge.spice import Session, SimulationError
from trim.procedure import CODES, walk_to_smallest

TRIM_TEMPERATURE = 27.0
FULL_BRACKET = 0.06
NEAR_BRACKET = 0.004
RESOLUTION = 10e-6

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

    def trip(self, code, temperature, guess=None):
        """Differential input where OUTP starts to win, by bisection."""
        key = (code, temperature)
        if key not in self.found:
            self.found[key] = self.bisect(code, temperature, guess)
        return self.found[key]

    def bisect(self, code, temperature, guess):
        width = NEAR_BRACKET if guess is not None else FULL_BRACKET
        centre = guess if guess is not None else 0.0
        while True:
            low, high = centre - width, centre + width
            if not self.decides_high(low, code, temperature) and self.decides_high(high, code, temperature):
                break
            if width >= FULL_BRACKET:
                raise SimulationError(f"code {code}: the trip point lies outside +-{FULL_BRACKET * 1e3:.0f} mV")
            width = min(4 * width, FULL_BRACKET)
        while high - low > RESOLUTION:
            middle = 0.5 * (low + high)
            if self.decides_high(middle, code, temperature):
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)


def best_code(search, temperature, low_end, high_end):
    step = (high_end - low_end) / (CODES - 1)
    if step == 0:
        raise SimulationError("the trim does not move the trip point")

    def offset(code):
        return search.trip(code, temperature, guess=low_end + step * code)

    return walk_to_smallest(offset, round(-low_end / step)), offset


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

        below, above = search.trip(31, temperature), search.trip(32, temperature)
        untrimmed = 0.5 * (below + above)
        low_end = search.trip(0, temperature, guess=untrimmed - 0.016)
        high_end = search.trip(CODES - 1, temperature, guess=untrimmed + 0.016)
        code, offset = best_code(search, temperature, low_end, high_end)

        if temperature == TRIM_TEMPERATURE:
            code_27c, drift = code, offset(code)
        else:
            code_27c, _ = best_code(search, TRIM_TEMPERATURE, low_end, high_end)
            drift = search.trip(code_27c, temperature, guess=offset(code_27c))

    print(f"offset_before_mv = {1e3 * untrimmed:.4f}")
    print(f"trim_range_mv = {1e3 * min(abs(low_end - untrimmed), abs(high_end - untrimmed)):.3f}")
    print(f"trim_step_mv = {1e3 * abs(high_end - low_end) / (CODES - 1):.4f}")
    print(f"trim_code = {code}")
    print(f"residual_offset_mv = {1e3 * abs(offset(code)):.4f}")
    print(f"trim_code_27c = {code_27c}")
    print(f"drift_27c_mv = {1e3 * abs(drift):.4f}")
    print(f"retried_trials = {search.retries}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
