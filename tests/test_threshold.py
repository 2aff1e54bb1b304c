import pytest

from adc8 import threshold_bench


@pytest.mark.parametrize("trip, rising", [(0.1251, True), (-0.1249, False)])
def test_bisect_closes_on_the_trip_from_either_side(trip, rising):
    def decide(vin):
        return int(vin > trip) if rising else -int(vin < trip)
    centre = 0.125 if rising else -0.125
    low, high = threshold_bench.bisect(decide, centre - threshold_bench.BRACKET, centre + threshold_bench.BRACKET)
    assert low < trip < high
    assert high - low == pytest.approx(2 * threshold_bench.BRACKET / 2**threshold_bench.STEPS)


def test_bisect_refuses_a_bracket_without_a_change():
    with pytest.raises(ValueError):
        threshold_bench.bisect(lambda vin: 0, 0.12, 0.13)
