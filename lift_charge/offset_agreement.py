"""Transfer offset at TRIM = 110000 on the transistors against the model of the same corner.

The transfer offset is the midpoint of T65 and T959, two transitions that the
last decision makes, so it moves by (1 + 1/alpha) Vos and the DAC's gain and
mismatch cancel in it.
"""

import os
import sys
from pathlib import Path

from lift_charge import block_params
from lift_charge.converter_session import Converter
from lift_charge.measure import MeasurementError
from lift_charge.model import Model, ModelError, comparator_offset, transition as model_transition
from lift_charge.msb_dnl import VLSB, transition
from lift_charge.spice import SimulationError

TRIM_CODE = 0b110000
CODES = (65, 959)
RESOLUTION = VLSB / 8
# The transistors' transitions sat 0.2 to 0.7 LSB below the model's in every
# run so far, so the bracket is one LSB wide around 0.45 LSB below the model:
# three trials where one LSB each way took four. A bracket that misses widens.
BRACKET_CENTRE = -0.45 * VLSB
BRACKET = 0.5 * VLSB
MODEL_SPAN = 4 * VLSB


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    (folder / "blocks").mkdir(exist_ok=True)
    # The transistors' transient has no noise, so neither has the model here,
    # and the noise deck is left out. The delay trials are left out too: a DC
    # transfer depends on the delay only where a decision takes half a clock
    # period, which at zero delay never happens and at the measured one needs
    # an overdrive under 1e-100 V.
    parameters = block_params.measure(folder / "blocks", rates=(250e3,), noise=False, delays=False)[250e3]
    vos = comparator_offset(parameters, TRIM_CODE)
    with Model(folder / "model") as model:
        modelled = {code: model_transition(model, parameters, TRIM_CODE, code, (code - 512) * VLSB + 1.5 * vos,
                                           MODEL_SPAN)
                    for code in CODES}

    converter = Converter(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                          float(os.environ["SIGNOFF_VDDD"]), workers=len(CODES))

    def search(code):
        return transition(lambda vd: converter.code(vd, TRIM_CODE, temperature) >= code,
                          modelled[code] + BRACKET_CENTRE - BRACKET, modelled[code] + BRACKET_CENTRE + BRACKET,
                          resolution=RESOLUTION)

    found = converter.concurrently(*[lambda code=code: search(code) for code in CODES])
    measured = dict(zip(CODES, found))

    model_offset = 0.5 * sum(modelled.values())
    transistor_offset = 0.5 * sum(measured.values())
    for code in CODES:
        print(f"model_t{code}_mv = {1e3 * modelled[code]:.4f}")
        print(f"transistor_t{code}_mv = {1e3 * measured[code]:.4f}")
    print(f"comparator_offset_mv = {1e3 * vos:.4f}")
    print(f"model_offset_mv = {1e3 * model_offset:.4f}")
    print(f"transistor_offset_mv = {1e3 * transistor_offset:.4f}")
    print(f"offset_error_lsb = {abs(model_offset - transistor_offset) / VLSB:.4f}")
    print(f"conversions = {converter.conversions:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, ModelError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
