import math

import numpy as np
import pytest

from adc8 import linearity
from adc8.measure import LSB, VREF, ideal_code

IDEAL_SNDR = 6.02 * 8 + 1.76
IDEAL_TRANSITIONS = np.arange(1, 256, dtype=float)
OVERDRIVE = 4 * LSB


def quantize(volts, transitions=IDEAL_TRANSITIONS):
    """Codes of a converter whose transition k (code k - 1 to k) sits at transitions[k - 1] LSB above -0.5 V."""
    return np.searchsorted(transitions, np.asarray(volts) / LSB + 128, side="right")


def density_of(transitions, samples=2**17):
    record = linearity.coherent_sine(samples, linearity.coherent_bin(samples), VREF + OVERDRIVE, 0.2, 0.3 * LSB)
    return linearity.code_density(linearity.code_counts(quantize(record, transitions)))


def dnl_at(result, code):
    return result.dnl[code - 1]


def inl_at(result, code):
    return result.inl[code - 1]


# COHERENT SINE
def test_coherent_bin_is_odd_and_just_below_nyquist():
    for samples in (4096, 2**16):
        input_bin = linearity.coherent_bin(samples)
        assert input_bin % 2 == 1 and math.gcd(input_bin, samples) == 1
        assert 0.48 < input_bin / samples < 0.5
    assert linearity.coherent_bin(4096, 0.5) == 2047
    assert linearity.coherent_bin(4096, 0.1) in (409, 411)


def test_coherent_bin_rejects_bad_lengths_and_fractions():
    for samples in (2048, 4095, 5000, 4096.0):
        with pytest.raises(ValueError):
            linearity.coherent_bin(samples)
    for fraction in (0.0, 0.6, -0.1):
        with pytest.raises(ValueError):
            linearity.coherent_bin(4096, fraction)


def test_coherent_sine_holds_the_input_bin_at_the_given_level_and_phase():
    samples, input_bin = 4096, 2007
    record = linearity.coherent_sine(samples, input_bin, 0.4, phase=0.5, offset=0.01)
    assert record[0] == pytest.approx(0.01 + 0.4 * math.sin(0.5))
    assert record.mean() == pytest.approx(0.01)
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    assert int(np.argmax(spectrum)) == input_bin
    assert 2 * spectrum[input_bin] / samples == pytest.approx(0.4)
    with pytest.raises(ValueError):
        linearity.coherent_sine(samples, 2006, 0.4)
    with pytest.raises(ValueError):
        linearity.coherent_sine(samples, input_bin, -0.4)


# SINE-WAVE METRICS
def test_ideal_quantizer_of_a_full_scale_sine():
    # The quantization noise of a deterministic sine ripples with amplitude and phase. This
    # record reads 0.09 dB under the formula, and other phases read up to 0.11 dB under it.
    samples = 4096
    input_bin = linearity.coherent_bin(samples)
    result = linearity.sine_metrics(ideal_code(linearity.coherent_sine(samples, input_bin, VREF)), input_bin)
    assert result.sndr_db == pytest.approx(IDEAL_SNDR, abs=0.1)
    assert result.enob == pytest.approx(8, abs=0.02)
    assert result.snr_db >= result.sndr_db


@pytest.mark.parametrize("amplitude", [VREF, 0.98 * VREF, 0.5 * VREF])
@pytest.mark.parametrize("phase", [0.0, 0.3, 1.1])
def test_sndr_matches_a_sine_fit_in_time(amplitude, phase):
    samples = 4096
    input_bin = linearity.coherent_bin(samples)
    codes = ideal_code(linearity.coherent_sine(samples, input_bin, amplitude, phase)).astype(float)
    angle = 2 * np.pi * input_bin * np.arange(samples) / samples
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(samples)])
    fit, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    error = codes - basis @ fit
    expected = 10 * math.log10((fit[0] ** 2 + fit[1] ** 2) / 2 / np.mean(error**2))
    assert linearity.sine_metrics(codes, input_bin).sndr_db == pytest.approx(expected, abs=1e-6)


def test_seven_bit_quantizer_reads_six_db_lower():
    samples = 4096
    input_bin = linearity.coherent_bin(samples)
    record = linearity.coherent_sine(samples, input_bin, VREF, 0.3)
    eight = linearity.sine_metrics(ideal_code(record), input_bin)
    doubled = 2 * np.clip(np.floor(record / (2 * LSB) + 64), 0, 127).astype(int)
    seven = linearity.sine_metrics(doubled, input_bin)
    assert eight.sndr_db - seven.sndr_db == pytest.approx(6.02, abs=0.2)
    assert seven.enob == pytest.approx(7, abs=0.05)


def harmonic_record(samples, levels_dbc, amplitude=0.45):
    # Half an LSB of dither spreads the quantizer's own harmonics into the noise floor. Without
    # it the fifth reaches -78 dBc and moves a planted -44 dBc harmonic by up to 0.16 dB.
    input_bin = linearity.coherent_bin(samples)
    dither = np.random.default_rng(5).uniform(-0.5, 0.5, samples) * LSB
    record = linearity.coherent_sine(samples, input_bin, amplitude) + dither
    angle = 2 * np.pi * input_bin * np.arange(samples) / samples
    for order, level in levels_dbc.items():
        record += amplitude * 10 ** (level / 20) * np.sin(order * angle + 0.7 * order)
    return ideal_code(record), input_bin


