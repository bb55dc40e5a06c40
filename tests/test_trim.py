import math

import pytest

from tests.charge_sharing import convert, lowest_input_reaching
from trim.procedure import CODES, TrimError, Widths, estimate_offset, production_trim, threshold_codes

RESOLUTION = 1e-6


def ideal_lsb(alpha):
    return 1.0 / (alpha * 511)


def ramp_tester(offset_of_code, alpha, cap_errors=None, first_shift=0.0):
    """measure(code) for the production trim: widths of codes 511 and 512 from transition searches."""
    def measure(code):
        vos = offset_of_code(code)
        transitions = [lowest_input_reaching(k, vos, alpha, cap_errors=cap_errors, first_shift=first_shift)
                       for k in (511, 512, 513)]
        return Widths(transitions[1] - transitions[0], transitions[2] - transitions[1])
    return measure


def shorted_tester(offset_of_code, alpha, first_shift=0.0):
    """msb_shorted(code) for the production trim: CODE9 with the inputs shorted."""
    return lambda code: bool(convert(0.0, offset_of_code(code), alpha, first_shift=first_shift)[0] >= 512)


def trim(offset_of_code, alpha=2, step=0.5 * 0.977e-3, first_shift=0.0):
    return production_trim(shorted_tester(offset_of_code, alpha, first_shift),
                           ramp_tester(offset_of_code, alpha, first_shift=first_shift),
                           alpha, ideal_lsb(alpha), RESOLUTION, step)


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


@pytest.mark.parametrize("step", [0.5e-3, -0.5e-3])
@pytest.mark.parametrize("untrimmed", [3e-3, -3e-3])
def test_threshold_lies_where_the_offset_changes_sign(untrimmed, step):
    offset = linear_trim(untrimmed, step)
    threshold = threshold_codes(shorted_tester(offset, 2))
    assert threshold.high == threshold.low + 1
    assert offset(threshold.low) * offset(threshold.high) < 0
    assert threshold.rising == (step > 0)


def test_threshold_outside_the_trim_range_fails():
    with pytest.raises(TrimError, match="outside the trim range"):
        threshold_codes(shorted_tester(linear_trim(40e-3, 0.5e-3), 2))


@pytest.mark.parametrize("alpha", [2, 3])
@pytest.mark.parametrize("untrimmed", [1.5e-3, -1.5e-3, 12e-3, -12e-3])
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_finds_the_best_code(alpha, untrimmed, sign):
    step = sign * 0.5 * 0.977e-3
    offset = linear_trim(untrimmed, step)
    result = trim(offset, alpha, abs(step))
    best = min(range(CODES), key=lambda code: abs(offset(code)))
    assert result.code == best
    assert abs(offset(result.code)) <= abs(step) / 2 + 1e-9
    assert result.offset == pytest.approx(offset(result.code), abs=5e-6)


def test_large_offset_lands_on_the_zero():
    # +12 LSB untrimmed at alpha 2 and 0.5 LSB steps: a line through codes 16
    # and 48 would point at code 4, while the zero lies at code 7.5.
    lsb = 0.977e-3
    offset = lambda code: 12 * lsb + 0.5 * lsb * (code - 31.5)
    result = trim(offset)
    assert result.code in (7, 8)
    assert abs(offset(result.code)) <= 0.25 * lsb + 1e-9


def test_trim_that_does_not_move_fails():
    with pytest.raises(TrimError):
        trim(lambda code: 2e-3)


def test_bad_step_fails():
    with pytest.raises(TrimError):
        trim(linear_trim(1e-3, 0.5e-3), step=0.0)


def test_bent_trim_settles_on_its_smallest_neighbour():
    lsb = 0.977e-3
    offset = lambda code: -9 * lsb + 0.6 * lsb * (code - 31.5) + 0.004 * lsb * (code - 31.5) ** 2
    result = trim(offset, step=0.6 * lsb)
    best = min(range(CODES), key=lambda code: abs(offset(code)))
    assert result.code == best


@pytest.mark.parametrize("shift", [0.35e-3, -0.35e-3])
def test_first_decision_shift_keeps_the_smallest_dnl(shift):
    # The threshold follows the first decision, which here sits a large part
    # of a step away from the later ones, so it lands one code off. The width
    # estimate sees the DNL itself, so the trim moves to the code whose codes
    # 511 and 512 are nearest one LSB.
    lsb = ideal_lsb(2)
    offset = linear_trim(0.1e-3, 0.6e-3)
    measure = ramp_tester(offset, 2, first_shift=shift)

    def dnl(code):
        widths = measure(code)
        return max(abs(widths.below / lsb - 1), abs(widths.above / lsb - 1))

    result = trim(offset, step=0.6e-3, first_shift=shift)
    assert result.code != result.threshold.low
    assert dnl(result.code) <= min(dnl(code) for code in range(26, 38)) + 0.02


@pytest.mark.parametrize("untrimmed_lsb", [-15, -11, -7, -3.5, -1, 0.3, 2.5, 6, 9.5, 13, 15.5])
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_across_the_whole_range(untrimmed_lsb, sign):
    lsb = 0.977e-3
    offset = linear_trim(untrimmed_lsb * lsb, sign * 0.5 * lsb)
    result = trim(offset)
    assert abs(offset(result.code)) <= 0.25 * lsb + 1e-9
