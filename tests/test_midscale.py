import pytest

from lift_charge import midscale
from tests.test_searches import FakeConverter, true_transitions


@pytest.mark.parametrize("vos", [0.4e-3, -2.5e-3])
def test_transitions_to_the_fine_resolution(vos):
    found = midscale.transitions(FakeConverter(lambda code: vos), 32, 27.0)
    for value, truth in zip(found, true_transitions(vos)):
        assert value == pytest.approx(truth, abs=midscale.RESOLUTION)
