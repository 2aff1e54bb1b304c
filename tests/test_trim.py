import subprocess
import sys
from pathlib import Path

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


def straight_calls(offset, step):
    """Codes read on a straight trim: 0 and +15, -15 when the + half moves the offset away from
    zero, then the code nearest zero unless it is one of those."""
    nearest = max(-trim.STEPS, min(trim.STEPS, round(-offset / step)))
    calls = [0, trim.STEPS] if offset * step < 0 else [0, trim.STEPS, -trim.STEPS]
    return calls + [nearest] * (nearest not in calls)


@pytest.mark.parametrize("offset", [-5.9, -2.3, -0.1, 0.0, 0.3, 2.9, 5.9])
@pytest.mark.parametrize("step", [0.4, -0.4, 0.395])
def test_search_converges_from_either_sign(offset, step):
    measure_offset, calls = linear_part(offset, step)
    code, measured = trim.search(measure_offset)
    assert abs(offset + step * code) <= abs(step) / 2 + 1e-9
    assert calls == straight_calls(offset, step)
    assert list(measured) == calls
    assert measured[0] == offset


@pytest.mark.parametrize("offset, step, calls, expected", [
    (-2.3, 0.4, [0, 15, 6], 6), (2.3, -0.4, [0, 15, 6], 6),
    (2.3, 0.4, [0, 15, -15, -6], -6), (-2.3, -0.4, [0, 15, -15, -6], -6),
    (-0.1, 0.4, [0, 15], 0), (0.0, 0.4, [0, 15, -15], 0),
])
def test_search_reads_the_minus_half_only_when_the_plus_half_moves_away(offset, step, calls, expected):
    measure_offset, tried = linear_part(offset, step)
    assert trim.search(measure_offset)[0] == expected
    assert tried == calls


def test_search_uses_the_half_of_the_range_it_moves_into():
    # one half steps twice as hard as the other
    calls = []

    def minus_hard(code):
        calls.append(code)
        return 2.0 + (0.2 * code if code > 0 else 0.4 * code)
    assert trim.search(minus_hard)[0] == -5
    assert calls == [0, 15, -15, -5]

    def plus_hard(code):
        return -2.0 + (0.4 * code if code > 0 else 0.2 * code)
    code, measured = trim.search(plus_hard)
    assert code == 5 and list(measured) == [0, 15, 5]


def test_search_reports_a_part_beyond_reach_with_the_end_code():
    for offset, end, tried in ((9.0, -15, [0, 15, -15]), (-9.0, 15, [0, 15])):
        measure_offset, calls = linear_part(offset, 0.4)
        with pytest.raises(trim.TrimError, match="outside the reach") as caught:
            trim.search(measure_offset)
        assert caught.value.code == end
        assert caught.value.offset == pytest.approx(offset + 0.4 * end)
        assert calls == tried


def test_search_refuses_a_trim_that_does_not_move_or_folds():
    with pytest.raises(trim.TrimError, match="does not move"):
        trim.search(lambda code: 1.0)
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(lambda code: 1.0 + 0.01 * code * code)


# SIMULATED PART
DESIGN_STEP = 0.43
UNTRIMMED = [-6.2, -3.1, -0.3, 0.2, 2.9, 6.1]


class Part:
    """Offset against trim code, with a magnitude shortfall from code 8 up, a bow and reading noise."""

    def __init__(self, untrimmed, step, carry=0.0, bow=0.0, noise=0.0, seed=5):
        self.untrimmed, self.step, self.carry, self.bow, self.noise = untrimmed, step, carry, bow, noise
        self.rng = np.random.default_rng(seed)
        self.calls = []

    def true(self, code):
        sign = float(np.sign(code))
        magnitude = abs(code) / trim.STEPS
        shortfall = self.carry if abs(code) >= 8 else 0.0
        return (self.untrimmed + self.step * code - sign * np.sign(self.step) * shortfall
                + sign * 4 * self.bow * magnitude * (1 - magnitude))

    def __call__(self, code):
        self.calls.append(code)
        return self.true(code) + self.noise * self.rng.standard_normal()

    def nearest(self):
        return min(range(-trim.STEPS, trim.STEPS + 1), key=lambda code: abs(self.true(code)))

    def needs_minus(self):
        """The + half moves this part's offset away from zero."""
        return self.untrimmed * self.step > 0


def check_converged(part, code, measured, neighbours=0):
    """0 and +15, then -15 only for a part that needs it, the estimate and at most the neighbours allowed."""
    calls = part.calls
    assert list(measured) == calls and len(set(calls)) == len(calls)
    if part.needs_minus():
        assert calls[:3] == [0, trim.STEPS, -trim.STEPS]
        assert all(tried <= 0 for tried in calls[2:])
        assert len(calls) <= 4 + neighbours
    else:
        assert calls[:2] == [0, trim.STEPS]
        assert all(tried >= 0 for tried in calls)
        assert len(calls) <= 3 + neighbours
    assert abs(measured[code]) <= trim.TOLERANCE_LSB
    assert measured[code] == min(measured.values(), key=abs)


