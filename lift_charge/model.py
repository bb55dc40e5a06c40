"""The real-number model of the converter in Icarus, and the figures taken from it."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from trim.procedure import Widths, production_trim

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [
    "model/model_parameters.sv",
    "rtl/sar_logic.sv",
    "model/track_hold_model.sv",
    "model/cs_dac_model.sv",
    "model/comparator_model.sv",
    "model/sar_adc_model.sv",
    "benches/model/conversions.sv",
]

BITS = 10
CAPACITORS = 9
TRIM_BITS = 6

NAMES = (
    ["vref", "sample_rate"]
    + [f"dac_capacitance_{k}" for k in range(CAPACITORS)]
    + [f"dac_charge_{k}" for k in range(CAPACITORS)]
    + ["track_offset", "track_gain_error", "track_cubic", "track_delay", "track_delay_square"]
    + ["comparator_offset"]
    + [f"comparator_trim_step_{b}" for b in range(TRIM_BITS)]
    + ["comparator_noise", "comparator_delay", "comparator_regeneration"]
)

# sine of the ENOB rows: 2^14 points, 7809 cycles (near Nyquist, coprime with
# the record), 95% of the specified range of VREF/alpha at alpha = 2, so that
# a converter whose gain is off clips or falls short as it would on a tester
RECORD = 2 ** 14
SINE_CYCLES = 7809
SINE_FRACTION = 0.95

# production trim on the model
ALPHA = 2
VREF = 1.0
VLSB = VREF / (ALPHA * 511)
# At 1/16 LSB the width steps put 0.12 mV into the estimate, enough to keep
# the worse of two codes, so the model ramps at 1/64 LSB.
RAMP_STEP = VLSB / 64
RAMP_HALF_SPAN = 6 * VLSB
TRIM_STEP = 0.6e-3


class ModelError(RuntimeError):
    pass


def ideal_parameters(alpha=2.0, offset=0.0, vref=1.0, sample_rate=250e3, noise=0.0, trim_steps=None,
                     delay=0.0, regeneration=0.0):
    """Eq. 2 of the reference report with ideal capacitors and an ideal track-and-hold.

    offset is the comparator's trip point at TRIM = 0, and each trim step is
    added when its bit is set.
    """
    if not alpha > 0:
        raise ModelError(f"alpha {alpha!r} must be positive")
    steps = list(trim_steps) if trim_steps is not None else [0.0] * TRIM_BITS
    if len(steps) != TRIM_BITS:
        raise ModelError(f"{len(steps)} trim steps given, {TRIM_BITS} needed")
    parameters = {"vref": vref, "sample_rate": sample_rate}
    for k in range(CAPACITORS):
        ratio = 2 ** k / (alpha * 511)
        parameters[f"dac_capacitance_{k}"] = ratio
        parameters[f"dac_charge_{k}"] = ratio * vref
    parameters.update(track_offset=0.0, track_gain_error=0.0, track_cubic=0.0, track_delay=0.0,
                      track_delay_square=0.0, comparator_offset=offset)
    for b, step in enumerate(steps):
        parameters[f"comparator_trim_step_{b}"] = step
    parameters.update(comparator_noise=noise, comparator_delay=delay, comparator_regeneration=regeneration)
    return parameters


def check_parameters(parameters):
    missing = [name for name in NAMES if name not in parameters]
    unknown = [name for name in parameters if name not in NAMES]
    if missing or unknown:
        raise ModelError(f"parameters missing {missing}, unknown {unknown}")
    for name in NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"parameter {name} = {value!r} is not a finite number")
    if not parameters["sample_rate"] > 0:
        raise ModelError("sample_rate must be positive")


def write_parameters(parameters, path, heading=None):
    check_parameters(parameters)
    lines = [f"# {heading}"] if heading else []
    lines += [f"{name} {float(parameters[name]):.12g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ModelError(f"{path} line {number} is not a name and a number: {line!r}")
        name, text = fields
        if name in parameters:
            raise ModelError(f"{path} line {number} repeats {name}")
        try:
            parameters[name] = float(text)
        except ValueError as error:
            raise ModelError(f"{path} line {number}: {text!r} is not a number") from error
    check_parameters(parameters)
    return parameters


def alpha_of(parameters):
    """Effective alpha: the hold capacitance over the DAC's."""
    return 1.0 / sum(parameters[f"dac_capacitance_{k}"] for k in range(CAPACITORS))


def comparator_offset(parameters, trim):
    return parameters["comparator_offset"] + sum(
        parameters[f"comparator_trim_step_{b}"] for b in range(TRIM_BITS) if trim >> b & 1)


