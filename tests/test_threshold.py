import pytest

from adc8 import threshold_bench
from adc8.threshold_bench import BRACKET, REACH, RESOLUTION


def comparator(trip, rising):
    """d1 of the upper (0 to +1) or the lower (-1 to 0) comparator, and the log of inputs it saw."""
    seen = []

    def decide(vin):
        seen.append(vin)
        return int(vin > trip) if rising else -int(vin < trip)
    return decide, seen


@pytest.mark.parametrize("offset", [0.1e-3, -0.6e-3, 0.52e-3, 0.9e-3, -1.4e-3])
@pytest.mark.parametrize("rising", [True, False])
def test_bisect_closes_on_the_trip_in_six_decisions(offset, rising):
    nominal = 0.125 if rising else -0.125
    decide, seen = comparator(nominal + offset, rising)
    low, high = threshold_bench.bisect(decide, nominal, above=1 if rising else 0)
    assert low < nominal + offset < high
    assert high - low == pytest.approx(RESOLUTION)
    assert len(seen) == len(set(seen)) == 6


def test_final_bracket_is_that_of_five_bisections_over_the_reach():
    assert RESOLUTION == pytest.approx(2 * REACH / 2**5)
    assert REACH == 2 * BRACKET


@pytest.mark.parametrize("offset", [1.6e-3, -1.6e-3])
def test_bisect_refuses_a_trip_beyond_reach(offset):
    decide, _ = comparator(0.125 + offset, True)
    with pytest.raises(ValueError, match="within"):
        threshold_bench.bisect(decide, 0.125, above=1)
