"""The production trim on the transistors, then the MSB-transition DNL at the corner.

The trim runs at 27 C, as in production, and its code is held while the DNL is
measured at the corner's temperature.
"""

import os
import sys

from lift_charge.converter_session import Converter
from lift_charge.measure import MeasurementError
from lift_charge.spice import SimulationError
from trim.procedure import TrimError, Widths, production_trim

ALPHA = 2
VREF = 1.0
VLSB = VREF / (ALPHA * 511)
TRIM_TEMPERATURE = 27.0
RESOLUTION = 0.04 * VLSB
BRACKET = 2 * VLSB


def bisect(decides_high, low, high):
    """Lowest input where decides_high turns true, within RESOLUTION."""
    for _ in range(8):
        if decides_high(high) and not decides_high(low):
            break
        low, high = low - (high - low), high + (high - low)
    else:
        raise MeasurementError(f"no transition between {low:.5f} and {high:.5f} V")
    while high - low > RESOLUTION:
        middle = 0.5 * (low + high)
        if decides_high(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


class MidScale:
    """Transitions T511, T512 and T513 of one trim code at one temperature."""

    def __init__(self, converter):
        self.converter = converter
        self.guess = None
        self.found = {}

    def transitions(self, trim_code, temperature):
        if (trim_code, temperature) not in self.found:
            self.found[trim_code, temperature] = self.search(trim_code, temperature)
        return self.found[trim_code, temperature]

    def search(self, trim_code, temperature):
        converter = self.converter
        if self.guess is None:
            code = converter.code(0.0, trim_code, temperature)
            self.guess = (512 - code) * VLSB
        centre = self.guess
        t512 = bisect(lambda vd: converter.msb(vd, trim_code, temperature), centre - BRACKET, centre + BRACKET)
        t511 = bisect(lambda vd: converter.code(vd, trim_code, temperature) >= 511,
                      t512 - VLSB - BRACKET, t512 - VLSB + BRACKET)
        t513 = bisect(lambda vd: converter.code(vd, trim_code, temperature) >= 513,
                      t512 + VLSB - BRACKET, t512 + VLSB + BRACKET)
        self.guess = t512
        return t511, t512, t513

    def widths(self, trim_code, temperature):
        t511, t512, t513 = self.transitions(trim_code, temperature)
        return Widths(max(t512 - t511, 0.0), max(t513 - t512, 0.0))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    converter = Converter(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDDD"]))
    try:
        mid_scale = MidScale(converter)
        result = production_trim(lambda code: mid_scale.widths(code, TRIM_TEMPERATURE), ALPHA, VLSB, RESOLUTION)
        widths = mid_scale.widths(result.code, temperature)
    finally:
        converter.close()

    dnl_below, dnl_above = widths.below / VLSB - 1, widths.above / VLSB - 1
    for code, offset in result.estimates.items():
        print(f"estimate_code{code}_mv = {1e3 * offset:.4f}")
    print(f"trim_code = {result.code}")
    print(f"dnl511_lsb = {dnl_below:.3f}")
    print(f"dnl512_lsb = {dnl_above:.3f}")
    print(f"dnl_msb_lsb = {max(abs(dnl_below), abs(dnl_above)):.3f}")
    print(f"conversions = {converter.conversions:.1f}")
    print(f"retried_trials = {converter.retries}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, TrimError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
