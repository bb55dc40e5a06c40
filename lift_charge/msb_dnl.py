"""The production trim on the transistors, then the MSB-transition DNL at the corner.

The trim runs at 27 C, as in production, and its code is held while the DNL is
measured at the corner's temperature. With --full, the kept code's neighbours
are measured too and we walk to the smallest estimate, as a reference for
the production trim's choice.
"""

import math
import os
import sys

from lift_charge.converter_session import Converter
from lift_charge.measure import MeasurementError
from lift_charge.spice import SimulationError
from trim.procedure import CODES, TrimError, Widths, estimate_offset, production_trim, walk_to_smallest

ALPHA = 2
VREF = 1.0
VLSB = VREF / (ALPHA * 511)
TRIM_TEMPERATURE = 27.0
RESOLUTION = VLSB / 16
WIDENINGS = 8

# Trim step at 27 C from comparator_trim at tt (19.4 mV over 31.5 codes),
# as a tester program would carry it from characterisation.
TRIM_STEP = 0.6e-3

# brackets in LSB
T512_FIRST = 1.0
T512_NEAR = 0.75
T512_NEXT_CODE = 0.375
NEIGHBOUR_FIRST = 0.5
NEIGHBOUR_NEXT_CODE = 0.25
NEIGHBOUR_TEMPERATURE = 0.25

# T511 and T513 are searched side by side, and the code width's two
# conversions beside the last search
WORKERS = 3

# code width from two conversions near the ends of the range
WIDTH_INPUT = 0.45


def transition(decides_high, low, high, known=None, resolution=RESOLUTION):
    """Lowest input where decides_high turns true, within resolution.

    The bracket's ends are tried only when the bisection never moved off them,
    so a good bracket costs no extra trial. A bracket that misses is moved
    past the end that failed and doubled. known holds decisions already made.
    """
    decisions = dict(known or {})

    def decide(vd):
        if vd not in decisions:
            decisions[vd] = decides_high(vd)
        return decisions[vd]

    for _ in range(WIDENINGS):
        width = high - low
        below, above = low, high
        while above - below > resolution:
            middle = 0.5 * (below + above)
            if decide(middle):
                above = middle
            else:
                below = middle
        if below == low and decide(low):
            low, high = low - 2 * width, low
        elif above == high and not decide(high):
            low, high = high, high + 2 * width
        else:
            return 0.5 * (below + above)
    raise MeasurementError(f"no transition near {low:.6f} to {high:.6f} V after {WIDENINGS} widenings")


class MidScale:
    """CODE9 with the inputs shorted, and T511, T512 and T513, of the trim codes."""

    def __init__(self, converter):
        self.converter = converter
        self.shorted = {}
        self.found = {}

    def msb_shorted(self, code):
        if code not in self.shorted:
            self.shorted[code] = self.converter.msb(0.0, code, TRIM_TEMPERATURE)
        return self.shorted[code]

    def end_codes(self):
        """CODE9 of both end codes, which the threshold search asks first, side by side."""
        self.converter.concurrently(lambda: self.msb_shorted(0), lambda: self.msb_shorted(CODES - 1))

    def transitions(self, code, temperature):
        if (code, temperature) not in self.found:
            self.found[code, temperature] = self.search(code, temperature)
        return self.found[code, temperature]

    def t512_bracket(self, code, temperature):
        """A bracket from the nearest code already measured, else from CODE9 at zero input."""
        measured = [(abs(other - code), other, t) for (other, t) in self.found]
        same = sorted(item for item in measured if item[2] == temperature)
        if same:
            _, other, _ = same[0]
            centre = self.found[other, temperature][1] + (code - other) * self.trim_slope()
            return centre - T512_NEXT_CODE * VLSB, centre + T512_NEXT_CODE * VLSB, {}
        if measured:
            _, other, t = sorted(measured)[0]
            centre = self.found[other, t][1]
            return centre - T512_NEAR * VLSB, centre + T512_NEAR * VLSB, {}
        if temperature == TRIM_TEMPERATURE and code in self.shorted:
            if self.shorted[code]:
                return -T512_FIRST * VLSB, 0.0, {0.0: True}
            return 0.0, T512_FIRST * VLSB, {0.0: False}
        return -T512_FIRST * VLSB, T512_FIRST * VLSB, {}

    def neighbour_brackets(self, code, temperature, t512):
        """Brackets of T511 and T513, predicted from a code or temperature already measured.

        The MSB is decided on the held input alone, so T512 moves with the
        comparator offset, while T511 and T513 are decided with the whole array
        shared and move by (1 + 1/alpha) times as much. With nothing measured
        yet, T512 itself gives the offset.
        """
        same = sorted((abs(other - code), other) for (other, t) in self.found if t == temperature)
        if same:
            reference, half = self.found[same[0][1], temperature], NEIGHBOUR_NEXT_CODE * VLSB
        elif (code, TRIM_TEMPERATURE) in self.found:
            reference, half = self.found[code, TRIM_TEMPERATURE], NEIGHBOUR_TEMPERATURE * VLSB
        else:
            centre, half = (1 + 1 / ALPHA) * t512, NEIGHBOUR_FIRST * VLSB
            return (centre - VLSB - half, centre - VLSB + half), (centre + VLSB - half, centre + VLSB + half)
        t511, old_t512, t513 = reference
        shift = (1 + 1 / ALPHA) * (t512 - old_t512)
        return (t511 + shift - half, t511 + shift + half), (t513 + shift - half, t513 + shift + half)

    def trim_slope(self):
        """Move of T512 per code, signed as the threshold search found it."""
        codes = sorted(self.shorted)
        rising = self.shorted[codes[0]] if codes else True
        return TRIM_STEP if rising else -TRIM_STEP

    def search(self, code, temperature):
        converter = self.converter
        low, high, known = self.t512_bracket(code, temperature)
        t512 = transition(lambda vd: converter.msb(vd, code, temperature), low, high, known)
        below, above = self.neighbour_brackets(code, temperature, t512)
        t511, t513 = converter.concurrently(
            lambda: transition(lambda vd: converter.code(vd, code, temperature) >= 511, *below),
            lambda: transition(lambda vd: converter.code(vd, code, temperature) >= 513, *above))
        return t511, t512, t513

    def widths(self, code, temperature):
        t511, t512, t513 = self.transitions(code, temperature)
        return Widths(max(t512 - t511, 0.0), max(t513 - t512, 0.0))