class Model:
    """The model compiled once, run once for each list of points."""

    def __init__(self, folder=None):
        self._temporary = None
        if folder is None:
            self._temporary = tempfile.TemporaryDirectory(prefix="lift_charge_model_")
            folder = self._temporary.name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "conversions.vvp"
        self.runs = 0
        command = ["iverilog", "-g2012", "-o", str(self.binary)] + [str(ROOT / source) for source in SOURCES]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    def convert(self, parameters, points, seed=1):
        """One conversion for each (trim, vin) or (trim, vin, slope) point; the codes in order."""
        rows = [tuple(point) + (0.0,) * (3 - len(point)) for point in points]
        if not rows:
            raise ModelError("no points to convert")
        self.runs += 1
        stem = self.folder / f"run{self.runs}"
        parameter_file, point_file, code_file = (Path(f"{stem}.{suffix}") for suffix in ("parameters", "points", "codes"))
        write_parameters(parameters, parameter_file)
        with open(point_file, "w") as handle:
            for trim, vin, slope in rows:
                if not (isinstance(trim, (int, np.integer)) and 0 <= trim < 2 ** TRIM_BITS):
                    raise ModelError(f"trim code {trim!r} is not one of 0 to 63")
                handle.write(f"{int(trim)} {vin:.12e} {slope:.12e}\n")
        result = subprocess.run(
            ["vvp", "-n", str(self.binary), f"+parameters={parameter_file}", f"+points={point_file}",
             f"+codes={code_file}", f"+seed={int(seed)}"], capture_output=True, text=True)
        output = result.stdout + result.stderr
        match = re.search(r"^conversions = (\d+)$", result.stdout, re.MULTILINE)
        if result.returncode != 0 or match is None or "fatal" in output.lower():
            raise ModelError(f"model run failed:\n{output}")
        codes = np.loadtxt(code_file, dtype=int, ndmin=1)
        if int(match.group(1)) != len(rows) or len(codes) != len(rows):
            raise ModelError(f"model made {len(codes)} codes for {len(rows)} points")
        for path in (point_file, code_file):
            os.remove(path)
        return codes

    def close(self):
        if self._temporary is not None:
            self._temporary.cleanup()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def check_rate(parameters, rate):
    if rate is not None and not math.isclose(rate, parameters["sample_rate"], rel_tol=1e-9):
        raise ModelError(f"the parameters were measured at {parameters['sample_rate']:g} S/s, not {rate:g}")


def convert(parameters, points, rate=None, seed=1):
    check_rate(parameters, rate)
    with Model() as model:
        return model.convert(parameters, points, seed)


def sine_points(parameters, trim, input_offset=0.0, amplitude=None, cycles=SINE_CYCLES, record=RECORD):
    rate = parameters["sample_rate"]
    if amplitude is None:
        amplitude = SINE_FRACTION * parameters["vref"] / ALPHA
    frequency = cycles * rate / record
    time = np.arange(record) / rate
    phase = 2 * np.pi * frequency * time
    vin = input_offset + amplitude * np.sin(phase)
    slope = amplitude * 2 * np.pi * frequency * np.cos(phase)
    return [(trim, v, s) for v, s in zip(vin, slope)]


def enob(codes, cycles=SINE_CYCLES):
    """ENOB of a coherently sampled sine: (SINAD - 1.76)/6.02, SINAD against the sine itself."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8 or not 0 < cycles < len(codes) / 2:
        raise ModelError(f"a record of {codes.shape} codes with {cycles} cycles has no spectrum")
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    if not signal > 0 or not noise > 0:
        raise ModelError("the spectrum has no signal or no error")
    sinad = 10 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


def sine_enob(parameters, rate=None, trim=32, seed=1, input_offset=0.0, model=None):
    check_rate(parameters, rate)
    points = sine_points(parameters, trim, input_offset)
    if model is None:
        codes = convert(parameters, points, seed=seed)
    else:
        codes = model.convert(parameters, points, seed)
    return enob(codes)


def transition(model, parameters, trim, code, guess, span, steps=512):
    """Lowest input whose code reaches code, on a grid of span/steps around guess, from one model run."""
    step = span / steps
    grid = guess + np.arange(-span, span + step / 2, step)
    codes = model.convert(parameters, [(trim, v) for v in grid])
    reached = np.nonzero(codes >= code)[0]
    if reached.size == 0 or reached[0] == 0:
        raise ModelError(f"code {code} is not crossed within {span} V of {guess} V")
    return 0.5 * (grid[reached[0] - 1] + grid[reached[0]])


def ramp_widths(codes, step):
    """Widths of codes 511 and 512 from a slow ramp: hits times the step."""
    codes = np.asarray(codes)
    return Widths(step * np.count_nonzero(codes == 511), step * np.count_nonzero(codes == 512))


def trim(parameters, model, seed=1, centre=0.0):
    """The production trim of trim/procedure.py, run on the model as a tester would run it."""

    def msb_shorted(code):
        return bool(model.convert(parameters, [(code, 0.0)], seed)[0] >= 512)

    def measure(code):
        ramp = centre + np.arange(-RAMP_HALF_SPAN, RAMP_HALF_SPAN + RAMP_STEP / 2, RAMP_STEP)
        codes = model.convert(parameters, [(code, v) for v in ramp], seed)
        if codes[0] > 511 or codes[-1] < 512:
            raise ModelError(f"the ramp around {centre} V misses codes 511 and 512 at trim code {code}")
        return ramp_widths(codes, RAMP_STEP)

    return production_trim(msb_shorted, measure, ALPHA, VLSB, RAMP_STEP, TRIM_STEP)
