"""T511, T512 and T513 of one trim code, finely enough to compare two simulator settings."""

import os
import sys

from lift_charge.converter_session import Converter
from lift_charge.measure import MeasurementError
from lift_charge.msb_dnl import VLSB, transition
from lift_charge.spice import SimulationError

RESOLUTION = VLSB / 128
BRACKET = VLSB


def bisect(decides_high, low, high):
    return transition(decides_high, low, high, resolution=RESOLUTION)


def transitions(converter, trim_code, temperature):
    start = converter.code(0.0, trim_code, temperature)
    guess = (512 - start) * VLSB
    t512 = bisect(lambda vd: converter.msb(vd, trim_code, temperature), guess - BRACKET, guess + BRACKET)
    t511 = bisect(lambda vd: converter.code(vd, trim_code, temperature) >= 511,
                  t512 - VLSB - BRACKET, t512 - VLSB + BRACKET)
    t513 = bisect(lambda vd: converter.code(vd, trim_code, temperature) >= 513,
                  t512 + VLSB - BRACKET, t512 + VLSB + BRACKET)
    return t511, t512, t513


def main():
    trim_code = int(sys.argv[1]) if len(sys.argv) > 1 else 32
    temperature = float(os.environ["SIGNOFF_TEMP"])
    converter = Converter(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDDD"]))
    try:
        t511, t512, t513 = transitions(converter, trim_code, temperature)
    finally:
        converter.close()

    print(f"trim_code = {trim_code}")
    print(f"t511_mv = {1e3 * t511:.5f}")
    print(f"t512_mv = {1e3 * t512:.5f}")
    print(f"t513_mv = {1e3 * t513:.5f}")
    print(f"conversions = {converter.conversions:.1f}")
    print(f"retried_trials = {converter.retries}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
