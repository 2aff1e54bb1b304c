import numpy as np
import pytest

from adc8 import measure, trim
from adc8.measure import LSB, VREF


# CONVERSION OFFSET
def convert(vin, offset, vref=VREF):
    """Ideal redundant cyclic conversion of vin + offset: d1..d7 and r7."""
    residue = vin + offset
    decisions = []
    for _ in range(7):
        d = 1 if residue > vref / 4 else (-1 if residue < -vref / 4 else 0)
        decisions.append(d)
        residue = 2 * residue - d * vref
    return decisions, residue


@pytest.mark.parametrize("vin", [0.0, 0.1234, -0.3, 0.47])
@pytest.mark.parametrize("offset_lsb", [-3.7, 0.0, 1.3, 5.2])
def test_offset_of_an_ideal_conversion_is_the_injected_one(vin, offset_lsb):
    decisions, residue = convert(vin, offset_lsb * LSB)
    measured = measure.conversion_offset_lsb(decisions, residue, vin)
    assert measured == pytest.approx(offset_lsb + measure.MAPPING_OFFSET_LSB, abs=1e-6)


def test_offset_weighs_the_last_residue_by_two_to_the_seventh():
    base = measure.conversion_offset_lsb([0] * 7, 0.0, 0.0)
    moved = measure.conversion_offset_lsb([0] * 7, 128 * LSB, 0.0)
    assert moved - base == pytest.approx(1.0)


def test_offset_sign_follows_the_first_decision():
    up = measure.conversion_offset_lsb([1, 0, 0, 0, 0, 0, 0], 0.0, 0.0)
    down = measure.conversion_offset_lsb([-1, 0, 0, 0, 0, 0, 0], 0.0, 0.0)
    assert up == pytest.approx(VREF / 2 / LSB + 0.25)
    assert down == pytest.approx(-VREF / 2 / LSB + 0.25)


@pytest.mark.parametrize("decisions, residue", [([0] * 6, 0.0), ([0] * 7 + [1], 0.0), ([2] + [0] * 6, 0.0),
                                               ([0] * 7, float("nan")), ([0] * 7, 0.9)])
def test_offset_refuses_garbled_input(decisions, residue):
    with pytest.raises(ValueError):
        measure.conversion_offset_lsb(decisions, residue, 0.0)


