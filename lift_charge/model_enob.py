"""ENOB of the model, fed by the block runs of this corner and sample, after the production trim."""

import os
import sys
from pathlib import Path

from lift_charge import block_params
from lift_charge.measure import MeasurementError
from lift_charge.model import Model, ModelError, alpha_of, comparator_offset, sine_enob, trim, write_parameters
from lift_charge.spice import SimulationError
from trim.procedure import TrimError

RATES = {"250k": 250e3, "500k": 500e3}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    (folder / "blocks").mkdir(exist_ok=True)
    measured = block_params.measure(folder / "blocks", rates=tuple(RATES.values()))
    parameters = {name: measured[rate] for name, rate in RATES.items()}
    for name, values in parameters.items():
        write_parameters(values, folder / f"model_parameters_{name}.txt",
                         heading=f"block runs at {os.environ.get('SIGNOFF_CORNER', '?')}, seed {seed}")

    with Model(folder / "model") as model:
        result = trim(parameters["250k"], model, seed)
        enob = {name: sine_enob(values, trim=result.code, seed=seed, model=model)
                for name, values in parameters.items()}

    print(f"trim_code = {result.code}")
    for code, estimate in sorted(result.estimates.items()):
        print(f"estimate_code{code}_mv = {1e3 * estimate:.4f}")
    print(f"trimmed_offset_mv = {1e3 * comparator_offset(parameters['250k'], result.code):.4f}")
    for name, values in parameters.items():
        print(f"alpha_{name} = {alpha_of(values):.5f}")
    print(f"noise_mv = {1e3 * parameters['250k']['comparator_noise']:.4f}")
    for name in RATES:
        print(f"enob_{name} = {enob[name]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, ModelError, TrimError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
