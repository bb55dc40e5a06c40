"""Measurements on converter waveforms and codes."""

import math

import numpy as np

VLSB = 1.0 / 1024


class MeasurementError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated column names {names}")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(columns[names[0]]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return columns


def column(columns, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in columns:
            return columns[key]
    raise MeasurementError(f"no column {name} among {sorted(columns)}")


def crossings(time, value, level, rising=True):
    """Interpolated times where value crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_codes(time, done, bits, supply):
    """Codes read in the middle of each DONE pulse.

    bits lists the CODE waveforms from bit 0 up. Every pulse must be whole and
    every bit must sit clearly at a logic level when it is read.
    """
    time = np.asarray(time, dtype=float)
    rises = crossings(time, done, supply / 2, rising=True)
    falls = crossings(time, done, supply / 2, rising=False)
    if np.asarray(done)[0] > supply / 2:
        raise MeasurementError("DONE is high when the record starts")
    if len(falls) != len(rises) or np.any(falls < rises):
        raise MeasurementError("DONE pulse cut off by the end of the record")
    results = []
    for rise, fall in zip(rises, falls):
        moment = 0.5 * (rise + fall)
        code = 0
        for weight, bit in enumerate(bits):
            level = float(np.interp(moment, time, bit))
            if 0.3 * supply < level < 0.7 * supply:
                raise MeasurementError(f"CODE{weight} at {level:.3f} V is no logic level at {moment:.4e} s")
            code |= (level > supply / 2) << weight
        results.append((rise, code))
    return results


def best_fit_line(inputs, codes):
    """Slope and intercept of the least-squares line through the codes."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.ndim != 1:
        raise MeasurementError("inputs and codes differ in length")
    if len(inputs) < 3:
        raise MeasurementError("a line needs three points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise MeasurementError("input or code that is not finite")
    if np.ptp(inputs) == 0:
        raise MeasurementError("all inputs are equal")
    slope, intercept = np.polyfit(inputs, codes, 1)
    return float(slope), float(intercept)


def best_fit_error(inputs, codes, gain=None, gain_tolerance=0.1):
    """Largest distance in LSB of the codes from their least-squares line.

    With gain (codes per volt) given, a line whose slope is further from it than
    gain_tolerance fails, so that a converter stuck at one code is no pass.
    """
    slope, intercept = best_fit_line(inputs, codes)
    if gain is not None and abs(slope / gain - 1) > gain_tolerance:
        raise MeasurementError(f"the codes rise {slope:.1f} per volt, not about {gain:.0f}")
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    return float(np.max(np.abs(codes - (slope * inputs + intercept))))


def mean_current(time, current, start, stop):
    """Average of a current over [start, stop], with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not stop > start:
        raise MeasurementError("the window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.3e}..{stop:.3e} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, points) / (stop - start))


def first_valid_periods(release, done_times, codes, period, tolerance=2):
    """Conversion periods from the release of power-down to the first code
    within tolerance of the settled (last) code."""
    if len(codes) < 2 or len(codes) != len(done_times):
        raise MeasurementError("need two codes or more, each with its time")
    settled = codes[-1]
    for moment, code in zip(done_times, codes):
        if moment < release:
            continue
        if abs(code - settled) <= tolerance:
            return (moment - release) / period
    raise MeasurementError("no code after the release")


def sine_fit_residual(times, values, frequency):
    """rms of what is left after a least-squares sine of known frequency."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or len(times) < 4:
        raise MeasurementError("a sine fit needs four samples or more")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * times), np.cos(omega * times), np.ones_like(times)])
    weights, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ weights
    return float(np.sqrt(np.mean(residual ** 2)))