def test_planted_harmonics_give_sfdr_and_thd():
    codes, input_bin = harmonic_record(2**16, {2: -46.0, 3: -40.0})
    result = linearity.sine_metrics(codes, input_bin)
    assert result.sfdr_db == pytest.approx(40.0, abs=0.1)
    assert result.thd_db == pytest.approx(10 * math.log10(10**-4.6 + 10**-4.0), abs=0.1)
    total = 10 ** (-result.snr_db / 10) + 10 ** (result.thd_db / 10)
    assert 10 ** (-result.sndr_db / 10) == pytest.approx(total, rel=1e-9)


def test_thd_counts_harmonics_up_to_the_highest_only():
    codes, input_bin = harmonic_record(2**16, {5: -44.0})
    assert linearity.sine_metrics(codes, input_bin, harmonics=5).thd_db == pytest.approx(-44.0, abs=0.1)
    assert linearity.sine_metrics(codes, input_bin, harmonics=4).thd_db < -60


def test_harmonics_fold_into_the_first_nyquist_zone():
    # 2 x 2007 = 4014 folds to 82, and 3 x 2007 = 6021 aliases to 1925
    assert linearity.harmonic_bins(4096, 2007, 3) == [82, 1925]


GOOD_BIN = linearity.coherent_bin(4096)
GOOD_RECORD = ideal_code(linearity.coherent_sine(4096, GOOD_BIN, VREF))
BAD_RECORDS = {
    "short": (GOOD_RECORD[:2048], GOOD_BIN),
    "not a power of two": (GOOD_RECORD[:4095], GOOD_BIN),
    "empty": (GOOD_RECORD[:0], GOOD_BIN),
    "even bin": (GOOD_RECORD, GOOD_BIN - 1),
    "bin at zero": (GOOD_RECORD, 0),
    "bin at nyquist": (GOOD_RECORD, 2048),
    "wrong bin": (GOOD_RECORD, 1001),
    "above full scale": (np.where(GOOD_RECORD == 255, 256, GOOD_RECORD), GOOD_BIN),
    "below zero": (GOOD_RECORD - 1, GOOD_BIN),
    "not a number": (np.where(GOOD_RECORD == 128, np.nan, GOOD_RECORD), GOOD_BIN),
    "not integers": (GOOD_RECORD + 0.5, GOOD_BIN),
    "constant": (np.full(4096, 128), GOOD_BIN),
    "two rows": (np.vstack([GOOD_RECORD, GOOD_RECORD]), GOOD_BIN),
}


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_sine_metrics_reject_bad_records(name):
    codes, input_bin = BAD_RECORDS[name]
    with pytest.raises(ValueError):
        linearity.sine_metrics(codes, input_bin)


def test_sine_metrics_need_a_second_harmonic_at_least():
    linearity.sine_metrics(GOOD_RECORD, GOOD_BIN, harmonics=2)
    with pytest.raises(ValueError):
        linearity.sine_metrics(GOOD_RECORD, GOOD_BIN, harmonics=1)


# CODE DENSITY
def test_histogram_samples_for_a_twentieth_of_an_lsb():
    assert linearity.histogram_samples(0.05) == math.ceil(math.pi * 128 * 1.959964**2 / 0.05**2)
    assert 617_000 < linearity.histogram_samples(0.05) < 619_000
    assert linearity.histogram_samples(0.05, 0.99) > linearity.histogram_samples(0.05)
    assert linearity.histogram_samples(0.1) == pytest.approx(linearity.histogram_samples(0.05) / 4, rel=1e-5)
    for beta, confidence in ((0.0, 0.95), (0.05, 1.0), (-0.05, 0.95)):
        with pytest.raises(ValueError):
            linearity.histogram_samples(beta, confidence)


def test_ideal_quantizer_with_random_phase_reads_dnl_below_a_twentieth():
    # A confidence of 0.9999 at each code leaves room for the worst of 254 codes.
    samples = linearity.histogram_samples(0.05, 0.9999)
    phase = np.random.default_rng(1241).uniform(0, 2 * np.pi, samples)
    result = linearity.code_density(linearity.code_counts(ideal_code((VREF + OVERDRIVE) * np.sin(phase))))
    assert result.codes[0] == 1 and result.codes[-1] == 254 and result.dnl.size == 254
    assert np.max(np.abs(result.dnl)) < 0.05
    assert abs(result.offset) < 0.05 and result.amplitude == pytest.approx(132, abs=0.05)


def test_coherent_sine_recovers_offset_and_amplitude():
    result = density_of(IDEAL_TRANSITIONS)
    assert np.max(np.abs(result.dnl)) < 0.01
    assert np.max(np.abs(result.inl)) < 0.01
    assert result.offset == pytest.approx(0.3, abs=0.01)
    assert result.amplitude == pytest.approx(132, abs=0.01)


