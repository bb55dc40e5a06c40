import math

import pytest

from tests.charge_sharing import lowest_input_reaching
from trim.procedure import TrimError, Widths, estimate_offset, production_trim

RESOLUTION = 1e-6


def ideal_lsb(alpha):
    return 1.0 / (alpha * 511)


def ramp_tester(offset_of_code, alpha, cap_errors=None):
    """measure(code) for the production trim: widths of codes 511 and 512 from transition searches."""
    def measure(code):
        vos = offset_of_code(code)
        transitions = [lowest_input_reaching(k, vos, alpha, cap_errors=cap_errors) for k in (511, 512, 513)]
        return Widths(transitions[1] - transitions[0], transitions[2] - transitions[1])
    return measure


@pytest.mark.parametrize("alpha", [2, 3])
@pytest.mark.parametrize("vos", [1.5e-3, -1.5e-3, 0.4e-3, -0.4e-3])
def test_estimate_small_offsets(alpha, vos):
    lsb = ideal_lsb(alpha)
    widths = ramp_tester(lambda code: vos, alpha)(0)
    assert estimate_offset(widths, alpha, lsb, RESOLUTION) == pytest.approx(vos, abs=5e-6)


@pytest.mark.parametrize("vos", [12e-3, -12e-3, 5e-3, -5e-3])
def test_estimate_with_a_missing_code(vos):
    alpha = 2
    lsb = ideal_lsb(alpha)
    widths = ramp_tester(lambda code: vos, alpha)(0)
    missing = widths.below if vos > 0 else widths.above
    assert missing <= RESOLUTION
    assert estimate_offset(widths, alpha, lsb, RESOLUTION) == pytest.approx(vos, abs=5e-6)


def test_estimate_cancels_msb_capacitor_error():
    alpha = 2
    lsb = ideal_lsb(alpha)
    errors = [0.0] * 8 + [0.002]
    widths = ramp_tester(lambda code: 1.0e-3, alpha, cap_errors=errors)(0)
    assert widths.below != pytest.approx(widths.above, abs=1e-6)
    assert estimate_offset(widths, alpha, lsb, RESOLUTION) == pytest.approx(1.0e-3, abs=5e-6)


def test_estimate_rejects_bad_widths():
    for widths in (Widths(-1e-4, 1e-3), Widths(float("nan"), 1e-3), Widths(0.0, 0.0)):
        with pytest.raises(TrimError):
            estimate_offset(widths, 2, ideal_lsb(2), RESOLUTION)


def linear_trim(untrimmed, step):
    return lambda code: untrimmed + step * (code - 31.5)


@pytest.mark.parametrize("alpha", [2, 3])
@pytest.mark.parametrize("untrimmed", [1.5e-3, -1.5e-3, 12e-3, -12e-3])
def test_trim_finds_the_best_code(alpha, untrimmed):
    step = -0.5 * 0.977e-3
    offset = linear_trim(untrimmed, step)
    result = production_trim(ramp_tester(offset, alpha), alpha, ideal_lsb(alpha), RESOLUTION)
    best = min(range(64), key=lambda code: abs(offset(code)))
    assert result.code == best
    assert abs(offset(result.code)) <= abs(step) / 2 + 1e-9
    assert result.offset == pytest.approx(offset(result.code), abs=5e-6)


def test_large_offset_lands_on_the_zero_not_on_the_line():
    # +12 LSB untrimmed at alpha 2 and 0.5 LSB steps: the first line through
    # codes 16 and 48 points at code 4 while the zero lies at code 7.5.
    lsb = 0.977e-3
    offset = lambda code: 12 * lsb + 0.5 * lsb * (code - 31.5)
    result = production_trim(ramp_tester(offset, 2), 2, ideal_lsb(2), RESOLUTION)
    assert result.code in (7, 8)
    assert abs(offset(result.code)) <= 0.25 * lsb + 1e-9


def test_trim_that_does_not_move_fails():
    with pytest.raises(TrimError):
        production_trim(ramp_tester(lambda code: 2e-3, 2), 2, ideal_lsb(2), RESOLUTION)


def test_bent_trim_settles_on_its_smallest_neighbour():
    lsb = 0.977e-3
    offset = lambda code: -9 * lsb + 0.6 * lsb * (code - 31.5) + 0.004 * lsb * (code - 31.5) ** 2
    result = production_trim(ramp_tester(offset, 2), 2, ideal_lsb(2), RESOLUTION)
    best = min(range(64), key=lambda code: abs(offset(code)))
    assert result.code == best


@pytest.mark.parametrize("untrimmed_lsb", [-15, -11, -7, -3.5, -1, 0.3, 2.5, 6, 9.5, 13, 15.5])
def test_trim_across_the_whole_range(untrimmed_lsb):
    lsb = 0.977e-3
    offset = linear_trim(untrimmed_lsb * lsb, -0.5 * lsb)
    result = production_trim(ramp_tester(offset, 2), 2, ideal_lsb(2), RESOLUTION)
    assert abs(offset(result.code)) <= 0.25 * lsb + 1e-9
