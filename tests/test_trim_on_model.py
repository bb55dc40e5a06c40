import pytest

from lift_charge import model as converter_model
from trim.procedure import TrimError

STEP = 0.6e-3

# carry steps a few percent off, as the transistor banks show them
BIT_ERRORS = [1.03, 0.97, 1.02, 0.98, 1.01, 0.99]


@pytest.fixture(scope="module")
def model():
    with converter_model.Model() as compiled:
        yield compiled


def parameters_crossing_zero_at(code, sign, noise=70e-6):
    """Trim steps of either sign, with the offset through zero just past code."""
    steps = [sign * STEP * 2 ** b * error for b, error in enumerate(BIT_ERRORS)]
    parameters = converter_model.ideal_parameters(trim_steps=steps, noise=noise)
    parameters["comparator_offset"] = -converter_model.comparator_offset(parameters, code) - sign * 0.35 * STEP
    return parameters


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("crossing", [1, 12, 30, 31, 33, 50, 62])
def test_trim_across_the_range(model, crossing, sign):
    parameters = parameters_crossing_zero_at(crossing, sign)
    result = converter_model.trim(parameters, model)
    offsets = {code: converter_model.comparator_offset(parameters, code) for code in range(64)}
    best = min(abs(value) for value in offsets.values())
    assert abs(offsets[result.code]) <= best + 0.1e-3
    assert abs(offsets[result.code]) <= 0.5e-3


@pytest.mark.parametrize("offset", [-25e-3, 25e-3])
def test_offset_outside_the_trim_range_fails(model, offset):
    parameters = parameters_crossing_zero_at(31, 1)
    parameters["comparator_offset"] += offset
    with pytest.raises(TrimError):
        converter_model.trim(parameters, model)
