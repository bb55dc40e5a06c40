import pytest

from lift_charge import comparator_trim, msb_dnl
from lift_charge.measure import MeasurementError
from lift_charge.spice import SimulationError
from tests.charge_sharing import convert, lowest_input_reaching
from trim.procedure import CODES

ALPHA = 2


class FakeConverter:
    """Stands in for the transistor session: eq. 2 with an offset that follows the trim code."""

    def __init__(self, offset_of_code):
        self.offset_of_code = offset_of_code
        self.conversions = 0

    def code(self, vd, trim_code, temperature):
        self.conversions += 1
        return int(convert(vd, self.offset_of_code(trim_code), ALPHA)[0])

    def msb(self, vd, trim_code, temperature):
        return self.code(vd, trim_code, temperature) >= 512


def true_transitions(vos):
    return [lowest_input_reaching(code, vos, ALPHA) for code in (511, 512, 513)]


@pytest.mark.parametrize("vos", [1.5e-3, -1.5e-3, 12e-3, -12e-3])
def test_mid_scale_transitions(vos):
    found = msb_dnl.MidScale(FakeConverter(lambda code: vos)).transitions(32, 27.0)
    for value, truth in zip(found, true_transitions(vos)):
        assert value == pytest.approx(truth, abs=msb_dnl.RESOLUTION)


def test_mid_scale_asks_each_code_once():
    converter = FakeConverter(lambda code: 1e-3)
    mid_scale = msb_dnl.MidScale(converter)
    first = mid_scale.widths(40, 27.0)
    used = converter.conversions
    assert mid_scale.widths(40, 27.0) == first
    assert converter.conversions == used


def test_bisect_widens_a_bracket_that_misses():
    edge = 7.3e-3
    found = msb_dnl.bisect(lambda vd: vd >= edge, -1e-3, 1e-3)
    assert found == pytest.approx(edge, abs=msb_dnl.RESOLUTION)


@pytest.mark.parametrize("decides", [lambda vd: False, lambda vd: True, lambda vd: vd < 0.0])
def test_bisect_without_a_rising_transition_fails(decides):
    with pytest.raises(MeasurementError):
        msb_dnl.bisect(decides, -1e-3, 1e-3)


@pytest.mark.parametrize("untrimmed", [12e-3, -12e-3, 1.5e-3, -1.5e-3])
def test_trim_through_the_mid_scale_search(untrimmed):
    step = 0.5 * msb_dnl.VLSB
    offset_of_code = lambda code: untrimmed + (code - 31.5) * step
    mid_scale = msb_dnl.MidScale(FakeConverter(offset_of_code))
    result = msb_dnl.production_trim(lambda code: mid_scale.widths(code, 27.0), ALPHA, msb_dnl.VLSB,
                                     msb_dnl.RESOLUTION)
    assert abs(offset_of_code(result.code)) <= 0.5 * step + 1e-9
    widths = mid_scale.widths(result.code, 27.0)
    assert max(abs(widths.below / msb_dnl.VLSB - 1), abs(widths.above / msb_dnl.VLSB - 1)) < 0.5


class FakeTrip(comparator_trim.TripSearch):
    """A comparator whose trip point moves by step per code from trip_31_5 at the middle of the range."""

    def __init__(self, trip_31_5, step, drift=0.0):
        super().__init__(session=None, supply=1.2)
        self.trip_31_5, self.step, self.drift = trip_31_5, step, drift
        self.decisions = 0

    def trip_point(self, code, temperature):
        return self.trip_31_5 + (code - 31.5) * self.step + (temperature - 27.0) * self.drift

    def decides_high(self, vd, code, temperature):
        self.decisions += 1
        return vd > self.trip_point(code, temperature)


@pytest.mark.parametrize("code", [0, 31, 32, 63])
@pytest.mark.parametrize("trip", [4.2e-3, -4.2e-3])
def test_trip_search_known_answer(code, trip):
    search = FakeTrip(trip, 0.6e-3)
    assert search.trip(code, 27.0) == pytest.approx(search.trip_point(code, 27.0), abs=comparator_trim.RESOLUTION)


def test_trip_search_outside_the_bracket_fails():
    with pytest.raises(SimulationError):
        FakeTrip(0.08, 0.6e-3).trip(32, 27.0)


@pytest.mark.parametrize("untrimmed", [6e-3, -6e-3])
def test_best_code_nulls_the_trip_point(untrimmed):
    search = FakeTrip(untrimmed, -0.6e-3)
    low_end, high_end = search.trip(0, 27.0), search.trip(CODES - 1, 27.0)
    code, offset = comparator_trim.best_code(search, 27.0, low_end, high_end)
    assert abs(offset(code)) <= 0.3e-3 + comparator_trim.RESOLUTION
    assert abs(search.trip_point(code, 27.0)) <= 0.3e-3


def test_drift_from_a_27c_code():
    search = FakeTrip(6e-3, -0.6e-3, drift=20e-6)
    low_end, high_end = search.trip(0, 85.0), search.trip(CODES - 1, 85.0)
    code_27c, _ = comparator_trim.best_code(search, 27.0, low_end, high_end)
    drift = search.trip(code_27c, 85.0)
    assert drift == pytest.approx(search.trip_point(code_27c, 27.0) + 58 * 20e-6, abs=comparator_trim.RESOLUTION)
