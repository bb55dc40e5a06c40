"""Generates the datasheet's PNG plots from the model, the ENOB closed form and comparator_trip runs."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lift_charge import enob_closed_form as closed  # noqa: E402
from lift_charge import model  # noqa: E402

PLOTS = ("enob", "spectrum", "dnl", "trim")
CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (6, 4)
DPI = 100
ALPHA = 2.0
MODEL_OFFSETS = [offset * 1e-3 for offset in (-16, -12, -8, -4, 0, 4, 8, 12, 16)]
RAMP_STEPS_PER_LSB = 16
RAMP_MARGIN_LSB = 40
SPECTRUM_RATE = 250e3
TRIP_DECK = ROOT / "benches" / "comparator_trip.sp"


class PlotError(Exception):
    pass


# inputs

def bench_trim_codes(deck=TRIP_DECK):
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {deck}: {error}") from error
    match = re.search(r"^set codes = \(([\d\s]+)\)\s*$", text, re.MULTILINE)
    if match is None:
        raise PlotError(f"{deck} has no 'set codes = ( ... )' line")
    return sorted(int(code) for code in match.group(1).split())


def read_trip_log(path, codes):
    """Trip point in mV of each trim code that the comparator_trip bench printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    trips = {}
    for number, line in enumerate(lines, 1):
        if not line.startswith("vos_code"):
            continue
        match = re.fullmatch(r"vos_code(\d+)_mv = (\S+)", line.strip())
        if match is None:
            raise PlotError(f"{path} line {number} is garbled: {line!r}")
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path} line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path} line {number}: trip point {value} is not finite")
        if code in trips:
            raise PlotError(f"{path} line {number} repeats trim code {code}")
        trips[code] = value
    missing = sorted(set(codes) - set(trips))
    unknown = sorted(set(trips) - set(codes))
    if missing or unknown:
        raise PlotError(f"{path}: trim codes missing {missing}, not in the bench {unknown}")
    return [trips[code] for code in codes]


def trip_logs(run_folders, corners=CORNERS):
    """The comparator_trip log of each corner, found in the given run folders."""
    found = {}
    for folder in run_folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"run folder {folder} does not exist")
        for log in sorted(folder.glob("spec/comparator_trip/*/run.log")):
            corner = log.parent.name
            if corner in found:
                raise PlotError(f"corner {corner} is in both {found[corner]} and {log}")
            found[corner] = log
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"no comparator_trip log for {missing} in {[str(folder) for folder in run_folders]}")
    return {corner: found[corner] for corner in corners}


def read_parameters(path):
    try:
        return model.read_parameters(path)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    except model.ModelError as error:
        raise PlotError(str(error)) from error


# figures from codes

