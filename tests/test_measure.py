import math

import numpy as np
import pytest

from lift_charge.measure import (
    MeasurementError, best_fit_error, best_fit_line, crossings, decode_codes, first_valid_periods,
    mean_current, read_wrdata, sine_fit_residual,
)

SUPPLY = 1.2


def pulse_train(codes, period=1e-6, width=0.25e-6, points=2000):
    time = np.linspace(0, period * (len(codes) + 1), points * (len(codes) + 1))
    done = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    for index, code in enumerate(codes):
        start = (index + 0.5) * period
        inside = (time >= start) & (time < start + width)
        done[inside] = SUPPLY
        loaded = time >= start - 0.01 * period
        for weight in range(10):
            bits[weight][loaded] = SUPPLY * ((code >> weight) & 1)
    return time, done, bits


def test_codes_in_order_and_bit_weights():
    codes = [1, 512, 1023, 0, 341]
    time, done, bits = pulse_train(codes)
    decoded = decode_codes(time, done, bits, SUPPLY)
    assert [code for _, code in decoded] == codes
    assert decoded[0][0] == pytest.approx(0.5e-6, rel=1e-3)


def test_cut_pulse_fails():
    time, done, bits = pulse_train([3, 5])
    keep = time < 1.6e-6
    with pytest.raises(MeasurementError):
        decode_codes(time[keep], done[keep], [bit[keep] for bit in bits], SUPPLY)


def test_bit_between_levels_fails():
    time, done, bits = pulse_train([3])
    bits[4][:] = 0.5 * SUPPLY
    with pytest.raises(MeasurementError):
        decode_codes(time, done, bits, SUPPLY)


def test_crossing_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, value, 0.25, rising=True)) == pytest.approx([0.25, 2.25])
    assert list(crossings(time, value, 0.25, rising=False)) == pytest.approx([1.75])


def test_best_fit_error_known_answer():
    assert best_fit_error([-1, 0, 1], [0, 1, 0]) == pytest.approx(2 / 3)
    assert best_fit_error([1, 0, -1], [0, 1, 0]) == pytest.approx(2 / 3)
    inputs = np.linspace(-0.45, 0.45, 8)
    assert best_fit_error(inputs, 1024 * inputs + 512) == pytest.approx(0, abs=1e-9)


def test_stuck_converter_fails_the_gain():
    inputs = np.linspace(-0.45, 0.45, 8)
    assert best_fit_error(inputs, 1024 * inputs + 512, gain=1024) == pytest.approx(0, abs=1e-9)
    with pytest.raises(MeasurementError):
        best_fit_error(inputs, np.full(8, 1023), gain=1024)
    with pytest.raises(MeasurementError):
        best_fit_error(inputs, 512 * inputs + 512, gain=1024)


def test_best_fit_line_known_slope():
    inputs = np.linspace(-0.45, 0.45, 8)
    assert best_fit_line(inputs, 1022 * inputs + 511.5) == pytest.approx((1022, 511.5))
    assert best_fit_line(inputs[::-1], -1004 * inputs[::-1] + 3) == pytest.approx((-1004, 3))


def test_best_fit_line_bad_input():
    with pytest.raises(MeasurementError):
        best_fit_line([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError):
        best_fit_line([0, 0, 0], [0, 1, 2])


def test_best_fit_error_bad_input():
    with pytest.raises(MeasurementError):
        best_fit_error([0, 1, 2], [0, 1])
    with pytest.raises(MeasurementError):
        best_fit_error([0, 1], [0, 1])
    with pytest.raises(MeasurementError):
        best_fit_error([0, 1, float("nan")], [0, 1, 2])


def test_mean_current_known_answers():
    time = np.array([0.0, 0.5, 0.5, 1.0])
    current = np.array([1.0, 1.0, 0.0, 0.0])
    assert mean_current(time, current, 0.0, 1.0) == pytest.approx(0.5)
    assert mean_current(time, current, 0.0, 0.25) == pytest.approx(1.0)
    assert mean_current(time, current, 0.0, 0.75) == pytest.approx(2 / 3)
    ramp_time = np.linspace(0, 1, 11)
    assert mean_current(ramp_time, ramp_time, 0.05, 0.95) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        mean_current(ramp_time, ramp_time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        mean_current(ramp_time, ramp_time, 0.5, 0.5)


def test_first_valid_periods():
    period = 4e-6
    assert first_valid_periods(1e-6, [5.4e-6, 9.4e-6, 13.4e-6], [900, 512, 514], period) == pytest.approx(2.1)
    assert first_valid_periods(1e-6, [5.4e-6, 9.4e-6, 13.4e-6], [515, 900, 514], period) == pytest.approx(1.1)
    with pytest.raises(MeasurementError):
        first_valid_periods(1e-6, [5.4e-6], [514], period)


def test_sine_fit_residual():
    times = np.arange(64) * 4e-6
    frequency = 250e3 * 61 / 128
    clean = 0.5 * np.sin(2 * math.pi * frequency * times + 0.3) + 0.01
    assert sine_fit_residual(times, clean, frequency) == pytest.approx(0, abs=1e-12)
    tone = 1e-3 * np.sin(2 * math.pi * 250e3 * 13 / 128 * times)
    assert sine_fit_residual(times, clean + tone, frequency) == pytest.approx(1e-3 / math.sqrt(2), rel=0.02)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(done) i(vdda)\n 0 0 1e-6\n 1e-9 1.2 2e-6\n 2e-9 0 3e-6\n")
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(done)", "i(vdda)"]
    assert columns["i(vdda)"][1] == pytest.approx(2e-6)


@pytest.mark.parametrize("text", [
    " time v(done)\n 0 0\n 1e-9 x\n 2e-9 0\n",
    " time v(done)\n 0 0\n 1e-9\n 2e-9 0\n",
    " time v(done)\n",
    " time v(done)\n 0 0\n 2e-9 1\n 1e-9 0\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