@pytest.mark.parametrize("untrimmed, polarity, calls, expected", [
    (-6.2, 1, [0, 15, 14], 14), (-3.1, 1, [0, 15, 7], 7), (-0.3, 1, [0, 15, 1], 1),
    (0.2, 1, [0, 15, -15], 0), (2.9, 1, [0, 15, -15, -7], -7), (6.1, 1, [0, 15, -15, -14], -14),
    (-6.2, -1, [0, 15, -15, -14], -14), (-3.1, -1, [0, 15, -15, -7], -7), (-0.3, -1, [0, 15, -15, -1], -1),
    (0.2, -1, [0, 15], 0), (2.9, -1, [0, 15, 7], 7), (6.1, -1, [0, 15, 14], 14),
])
def test_design_step_lands_on_the_known_code(untrimmed, polarity, calls, expected):
    part = Part(untrimmed, polarity * DESIGN_STEP)
    code, measured = trim.search(part)
    check_converged(part, code, measured)
    assert code == expected
    assert part.calls == calls


@pytest.mark.parametrize("untrimmed", UNTRIMMED)
@pytest.mark.parametrize("step", [0.9 * DESIGN_STEP, 1.1 * DESIGN_STEP, -0.9 * DESIGN_STEP, -1.1 * DESIGN_STEP])
def test_step_ten_percent_off_lands_on_the_nearest_code(untrimmed, step):
    part = Part(untrimmed, step)
    code, measured = trim.search(part)
    check_converged(part, code, measured)
    assert part.calls == straight_calls(untrimmed, step)
    assert code == part.nearest()
    assert abs(part.true(code)) <= abs(step) / 2 + 1e-9 or abs(code) == trim.STEPS


@pytest.mark.parametrize("untrimmed", UNTRIMMED)
@pytest.mark.parametrize("polarity", [1, -1])
def test_step_error_at_the_magnitude_carry(untrimmed, polarity):
    # codes 8 and up inject 0.6 LSB less than the line, so the step from 7 to 8 turns back
    part = Part(untrimmed, polarity * DESIGN_STEP, carry=0.6)
    assert part.true(polarity * 8) < part.true(polarity * 7)
    code, measured = trim.search(part)
    check_converged(part, code, measured)
    assert abs(part.true(code)) <= trim.TOLERANCE_LSB


@pytest.mark.parametrize("untrimmed", UNTRIMMED)
@pytest.mark.parametrize("polarity", [1, -1])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_reading_noise(untrimmed, polarity, seed):
    part = Part(untrimmed, polarity * DESIGN_STEP, noise=0.05, seed=seed)
    code, measured = trim.search(part)
    check_converged(part, code, measured)
    assert abs(part.true(code)) <= trim.TOLERANCE_LSB + 4 * 0.05
    assert abs(code - part.nearest()) <= 1


@pytest.mark.parametrize("untrimmed, expected", [(-3.225, 5), (-2.0, 3), (3.225, -5), (2.0, -3)])
def test_neighbours_correct_an_estimate_off_the_line(untrimmed, expected):
    # the bow lifts mid-range codes by up to 1.5 LSB, so the line's estimate misses by up to three codes
    part = Part(untrimmed, DESIGN_STEP, bow=1.5)
    code, measured = trim.search(part)
    check_converged(part, code, measured, neighbours=trim.MAX_NEIGHBOURS)
    assert code == expected
    first = 3 if part.needs_minus() else 2
    toward = 1 if expected < 0 else -1
    assert part.calls[first + 1:] == list(range(part.calls[first] + toward, expected + toward, toward))
    assert len(part.calls) > first + 1


@pytest.mark.parametrize("untrimmed", [-3.225, 3.225])
def test_neighbours_stop_after_their_bound(untrimmed):
    part = Part(untrimmed, DESIGN_STEP, bow=2.0)
    with pytest.raises(trim.TrimError, match="no code within") as caught:
        trim.search(part)
    assert len(part.calls) == (4 if part.needs_minus() else 3) + trim.MAX_NEIGHBOURS
    assert caught.value.code == part.calls[-1]
    assert abs(caught.value.offset) > trim.TOLERANCE_LSB