# TRIM PINS
def test_pins_put_magnitude_low_and_polarity_on_trim4():
    assert trim.pins(0) == [0, 0, 0, 0, 0]
    assert trim.pins(5) == [1, 0, 1, 0, 0]
    assert trim.pins(-5) == [1, 0, 1, 0, 1]
    assert trim.pins(15) == [1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        trim.pins(16)
    with pytest.raises(ValueError):
        trim.pins(2.5)


# SEARCH
def linear_part(offset, step):
    calls = []

    def measure_offset(code):
        calls.append(code)
        return offset + step * code
    return measure_offset, calls


@pytest.mark.parametrize("offset", [-5.9, -2.3, -0.1, 0.0, 0.3, 2.9, 5.9])
@pytest.mark.parametrize("step", [0.4, -0.4, 0.395])
def test_search_converges_from_either_sign(offset, step):
    measure_offset, calls = linear_part(offset, step)
    code, measured = trim.search(measure_offset)
    assert abs(offset + step * code) <= abs(step) / 2 + 1e-9
    assert sorted(calls) == [-15, 0, 15]
    assert measured[0] == offset


def test_search_uses_the_half_of_the_range_it_moves_into():
    # the negative codes step twice as hard as the positive ones
    def measure_offset(code):
        return 2.0 + (0.2 * code if code > 0 else 0.4 * code)
    code, _ = trim.search(measure_offset)
    assert code == -5


def test_search_clamps_beyond_reach():
    measure_offset, _ = linear_part(9.0, 0.4)
    assert trim.search(measure_offset)[0] == -15
    measure_offset, _ = linear_part(-9.0, 0.4)
    assert trim.search(measure_offset)[0] == 15


def test_search_refuses_a_trim_that_does_not_move_or_folds():
    with pytest.raises(ValueError):
        trim.search(lambda code: 1.0)
    with pytest.raises(ValueError):
        trim.search(lambda code: 1.0 + 0.01 * code * code)


# OFFSET FROM THE FIRST RESIDUES
def convert_with_errors(vin, front, error_a, error_b, vref=VREF):
    """Conversion whose pairs add their own errors on alternate passes: held value, r1..r7, d1..d7."""
    held = vin + front
    residue = held
    residues, decisions = [], []
    for k in range(1, 8):
        d = 1 if residue > vref / 4 else (-1 if residue < -vref / 4 else 0)
        residue = 2 * residue - d * vref + (error_a if k % 2 else error_b)
        decisions.append(d)
        residues.append(residue)
    return held, residues, decisions


@pytest.mark.parametrize("front, error_a, error_b", [(2 * LSB, 0, 0), (0, 3 * LSB, 0), (0, 0, -3 * LSB),
                                                     (1 * LSB, -2 * LSB, 0.5 * LSB), (-1.5 * LSB, 4 * LSB, 2 * LSB)])
def test_residue_offset_matches_the_whole_conversion(front, error_a, error_b):
    held, residues, decisions = convert_with_errors(0.0, front, error_a, error_b)
    whole = measure.conversion_offset_lsb(decisions, residues[-1], 0.0)
    assert measure.residue_offset_lsb(held, residues[0], residues[1], 0.0) == pytest.approx(whole, abs=1e-9)


def test_residue_offset_weighs_front_end_twice_the_first_residue_error():
    # the case of the second design reading: F = +1 LSB nulled in r1 by e = -2 LSB
    held, residues, _ = convert_with_errors(0.0, 1 * LSB, -2 * LSB, -2 * LSB)
    assert residues[0] == pytest.approx(0.0, abs=1e-12)
    offset = measure.residue_offset_lsb(held, residues[0], residues[1], 0.0)
    assert offset - measure.MAPPING_OFFSET_LSB == pytest.approx(1 - 2 * (1 - 2**-7), abs=1e-9)


def test_residue_offset_refuses_large_or_garbled_values():
    with pytest.raises(ValueError):
        measure.residue_offset_lsb(0.2, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.residue_offset_lsb(0.0, 0.13, 0.0, 0.0)
    with pytest.raises(ValueError):
        measure.residue_offset_lsb(0.0, 0.0, 0.6, 0.0)
    assert measure.residue_offset_lsb(0.01, 0.06, 0.2, 0.0) > 0
    with pytest.raises(ValueError):
        measure.residue_offset_lsb(float("nan"), 0.0, 0.0, 0.0)


# TESTER PROCEDURE
def noisy_converter(offset_lsb, step_lsb, noise_lsb, seed=7):
    """Ideal 8-bit converter with an offset, a trim that moves it, and input noise."""
    rng = np.random.default_rng(seed)

    def convert(code, level_lsb, count):
        volts = (level_lsb + offset_lsb + step_lsb * code + noise_lsb * rng.standard_normal(count)) * LSB
        return list(measure.ideal_code(volts))
    return convert


@pytest.mark.parametrize("offset_lsb", [-2.6, -0.3, 0.0, 1.1, 3.4])
def test_transition_offset_reads_a_known_offset(offset_lsb):
    convert = noisy_converter(offset_lsb, 0.4, 0.3)
    codes = [convert(0, level, 64) for level in trim.STAIRCASE_LSB]
    assert trim.transition_offset_lsb(trim.STAIRCASE_LSB, codes) == pytest.approx(offset_lsb, abs=0.08)


def test_transition_offset_fails_without_a_transition_or_with_garbled_codes():
    levels = [0.0, 1.0, 2.0]
    with pytest.raises(ValueError):
        trim.transition_offset_lsb(levels, [[200], [200], [201]])
    with pytest.raises(ValueError):
        trim.transition_offset_lsb(levels, [[127], [128]])
    with pytest.raises(ValueError):
        trim.transition_offset_lsb(levels, [[127], [], [128]])
    with pytest.raises(ValueError):
        trim.transition_offset_lsb([1.0, 0.0, 2.0], [[127], [127], [128]])


@pytest.mark.parametrize("offset_lsb, step_lsb", [(-5.1, 0.4), (-1.7, 0.4), (0.2, 0.4), (2.3, -0.4), (5.6, 0.4),
                                                  (4.0, -0.38)])
def test_tester_trim_converges_from_either_sign(offset_lsb, step_lsb):
    code, final, measured = trim.tester_trim(noisy_converter(offset_lsb, step_lsb, 0.2))
    assert abs(offset_lsb + step_lsb * code) <= abs(step_lsb) / 2 + 0.05
    assert abs(final) <= abs(step_lsb) / 2 + 0.1
    assert measured[0] == pytest.approx(offset_lsb, abs=0.1)
