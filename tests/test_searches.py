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

    def concurrently(self, *jobs):
        return [job() for job in jobs]


def true_transitions(vos):
    return [lowest_input_reaching(code, vos, ALPHA) for code in (511, 512, 513)]


@pytest.mark.parametrize("vos", [0.3e-3, -0.3e-3, 1.5e-3, -1.5e-3, 12e-3, -12e-3])
def test_mid_scale_transitions(vos):
    found = msb_dnl.MidScale(FakeConverter(lambda code: vos)).transitions(32, 27.0)
    for value, truth in zip(found, true_transitions(vos)):
        assert value == pytest.approx(truth, abs=msb_dnl.RESOLUTION / 2)


@pytest.mark.parametrize("vos", [0.4e-3, -0.4e-3])
def test_first_neighbour_brackets_come_from_t512(vos):
    converter = FakeConverter(lambda code: vos)
    mid_scale = msb_dnl.MidScale(converter)
    mid_scale.msb_shorted(32)
    before = converter.conversions
    t512 = msb_dnl.transition(lambda vd: converter.msb(vd, 32, 27.0), *mid_scale.t512_bracket(32, 27.0))
    used = converter.conversions
    below, above = mid_scale.neighbour_brackets(32, 27.0, t512)
    t511 = msb_dnl.transition(lambda vd: converter.code(vd, 32, 27.0) >= 511, *below)
    t513 = msb_dnl.transition(lambda vd: converter.code(vd, 32, 27.0) >= 513, *above)
    for value, truth in zip((t511, t512, t513), true_transitions(vos)):
        assert value == pytest.approx(truth, abs=msb_dnl.RESOLUTION / 2)
    # a bracket of one LSB takes four trials to reach 1/16 LSB
    assert converter.conversions - used == 8
    assert used - before == 4


def test_mid_scale_asks_each_code_once():
    converter = FakeConverter(lambda code: 1e-3)
    mid_scale = msb_dnl.MidScale(converter)
    first = mid_scale.widths(40, 27.0)
    used = converter.conversions
    assert mid_scale.widths(40, 27.0) == first
    assert converter.conversions == used


def test_a_good_bracket_costs_only_the_bisection():
    calls = []
    edge = 0.3e-3

    def decides(vd):
        calls.append(vd)
        return vd >= edge

    found = msb_dnl.transition(decides, 0.0, msb_dnl.VLSB)
    assert found == pytest.approx(edge, abs=msb_dnl.RESOLUTION / 2)
    assert len(calls) == 4


@pytest.mark.parametrize("edge", [7.3e-3, -7.3e-3])
def test_transition_widens_a_bracket_that_misses(edge):
    found = msb_dnl.transition(lambda vd: vd >= edge, -1e-3, 1e-3)
    assert found == pytest.approx(edge, abs=msb_dnl.RESOLUTION / 2)


@pytest.mark.parametrize("decides", [lambda vd: False, lambda vd: True])
def test_transition_without_an_edge_fails(decides):
    with pytest.raises(MeasurementError):
        msb_dnl.transition(decides, -1e-3, 1e-3)


def test_known_decision_is_not_asked_again():
    calls = []

    def decides(vd):
        calls.append(vd)
        return vd >= -0.2e-3

    msb_dnl.transition(decides, -msb_dnl.VLSB, 0.0, {0.0: True})
    assert 0.0 not in calls


@pytest.mark.parametrize("gain", [1.0, 0.98])
def test_code_width_follows_the_gain(gain):
    class Scaled(FakeConverter):
        def code(self, vd, trim_code, temperature):
            return super().code(gain * vd, trim_code, temperature)

    width = msb_dnl.code_width(Scaled(lambda code: 0.0), 32, 27.0)
    assert width == pytest.approx(msb_dnl.VLSB / gain, rel=3e-3)


def test_code_width_of_a_dead_converter_fails():
    class Stuck(FakeConverter):
        def code(self, vd, trim_code, temperature):
            return 512

    with pytest.raises(MeasurementError):
        msb_dnl.code_width(Stuck(lambda code: 0.0), 32, 27.0)


@pytest.mark.parametrize("untrimmed", [12e-3, -12e-3, 1.5e-3, -1.5e-3])
@pytest.mark.parametrize("sign", [1, -1])
def test_trim_through_the_mid_scale_search(untrimmed, sign):
    step = sign * 0.6e-3
    offset_of_code = lambda code: untrimmed + (code - 31.5) * step
    converter = FakeConverter(offset_of_code)
    mid_scale = msb_dnl.MidScale(converter)
    result = msb_dnl.production_trim(mid_scale.msb_shorted, lambda code: mid_scale.widths(code, 27.0), ALPHA,
                                     msb_dnl.VLSB, msb_dnl.RESOLUTION, msb_dnl.TRIM_STEP)
    assert abs(offset_of_code(result.code)) <= 0.5 * abs(step) + msb_dnl.RESOLUTION
    widths = mid_scale.widths(result.code, 27.0)
    assert max(abs(widths.below / msb_dnl.VLSB - 1), abs(widths.above / msb_dnl.VLSB - 1)) < 0.5
    assert converter.conversions <= 40


def test_corner_search_starts_from_the_trim_code():
    # At the corner the offset has drifted by 0.3 mV; the brackets come from
    # the 27 C transitions of the same code.
    class Drifting(FakeConverter):
        def code(self, vd, trim_code, temperature):
            return super().code(vd - (0.3e-3 if temperature != 27.0 else 0.0), trim_code, temperature)

    converter = Drifting(lambda code: 0.1e-3)
    mid_scale = msb_dnl.MidScale(converter)
    mid_scale.msb_shorted(32)
    cold = mid_scale.transitions(32, 27.0)
    hot = mid_scale.transitions(32, 85.0)
    for before, after in zip(cold, hot):
        assert after - before == pytest.approx(0.3e-3, abs=msb_dnl.RESOLUTION)