def spectrum_dbfs(codes):
    """Each bin's amplitude against a full-scale sine of 2^(B-1) codes, in dB."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 8:
        raise PlotError(f"a record of shape {codes.shape} has no spectrum")
    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / len(codes)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amplitude / 2 ** (model.BITS - 1))


def dnl_inl(codes, bits=model.BITS):
    """DNL of codes 1 .. 2^B - 2 and INL of transitions 1 .. 2^B - 1 from a slow ramp.

    Widths are hit counts divided by the mean over codes 1 .. 2^B - 2, so the
    INL runs from 0 to 0 between the end transitions.
    """
    codes = np.asarray(codes)
    top = 2 ** bits - 1
    if codes.ndim != 1 or codes.size == 0 or np.any(codes < 0) or np.any(codes > top):
        raise PlotError("ramp codes missing or out of range")
    # Comparator noise can step a slow ramp back by one code near a transition.
    if np.any(np.diff(codes) < -1):
        raise PlotError("ramp codes fall by more than one code, so the ramp is not slow or not rising")
    if codes[0] != 0 or codes[-1] != top:
        raise PlotError(f"the ramp runs from code {codes[0]} to {codes[-1]}, not over the whole range")
    hits = np.bincount(codes, minlength=top + 1)[1:top].astype(float)
    dnl = hits / hits.mean() - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return dnl, inl


# plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, path):
    import matplotlib.pyplot as plt
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_enob(compiled, path):
    offsets = np.linspace(-17e-3, 17e-3, 171)
    curve = [closed.sine_enob(offset, ALPHA) for offset in offsets]
    simulated = [model.sine_enob(model.ideal_parameters(alpha=ALPHA, offset=offset), trim=32, model=compiled)
                 for offset in MODEL_OFFSETS]

    figure, (axis,) = new_figure()
    axis.plot(offsets * 1e3, curve, label="closed form")
    axis.plot(np.array(MODEL_OFFSETS) * 1e3, simulated, "o", label="model, 2^14-point FFT")
    axis.set_xlabel("comparator offset (mV)")
    axis.set_ylabel("ENOB (bits)")
    axis.set_title(f"95% full-scale sine, alpha = {ALPHA:g}, ideal blocks")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, path)


def trim_code(compiled, parameters, choice):
    if choice != "production":
        return int(choice)
    try:
        return model.trim(parameters, compiled).code
    except ValueError as error:
        raise PlotError(f"the production trim failed on the model: {error}") from error


def plot_spectrum(compiled, parameters, trim, label, path):
    if not math.isclose(parameters["sample_rate"], SPECTRUM_RATE, rel_tol=1e-9):
        raise PlotError(f"the parameters were measured at {parameters['sample_rate']:g} S/s, "
                        f"not {SPECTRUM_RATE:g}")
    codes = compiled.convert(parameters, model.sine_points(parameters, trim), seed=1)
    enob = model.enob(codes)
    level = spectrum_dbfs(codes)
    frequency = np.arange(len(level)) * parameters["sample_rate"] / len(codes)

    figure, (axis,) = new_figure()
    axis.plot(frequency[1:] / 1e3, level[1:], linewidth=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_title(f"model at 250 kS/s, TRIM {trim}, ENOB {enob:.2f} ({label})", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_dnl_inl(compiled, parameters, trim, label, path):
    step = parameters["vref"] / (model.alpha_of(parameters) * 511)
    half_span = (511 + RAMP_MARGIN_LSB) * step
    ramp = np.arange(-half_span, half_span, step / RAMP_STEPS_PER_LSB)
    codes = compiled.convert(parameters, [(trim, vin) for vin in ramp], seed=1)
    dnl, inl = dnl_inl(codes)

    figure, (upper, lower) = new_figure(rows=2)
    upper.plot(np.arange(1, len(dnl) + 1), dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"model at TRIM {trim}, ramp of 1/{RAMP_STEPS_PER_LSB} LSB ({label})", fontsize=9)
    lower.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    save(figure, path)


def plot_trim(run_folders, path):
    codes = bench_trim_codes()
    figure, (axis,) = new_figure()
    for corner, log in trip_logs(run_folders).items():
        axis.plot(codes, read_trip_log(log, codes), "o-", markersize=3, label=corner)
    axis.set_xlabel("TRIM code")
    axis.set_ylabel("comparator offset (mV)")
    axis.set_title("comparator trip point against trim code (transistors)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, help="model parameter file at 250 kS/s")
    parser.add_argument("--trim", default="production",
                        help="trim code for the spectrum and the ramp, or 'production' for the model's own trim")
    parser.add_argument("--trip-runs", type=Path, nargs="+", default=[],
                        help="signoff run folders that hold comparator_trip at tt, ss_cold and ff_hot")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)

    if options.trim != "production" and not (options.trim.isdigit() and int(options.trim) < 64):
        parser.error(f"--trim {options.trim!r} is neither 0 to 63 nor 'production'")
    if {"spectrum", "dnl"} & set(options.only) and options.parameters is None:
        parser.error("the spectrum and DNL plots need --parameters")
    if "trim" in options.only and not options.trip_runs:
        parser.error("the trim plot needs --trip-runs")

    # read every input before the long model runs
    parameters = read_parameters(options.parameters) if options.parameters else None
    if "trim" in options.only:
        codes = bench_trim_codes()
        for log in trip_logs(options.trip_runs).values():
            read_trip_log(log, codes)
    options.out.mkdir(parents=True, exist_ok=True)

    if {"enob", "spectrum", "dnl"} & set(options.only):
        with model.Model() as compiled:
            if "enob" in options.only:
                plot_enob(compiled, options.out / "enob_vs_offset.png")
            if {"spectrum", "dnl"} & set(options.only):
                trim = trim_code(compiled, parameters, options.trim)
                label = options.parameters.name
                if "spectrum" in options.only:
                    plot_spectrum(compiled, parameters, trim, label, options.out / "spectrum_250k.png")
                if "dnl" in options.only:
                    plot_dnl_inl(compiled, parameters, trim, label, options.out / "dnl_inl.png")
    if "trim" in options.only:
        plot_trim(options.trip_runs, options.out / "trim_offset.png")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, model.ModelError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
