"""dc_linearity, wake and supply_current on the whole converter, with the converter trials' retry.

signoff voids a plain deck whose log shows a stall, so these benches run
through the converter trials at the fixture's own tolerances, and again with
a finer maximum step where the kit's models stall. dc_linearity converts its
eight inputs as separate trials from power-down, side by side. wake and
supply_current run the stimulus and commands of their decks unchanged.
"""

import os
import re
import sys
from pathlib import Path

from lift_charge import post
from lift_charge.converter_session import FIXTURE_ATTEMPTS, Converter
from lift_charge.measure import MeasurementError
from lift_charge.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE_INCLUDE = ".include $ROOT/benches/converter_fixture.spice"

CLOCK = 4e6

# dc_linearity
TRIM_CODE = 32
INPUTS = tuple(-0.45 + step * 0.9 / 7 for step in range(8))
LINEARITY_WORKERS = 4

TRAN = re.compile(r"^tran\s+1n\s+(\S+)\s+0\s+20n\s+uic$")
WRDATA = re.compile(r"^wrdata\s+converter\.txt\s+(.+)$")


def deck_parts(text):
    """Stimulus, stop time and written vectors of a converter deck.

    The deck must include the fixture, and its control block must hold one
    'tran 1n STOP 0 20n uic' and one 'wrdata converter.txt VECTORS'.
    """
    lines = text.splitlines()
    if FIXTURE_INCLUDE not in lines:
        raise MeasurementError(f"the deck does not include the fixture ({FIXTURE_INCLUDE})")
    if ".control" not in lines or ".endc" not in lines:
        raise MeasurementError("the deck has no control block")
    start, control, end = lines.index(FIXTURE_INCLUDE), lines.index(".control"), lines.index(".endc")
    if not start < control < end:
        raise MeasurementError("the fixture, the control block and its end are out of order")
    commands = [line.strip() for line in lines[control + 1:end]]
    stops = [match.group(1) for match in map(TRAN.match, commands) if match]
    written = [match.group(1).split() for match in map(WRDATA.match, commands) if match]
    if len(stops) != 1 or len(written) != 1:
        raise MeasurementError(f"expected one tran and one wrdata in the control block, "
                               f"found {len(stops)} and {len(written)}")
    stop = seconds(stops[0])
    return "\n".join(lines[start + 1:control]), stop, written[0]


UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def seconds(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munp]?)", text.lower())
    if not match:
        raise MeasurementError(f"unreadable stop time {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def environment():
    # The trials' stop times are those of a 4 MHz clock; other clocks run the decks.
    clock = os.environ.get("SIGNOFF_FCLK")
    if clock is not None and float(clock) != CLOCK:
        raise MeasurementError(f"the converter trials run at {CLOCK:g} Hz, not at fclk = {clock}; "
                               "run benches/dc_linearity.sp for another clock")
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from error


def dc_linearity():
    folder, header, netlist, supply, temperature = environment()
    converter = Converter(folder, header, netlist, supply, workers=LINEARITY_WORKERS, attempts=FIXTURE_ATTEMPTS)
    codes = converter.concurrently(*[lambda vd=vd: converter.code(vd, TRIM_CODE, temperature) for vd in INPUTS])
    post.linearity_figures(INPUTS, codes)
    print(f"retried_trials = {converter.retries}")


def deck_bench(name, figures):
    folder, header, netlist, supply, _ = environment()
    stimulus, stop, vectors = deck_parts((ROOT / "benches" / f"{name}.sp").read_text())
    converter = Converter(folder, header, netlist, supply, stimulus=stimulus, name=name, attempts=FIXTURE_ATTEMPTS)
    converter.record(stop, vectors, folder / "converter.txt")
    figures(folder)
    print(f"retried_trials = {converter.retries}")


BENCHES = {
    "dc_linearity": dc_linearity,
    "wake": lambda: deck_bench("wake", post.wake),
    "supply_current": lambda: deck_bench("supply_current", post.converting_current),
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lift_charge.converter_benches {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]]()
    except (MeasurementError, SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