@pytest.mark.parametrize("step", [0.6e-3, -0.45e-3])
def test_next_code_is_searched_from_predicted_brackets(step):
    converter = FakeConverter(lambda code: 0.2e-3 + (code - 32) * step)
    mid_scale = msb_dnl.MidScale(converter)
    for code in (0, 63, 32):
        mid_scale.msb_shorted(code)
    mid_scale.transitions(32, 27.0)
    used = converter.conversions
    found = mid_scale.transitions(33, 27.0)
    for value, truth in zip(found, true_transitions(0.2e-3 + step)):
        assert value == pytest.approx(truth, abs=msb_dnl.RESOLUTION / 2)
    # four trials for T512 and three for each of T511 and T513
    assert converter.conversions - used <= 11


class FakeTrip(comparator_trim.TripSearch):
    """A comparator whose trip point moves by step per code from trip_31_5 at the middle of the range.

    bend adds a carry error into code 32 and the codes above it, and drift
    moves every trip point with the temperature.
    """

    def __init__(self, trip_31_5, step, drift=0.0, bend=0.0):
        super().__init__(session=None, supply=1.2)
        self.trip_31_5, self.step, self.drift, self.bend = trip_31_5, step, drift, bend
        self.decisions_made = 0

    def trip_point(self, code, temperature):
        return (self.trip_31_5 + (code - 31.5) * self.step + (temperature - 27.0) * self.drift
                + (self.bend if code >= 32 else 0.0))

    def decides_high(self, vd, code, temperature):
        self.decisions_made += 1
        return vd > self.trip_point(code, temperature)


def smallest_code(search, temperature):
    return min(range(CODES), key=lambda code: abs(search.trip_point(code, temperature)))


@pytest.mark.parametrize("code", [0, 31, 32, 63])
@pytest.mark.parametrize("trip", [4.2e-3, -4.2e-3])
def test_trip_search_known_answer(code, trip):
    search = FakeTrip(trip, 0.6e-3)
    assert search.trip(code, 27.0) == pytest.approx(search.trip_point(code, 27.0), abs=comparator_trim.RESOLUTION)


def test_trip_search_widens_past_the_first_bracket():
    search = FakeTrip(0.08, 0.6e-3)
    assert search.trip(32, 27.0) == pytest.approx(search.trip_point(32, 27.0), abs=comparator_trim.RESOLUTION)


def test_comparator_that_never_decides_high_fails():
    search = FakeTrip(0.0, 0.6e-3)
    search.decides_high = lambda vd, code, temperature: False
    with pytest.raises(SimulationError, match="code 31"):
        search.trip(31, 27.0)


@pytest.mark.parametrize("untrimmed", [6e-3, -6e-3, 0.1e-3])
@pytest.mark.parametrize("step", [0.57e-3, -0.57e-3])
def test_figures_of_a_linear_trim(untrimmed, step):
    search = FakeTrip(untrimmed, step)
    found = comparator_trim.measure(search, 27.0)
    assert found["offset_before"] == pytest.approx(untrimmed, abs=comparator_trim.RESOLUTION)
    assert found["trim_step"] == pytest.approx(abs(step), rel=1e-3)
    assert found["trim_range"] == pytest.approx(31.5 * abs(step) - 0.0, abs=1.5 * comparator_trim.RESOLUTION)
    assert found["trim_code"] == smallest_code(search, 27.0)
    assert found["residual_offset"] == pytest.approx(abs(search.trip_point(found["trim_code"], 27.0)),
                                                     abs=comparator_trim.RESOLUTION)
    assert found["trim_code_27c"] == found["trim_code"]
    assert search.decisions_made <= 52


@pytest.mark.parametrize("bend", [0.25e-3, -0.25e-3])
def test_best_code_across_a_bent_carry(bend):
    # the zero crossing sits at the carry into code 32, where the step is off by bend
    search = FakeTrip(0.05e-3, 0.57e-3, bend=bend)
    found = comparator_trim.measure(search, 27.0)
    assert found["trim_code"] == smallest_code(search, 27.0)


def test_residual_offset_when_both_neighbours_are_further():
    search = FakeTrip(-0.1e-3, 0.6e-3)
    code, trip = comparator_trim.best_code(search, 27.0, 20, 0.6e-3, (-0.1, 0.1))
    assert code == 32
    assert trip == pytest.approx(search.trip_point(32, 27.0), abs=comparator_trim.RESOLUTION)


def test_flat_trim_fails():
    search = FakeTrip(0.0, 0.0)
    with pytest.raises(SimulationError, match="does not move"):
        comparator_trim.best_code(search, 27.0, 31, 0.0)


@pytest.mark.parametrize("drift", [20e-6, -20e-6])
def test_drift_from_a_27c_code(drift):
    search = FakeTrip(0.2e-3, -0.6e-3, drift=drift)
    found = comparator_trim.measure(search, 85.0)
    assert found["trim_code_27c"] == smallest_code(search, 27.0)
    assert found["trim_code"] == smallest_code(search, 85.0)
    assert found["trim_code"] != found["trim_code_27c"]
    assert found["drift_27c"] == pytest.approx(abs(search.trip_point(found["trim_code_27c"], 85.0)),
                                               abs=comparator_trim.RESOLUTION)