def code_width(converter, code, temperature):
    """The converter's mean code width at this corner, from two conversions."""
    bottom, top = converter.concurrently(lambda: converter.code(-WIDTH_INPUT, code, temperature),
                                         lambda: converter.code(WIDTH_INPUT, code, temperature))
    if top <= bottom:
        raise MeasurementError(f"codes {bottom} and {top} at -{WIDTH_INPUT} and +{WIDTH_INPUT} V do not rise")
    return 2 * WIDTH_INPUT / (top - bottom)


def main(full=False):
    folder = os.environ["SIGNOFF_DIR"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    converter = Converter(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDDD"]), workers=WORKERS)
    try:
        mid_scale = MidScale(converter)
        mid_scale.end_codes()
        result = production_trim(mid_scale.msb_shorted, lambda code: mid_scale.widths(code, TRIM_TEMPERATURE),
                                 ALPHA, VLSB, RESOLUTION, TRIM_STEP)
        trim_conversions = converter.conversions
        kept = result.code
        if full:
            def estimate(code):
                return estimate_offset(mid_scale.widths(code, TRIM_TEMPERATURE), ALPHA, VLSB, RESOLUTION)
            kept = walk_to_smallest(estimate, result.code)
            result.estimates.update({code: estimate(code) for code, _ in mid_scale.found if code not in result.estimates})
        (t511, t512, t513), width = converter.concurrently(lambda: mid_scale.transitions(kept, temperature),
                                                           lambda: code_width(converter, kept, temperature))
        widths = mid_scale.widths(kept, temperature)
        c8_unit, c0 = converter.drawn_capacitors()
    finally:
        converter.close()

    dnl_below, dnl_above = widths.below / width - 1, widths.above / width - 1
    if not (math.isfinite(dnl_below) and math.isfinite(dnl_above)):
        raise MeasurementError("the DNL of codes 511 and 512 is not a number")
    print(f"c8_unit0_ff = {c8_unit:.5f}")
    print(f"c0_ff = {c0:.5f}")
    print(f"threshold_code = {result.threshold.low}")
    for code, offset in sorted(result.estimates.items()):
        print(f"estimate_code{code}_mv = {1e3 * offset:.4f}")
    print(f"trim_code = {result.code}")
    if full:
        print(f"full_trim_code = {kept}")
    print(f"t511_mv = {1e3 * t511:.5f}")
    print(f"t512_mv = {1e3 * t512:.5f}")
    print(f"t513_mv = {1e3 * t513:.5f}")
    print(f"code_width_mv = {1e3 * width:.5f}")
    print(f"dnl511_lsb = {dnl_below:.3f}")
    print(f"dnl512_lsb = {dnl_above:.3f}")
    print(f"dnl_msb_lsb = {max(abs(dnl_below), abs(dnl_above)):.3f}")
    print(f"trim_conversions = {trim_conversions:.1f}")
    print(f"conversions = {converter.conversions:.1f}")
    print(f"retried_trials = {converter.retries}")


if __name__ == "__main__":
    try:
        main(full="--full" in sys.argv[1:])
    except (MeasurementError, SimulationError, TrimError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
