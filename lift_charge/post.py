"""Figures of the converter benches, from what their decks wrote to the run folder."""

import os
import sys
from pathlib import Path

import numpy as np

from lift_charge.measure import (
    MeasurementError, best_fit_error, best_fit_line, column, crossings, decode_codes, first_valid_periods,
    mean_current, read_wrdata, sine_fit_residual, VLSB,
)

PERIOD = 16 / 4e6

# 511 units shared at alpha = 2 with a 1.0 V reference
IDEAL_GAIN = 2 * 511 / 1.0


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise MeasurementError("neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")
    return float(value)


def converter_codes(columns):
    bits = [column(columns, f"code{weight}") for weight in range(10)]
    return decode_codes(column(columns, "time"), column(columns, "done"), bits, supply())


def differential_input(columns, moments):
    time = column(columns, "time")
    difference = column(columns, "inp_src") - column(columns, "inn_src")
    return np.interp(moments, time, difference)


def dc_linearity(folder):
    columns = read_wrdata(folder / "converter.txt")
    codes = converter_codes(columns)
    if len(codes) != 8:
        raise MeasurementError(f"expected 8 codes, found {len(codes)}")
    moments = [moment for moment, _ in codes]
    linearity_figures(differential_input(columns, moments), [code for _, code in codes])


def linearity_figures(inputs, codes):
    for index, (vin, code) in enumerate(zip(inputs, codes), start=1):
        print(f"input_{index}_mv = {1e3 * vin:.1f}")
        print(f"code_{index} = {code}")
    print(f"max_error_lsb = {best_fit_error(inputs, codes, gain=1 / VLSB):.3f}")
    slope, _ = best_fit_line(inputs, codes)
    print(f"slope_codes_per_v = {slope:.2f}")
    print(f"slope_error_pct = {100 * abs(slope / IDEAL_GAIN - 1):.3f}")


def wake(folder):
    columns = read_wrdata(folder / "converter.txt")
    codes = converter_codes(columns)
    falls = crossings(column(columns, "time"), column(columns, "pd_src"), supply() / 2, rising=False)
    if len(falls) != 1:
        raise MeasurementError(f"expected one release of power-down, found {len(falls)}")
    release = falls[0]
    for index, (moment, code) in enumerate(codes, start=1):
        print(f"code_{index} = {code}")
    periods = first_valid_periods(release, [m for m, _ in codes], [c for _, c in codes], PERIOD)
    print(f"first_valid_periods = {periods:.3f}")


def converting_current(folder):
    columns = read_wrdata(folder / "converter.txt")
    codes = converter_codes(columns)
    if len(codes) < 5:
        raise MeasurementError(f"expected 5 codes or more, found {len(codes)}")
    start, stop = codes[-5][0], codes[-1][0]
    time = column(columns, "time")
    analog = mean_current(time, -column(columns, "i(vdda)"), start, stop)
    reference = mean_current(time, -column(columns, "i(vref)"), start, stop)
    print(f"vdda_ua = {1e6 * analog:.3f}")
    print(f"vref_ua = {1e6 * reference:.3f}")
    print(f"total_ua = {1e6 * (analog + reference):.3f}")


def powerdown_current(folder):
    columns = read_wrdata(folder / "converter.txt")
    time = column(columns, "time")
    start, stop = time[-1] - 5e-6, time[-1]
    analog = mean_current(time, -column(columns, "i(vdda)"), start, stop)
    reference = mean_current(time, -column(columns, "i(vref)"), start, stop)
    print(f"pd_current_na = {1e9 * (analog + reference):.3f}")


def track_hold_sine(folder):
    path = folder / "th_samples.txt"
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != 3:
        raise MeasurementError(f"{path}: expected three columns")
    frequency = float(os.environ.get("TH_FREQUENCY", str(250e3 * 61 / 128)))
    residual = sine_fit_residual(rows[:, 0], rows[:, 2], frequency)
    print(f"sampled_error_lsb_rms = {residual / VLSB:.4f}")


BENCHES = {
    "dc_linearity": dc_linearity,
    "wake": wake,
    "supply_current": converting_current,
    "powerdown": powerdown_current,
    "track_hold_sine": track_hold_sine,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m lift_charge.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[arguments[0]](run_folder())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