@pytest.mark.parametrize("untrimmed", [9.0, -9.0])
@pytest.mark.parametrize("polarity", [1, -1])
def test_part_outside_the_reach_raises_with_the_best_code(untrimmed, polarity):
    part = Part(untrimmed, polarity * DESIGN_STEP, noise=0.05)
    with pytest.raises(trim.TrimError, match="outside the reach") as caught:
        trim.search(part)
    end = -int(np.sign(untrimmed)) * polarity * trim.STEPS
    assert caught.value.code == end
    assert caught.value.offset == pytest.approx(untrimmed - np.sign(untrimmed) * 15 * DESIGN_STEP, abs=0.2)
    assert f"best code {end:+d} at {caught.value.offset:+.3f} LSB" in str(caught.value)
    # the estimate clamps to the end code, which is already measured
    assert part.calls == ([0, 15, -15] if part.needs_minus() else [0, 15])


@pytest.mark.parametrize("untrimmed, calls", [(-3.8, [0, 15, 7, 8]), (3.8, [0, 15, -15, -7, -8])])
def test_gap_at_the_carry_raises(untrimmed, calls):
    # codes 8 and up inject 1.2 LSB more than the line, so no code lands near 3.8 LSB either way
    part = Part(untrimmed, DESIGN_STEP, carry=-1.2)
    with pytest.raises(trim.TrimError, match="steps over") as caught:
        trim.search(part)
    assert part.calls == calls
    assert caught.value.code == calls[-2]
    assert caught.value.offset == pytest.approx(untrimmed + calls[-2] * DESIGN_STEP)


@pytest.mark.parametrize("untrimmed", [2.0, -0.2])
def test_trim_that_does_not_move_raises(untrimmed):
    part = Part(untrimmed, 0.0, noise=0.05)
    with pytest.raises(trim.TrimError, match="does not move") as caught:
        trim.search(part)
    assert list(caught.value.measured) == part.calls
    assert part.calls == [0, 15]


def test_trim_with_one_dead_polarity_raises():
    with pytest.raises(trim.TrimError, match="does not move") as caught:
        trim.search(lambda code: 2.0 + DESIGN_STEP * max(code, 0))
    assert list(caught.value.measured) == [0, 15, -15]
    with pytest.raises(trim.TrimError, match="does not move") as caught:
        trim.search(lambda code: -2.0 + DESIGN_STEP * min(code, 0))
    assert list(caught.value.measured) == [0, 15]


def test_dead_minus_half_is_not_read_when_the_plus_half_trims():
    code, measured = trim.search(lambda code: -2.0 + DESIGN_STEP * max(code, 0))
    assert code == 5 and list(measured) == [0, 15, 5]


@pytest.mark.parametrize("offset, sign", [(1.0, 1), (-1.0, -1)])
def test_trim_that_folds_raises(offset, sign):
    calls = []

    def folded(code):
        calls.append(code)
        return offset + sign * 0.02 * code * code
    with pytest.raises(trim.TrimError, match="not monotonic"):
        trim.search(folded)
    assert calls == [0, 15, -15]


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
    # a staircase for 0 and +15, for -15 only when the + half moves away, and one for the estimate
    head = [0, 15, -15] if offset_lsb * step_lsb > 0 else [0, 15]
    assert list(measured)[:len(head)] == head and len(measured) <= len(head) + 1


# COMMAND LINE
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "trim"


def write_record(path, convert, codes):
    """A tester record of the full staircase at each trim code, one conversion a row."""
    lines = [",".join(trim.HEADER)]
    for code in codes:
        for level in trim.STAIRCASE_LSB:
            lines += [f"{code},{level:g},{value}" for value in convert(code, level, trim.CONVERSIONS)]
    path.write_text("\n".join(lines) + "\n")
    return path


def logged_record(path, offset_lsb, step_lsb):
    """The record a tester leaves after the procedure on a simulated converter, and its result."""
    convert = noisy_converter(offset_lsb, step_lsb, 0.2)
    tried = []

    def logging(code, level, count):
        if code not in tried:
            tried.append(code)
        return convert(code, level, count)
    try:
        result = trim.tester_trim(logging)
    except trim.TrimError as error:
        result = error
    noisy = noisy_converter(offset_lsb, step_lsb, 0.2)
    return write_record(path, noisy, tried), result


def run_main(capsys, *argv):
    status = trim.main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return status, out, err


@pytest.mark.parametrize("offset_lsb, step_lsb, tried, expected", [
    (-3.1, 0.43, [0, 15, 7], 7), (2.9, -0.43, [0, 15, 7], 7), (0.2, 0.43, [0, 15, -15], 0),
    (6.1, 0.43, [0, 15, -15, -14], -14), (-5.4, -0.387, [0, 15, -15, -14], -14),
])
def test_command_line_replays_a_tester_record(tmp_path, capsys, offset_lsb, step_lsb, tried, expected):
    record, (code, final, measured) = logged_record(tmp_path / "part.csv", offset_lsb, step_lsb)
    status, out, err = run_main(capsys, record)
    assert (status, err) == (0, "")
    lines = out.splitlines()
    assert lines[-1] == f"chosen code {expected:+d} offset {final:+.3f} LSB"
    assert code == expected
    assert list(measured) == tried
    assert lines[:-1] == [f"code {c:+d} offset {value:+.3f} LSB" for c, value in measured.items()]
    assert abs(final) <= trim.TOLERANCE_LSB