def test_missing_code_split_onto_both_neighbours():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[77 - 1] = transitions[78 - 1] = 77.5
    result = density_of(transitions)
    assert dnl_at(result, 77) == -1.0
    assert dnl_at(result, 76) == pytest.approx(0.5, abs=0.02)
    assert dnl_at(result, 78) == pytest.approx(0.5, abs=0.02)
    others = np.delete(result.dnl, [75, 76, 77])
    assert np.max(np.abs(others)) < 0.02


@pytest.mark.parametrize("code", [1, 150, 254])
def test_missing_code_taken_by_the_code_above(code):
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[code] = transitions[code - 1]
    result = density_of(transitions)
    assert dnl_at(result, code) == -1.0
    if code < 254:
        assert dnl_at(result, code + 1) == pytest.approx(1.0, abs=0.02)
    if code > 1:
        assert abs(dnl_at(result, code - 1)) < 0.02


def test_wide_code_reads_signed_dnl_in_order():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[100 - 1] -= 0.2               # lower edge of code 100
    transitions[101 - 1] += 0.35              # upper edge of code 100
    result = density_of(transitions)
    assert dnl_at(result, 99) == pytest.approx(-0.2, abs=0.02)
    assert dnl_at(result, 100) == pytest.approx(0.55, abs=0.02)
    assert dnl_at(result, 101) == pytest.approx(-0.35, abs=0.02)
    assert inl_at(result, 99) == pytest.approx(-0.2, abs=0.02)
    assert inl_at(result, 100) == pytest.approx(0.35, abs=0.02)
    assert inl_at(result, 101) == pytest.approx(0.0, abs=0.02)
    assert result.worst_dnl == pytest.approx(0.55, abs=0.02)


def test_narrow_code_reports_the_negative_worst():
    transitions = IDEAL_TRANSITIONS.copy()
    transitions[200 - 1] += 0.3
    transitions[201 - 1] -= 0.25
    result = density_of(transitions)
    assert dnl_at(result, 199) == pytest.approx(0.3, abs=0.02)
    assert dnl_at(result, 200) == pytest.approx(-0.55, abs=0.02)
    assert dnl_at(result, 201) == pytest.approx(0.25, abs=0.02)
    assert result.worst_dnl == pytest.approx(-0.55, abs=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_planted_inl_is_read_at_the_upper_transition_with_end_points(sign):
    # The second term makes one lobe larger than the other, so the worst value has one sign.
    k = IDEAL_TRANSITIONS
    planted = 0.3 * np.sin(2 * np.pi * (k - 1) / 254) + sign * 0.2 * np.sin(np.pi * (k - 1) / 254)
    result = density_of(k + planted)
    expected = planted[1:]                    # transitions 2 to 255 are the upper edges of codes 1 to 254
    assert np.max(np.abs(result.inl - expected)) < 0.02
    assert result.inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert result.worst_inl == pytest.approx(expected[np.argmax(np.abs(expected))], abs=0.02)
    assert np.sign(result.worst_inl) == sign


def test_gain_and_offset_errors_leave_end_point_linearity_clean():
    transitions = 128 + 1.03 * (IDEAL_TRANSITIONS - 128) - 0.4
    result = density_of(transitions)
    assert np.max(np.abs(result.dnl)) < 0.02
    assert np.max(np.abs(result.inl)) < 0.02


def bad_histograms():
    phase = np.random.default_rng(7).uniform(0, 2 * np.pi, 200_000)
    good = linearity.code_counts(ideal_code((VREF + OVERDRIVE) * np.sin(phase)))
    halves = np.zeros(256, dtype=int)
    halves[0] = halves[255] = 100_000
    code = np.arange(256)
    return good, {
        "no code 0": (np.where(code == 0, 0, good), "end codes"),
        "no code 255": (np.where(code == 255, 0, good), "end codes"),
        "too few samples": (good // 100, "fewer than"),
        "empty": (np.zeros(256, dtype=int), "fewer than"),
        "short": (good[:255], "256 counts"),
        "negative": (np.where(code == 90, -3, good), "not negative"),
        "not integers": (good + 0.5, "integers"),
        "not a number": (np.where(code == 90, np.nan, good), "integers"),
        "text": (np.array(["1"] * 256), "not numbers"),
        "only end codes": (halves, "half the record"),
    }


GOOD_COUNTS, BAD_HISTOGRAMS = bad_histograms()


def test_code_density_accepts_a_random_phase_histogram():
    assert np.max(np.abs(linearity.code_density(GOOD_COUNTS).dnl)) < 0.3


@pytest.mark.parametrize("name", BAD_HISTOGRAMS)
def test_code_density_rejects_bad_histograms(name):
    counts, reason = BAD_HISTOGRAMS[name]
    with pytest.raises(ValueError, match=reason):
        linearity.code_density(counts)


def test_code_counts_reject_bad_codes():
    assert list(linearity.code_counts([0, 0, 5, 255])[[0, 5, 255]]) == [2, 1, 1]
    for codes in ([], [0, 256], [-1, 3], [12.5], [np.nan], [[1, 2], [3, 4]]):
        with pytest.raises(ValueError):
            linearity.code_counts(codes)