def test_command_line_takes_the_codes_it_needs_from_a_full_record(tmp_path, capsys):
    record = write_record(tmp_path / "part.csv", noisy_converter(-2.5, 0.43, 0.2), range(-15, 16))
    status, out, err = run_main(capsys, record)
    assert (status, err) == (0, "")
    lines = out.splitlines()
    assert [line.split(" offset ")[0] for line in lines] == ["code +0", "code +15", "code +6", "chosen code +6"]


def test_command_line_runs_as_a_module(tmp_path):
    record, (code, final, _) = logged_record(tmp_path / "part.csv", 1.7, 0.43)
    done = subprocess.run([sys.executable, "-m", "adc8.trim", str(record)], cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout.splitlines()[-1] == f"chosen code {code:+d} offset {final:+.3f} LSB"


def test_command_line_names_the_best_code_of_a_part_it_cannot_trim(tmp_path, capsys):
    record, error = logged_record(tmp_path / "part.csv", 9.0, 0.43)
    assert isinstance(error, trim.TrimError) and error.code == -15
    assert list(error.measured) == [0, 15, -15]
    status, out, err = run_main(capsys, record)
    assert status == 1 and out == ""
    assert err.splitlines()[-1].endswith(f"cannot trim, the offset is outside the reach of the trim, "
                                         f"best code -15 at {error.offset:+.3f} LSB")
    tried = [f"code {code:+d} offset {value:+.3f} LSB" for code, value in error.measured.items()]
    assert err.splitlines()[:-1] == tried
    assert error.measured[0] == pytest.approx(9.0, abs=0.2)


@pytest.mark.parametrize("offset_lsb, codes, missing", [(-3.1, [0, 15, -15], 7), (3.1, [0, 15, 7], -15)])
def test_command_line_fails_on_a_code_the_record_lacks(tmp_path, capsys, offset_lsb, codes, missing):
    record = write_record(tmp_path / "part.csv", noisy_converter(offset_lsb, 0.43, 0.2), codes)
    status, out, err = run_main(capsys, record)
    assert (status, out) == (2, "")
    assert f"asks for trim code {missing:+d}, which the record does not hold" in err


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    status, out, err = run_main(capsys, tmp_path / "absent.csv")
    assert (status, out) == (2, "")
    assert "cannot read the record (No such file or directory)" in err


@pytest.mark.parametrize("name, message", [
    ("short.csv", "trim code +0 has 9 conversions at level -15.25 LSB, fewer than 16"),
    ("garbled.csv", "line 21: '15,-15.75,1l8' does not read as integer, number, integer"),
])
def test_command_line_fails_on_a_committed_bad_record(capsys, name, message):
    status, out, err = run_main(capsys, CASES / name)
    assert (status, out) == (2, "")
    assert err == f"{CASES / name}: {message}\n"


def garble(lines, index, text):
    return lines[:index] + [text] + lines[index + 1:]


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "the first line must be the header"),
    (lambda lines: garble(lines, 5, "0,-16,256"), "line 6: code 256 is outside 0..255"),
    (lambda lines: garble(lines, 5, "0,-16,-1"), "line 6: code -1 is outside 0..255"),
    (lambda lines: garble(lines, 5, "16,-16,112"), "line 6: trim code 16 is outside +-15"),
    (lambda lines: garble(lines, 5, "0,-16.1,112"), "line 6: level -16.1 LSB is not on the staircase"),
    (lambda lines: garble(lines, 5, "0,nan,112"), "line 6: level nan LSB is not on the staircase"),
    (lambda lines: garble(lines, 5, "0,-16,112.0"), "line 6: '0,-16,112.0' does not read"),
    (lambda lines: garble(lines, 5, "0,-16"), "line 6: 2 fields, expected 3"),
    (lambda lines: lines[:5] + lines[6:], "trim code +0 has 15 conversions at level -16 LSB, fewer than 16"),
    (lambda lines: [line for line in lines if not line.startswith("15,0,")],
     "trim code +15 has 0 conversions at level 0 LSB, fewer than 16"),
    (lambda lines: lines[:1], "the record holds no conversions"),
])
def test_command_line_fails_on_a_short_or_garbled_record(tmp_path, capsys, edit, message):
    record = write_record(tmp_path / "part.csv", noisy_converter(-3.1, 0.43, 0.2), [0, 15, 7])
    record.write_text("\n".join(edit(record.read_text().splitlines())) + "\n")
    status, out, err = run_main(capsys, record)
    assert (status, out) == (2, "")
    assert err.startswith(f"{record}: {message}")
