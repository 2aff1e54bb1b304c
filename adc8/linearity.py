import math
from typing import NamedTuple

import numpy as np
from scipy.stats import norm

from adc8.measure import BITS, worst

CODES = 2**BITS
MIN_SAMPLES = 4096
HARMONICS = 5


# COHERENT SINE
def check_record(samples, input_bin):
    """Raise ValueError unless samples and input_bin describe a coherent record.

    samples must be a power of two of at least MIN_SAMPLES and input_bin an odd integer
    between 1 and samples/2, which makes the two coprime.
    """
    if not isinstance(samples, (int, np.integer)) or samples < MIN_SAMPLES or samples & (samples - 1):
        raise ValueError(f"record length {samples} is not a power of two of at least {MIN_SAMPLES}")
    if not isinstance(input_bin, (int, np.integer)) or not 0 < input_bin < samples // 2:
        raise ValueError(f"input bin {input_bin} is not between 1 and {samples // 2 - 1}")
    if math.gcd(int(input_bin), int(samples)) != 1:
        raise ValueError(f"input bin {input_bin} is not coprime with {samples} samples")


def coherent_bin(samples, fraction=0.49):
    """Odd input bin J nearest to fraction * samples, below samples/2.

    The input frequency is J / samples * fs. The default puts it just below Nyquist.
    """
    if not 0 < fraction <= 0.5:
        raise ValueError(f"fraction {fraction} of fs is not in (0, 0.5]")
    check_record(samples, 1)
    input_bin = 2 * int(round((fraction * samples - 1) / 2)) + 1
    input_bin = min(max(input_bin, 1), samples // 2 - 1)
    check_record(samples, input_bin)
    return input_bin


def coherent_sine(samples, input_bin, amplitude, phase=0.0, offset=0.0):
    """Differential input in volts, offset + amplitude * sin(2 pi J n / N + phase) for n = 0 to N - 1."""
    check_record(samples, input_bin)
    if not all(math.isfinite(value) for value in (amplitude, phase, offset)) or amplitude <= 0:
        raise ValueError("amplitude must be positive, and amplitude, phase and offset finite")
    n = np.arange(samples)
    return offset + amplitude * np.sin(2 * np.pi * input_bin * n / samples + phase)


def check_codes(codes):
    """Codes as an integer array, or ValueError if any is not an integer from 0 to 255."""
    values = np.asarray(codes)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("codes must be a non-empty one-dimensional record")
    if values.dtype.kind not in "iuf":
        raise ValueError(f"codes of type {values.dtype} are not numbers")
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise ValueError("codes contain values that are not finite")
    if np.any(values != np.round(values)):
        raise ValueError("codes contain values that are not integers")
    if values.min() < 0 or values.max() > CODES - 1:
        raise ValueError(f"codes {values.min():.0f} to {values.max():.0f} leave 0 to {CODES - 1}")
    return values.astype(int)


# SINE-WAVE METRICS
class SineMetrics(NamedTuple):
    sndr_db: float
    snr_db: float
    sfdr_db: float
    thd_db: float
    enob: float


def harmonic_bins(samples, input_bin, harmonics=HARMONICS):
    """Bins of harmonics 2 to harmonics of the input bin, folded into the first Nyquist zone."""
    folded = []
    for order in range(2, harmonics + 1):
        alias = order * input_bin % samples
        folded.append(min(alias, samples - alias))
    return sorted(set(folded))


def sine_metrics(codes, input_bin, harmonics=HARMONICS):
    """SNDR, SNR, SFDR and THD in dB and ENOB in bits of a coherent sine record.

    The record must hold a whole number of input periods (bin J of N samples, J odd and
    N a power of two). No window is applied. The mean is removed and DC is left out.
    The signal is bin J alone. Harmonics 2 to harmonics are the bins of order * J folded
    into 0 to N/2, and SNR leaves them out of the noise. SFDR compares the signal with the
    largest other bin, harmonic or not. THD is harmonic power over signal power, so it is
    negative. ENOB is (SNDR - 1.76 dB) / 6.02 dB at the level of the record, with no
    correction to full scale.
    """
    values = check_codes(codes).astype(float)
    check_record(values.size, input_bin)
    if not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise ValueError(f"highest harmonic {harmonics} must be an integer of at least 2")
    samples = values.size

    # one-sided power spectrum
    spectrum = np.abs(np.fft.rfft(values - values.mean())) ** 2
    spectrum[1:-1] *= 2
    spectrum[0] = 0.0
    largest = int(np.argmax(spectrum))
    if spectrum[input_bin] <= 0 or largest != input_bin:
        raise ValueError(f"the largest bin is {largest}, not the input bin {input_bin}")

    # signal, harmonics and the rest
    signal = spectrum[input_bin]
    distortion = spectrum[harmonic_bins(samples, input_bin, harmonics)].sum()
    total = spectrum.sum() - signal
    noise = total - distortion
    spurs = spectrum.copy()
    spurs[input_bin] = 0.0

    sndr = 10 * math.log10(signal / total)
    return SineMetrics(
        sndr_db=sndr,
        snr_db=10 * math.log10(signal / noise),
        sfdr_db=10 * math.log10(signal / spurs.max()),
        thd_db=10 * math.log10(distortion / signal),
        enob=(sndr - 10 * math.log10(1.5)) / (20 * math.log10(2)),
    )


# CODE DENSITY
class CodeDensity(NamedTuple):
    codes: np.ndarray           # 1 to 254
    dnl: np.ndarray             # LSB
    inl: np.ndarray             # LSB, at the upper transition of each code
    worst_dnl: float            # largest magnitude, sign kept
    worst_inl: float
    offset: float               # sine centre, LSB from the ideal zero
    amplitude: float            # sine amplitude, LSB


def code_counts(codes):
    """Histogram of a code record, one count for each code from 0 to 255."""
    return np.bincount(check_codes(codes), minlength=CODES)


def histogram_samples(beta, confidence=0.95, bits=BITS):
    """Samples a sine histogram needs to read DNL to within beta LSB at the given confidence.

    M = pi * 2^(bits - 1) * z^2 / beta^2, with z the two-sided normal quantile of the
    confidence. It holds for random sampling phase and a sine that just overdrives both
    end codes.
    """
    if not 0 < beta < 1 or not 0 < confidence < 1:
        raise ValueError("beta must be in (0, 1) LSB and the confidence in (0, 1)")
    z = norm.ppf(0.5 + confidence / 2)
    return math.ceil(math.pi * 2 ** (bits - 1) * z**2 / beta**2)


def code_density(counts):
    """DNL and INL of codes 1 to 254 from the histogram of an overdriving sine.

    The method is the sine-wave histogram test for static code transition levels of
    IEEE Std 1241, IEEE Standard for Terminology and Test Methods for Analog-to-Digital
    Converters. Transition k (code k - 1 to k) ideally lies k LSB above -0.5 V, as in
    measure.ideal_code, and is read as the inverse of the arcsine distribution at the
    count of codes below k. Offset
    and amplitude of the sine come from the counts of codes 0 and 255, which puts the
    transitions into code 1 and code 255 at their ideal levels. The INL is therefore the
    end-point INL, the running sum of the DNL, and reads zero at code 254. A code that
    never occurs between the end codes reads DNL = -1.
    """
    counts = np.asarray(counts)
    if counts.shape != (CODES,):
        raise ValueError(f"histogram must have {CODES} counts, not shape {counts.shape}")
    if counts.dtype.kind not in "iuf":
        raise ValueError(f"counts of type {counts.dtype} are not numbers")
    counts = counts.astype(float)
    if not np.all(np.isfinite(counts)) or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise ValueError("counts must be integers that are not negative")
    total = counts.sum()
    if total < MIN_SAMPLES:
        raise ValueError(f"{total:.0f} samples, fewer than {MIN_SAMPLES}")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("the sine does not reach both end codes")
    if counts[0] + counts[-1] >= total / 2:
        raise ValueError("the end codes hold half the record or more")

    # offset and amplitude from the end codes
    low = math.cos(math.pi * counts[0] / total)
    high = math.cos(math.pi * counts[-1] / total)
    first, last = 1.0, CODES - 1.0
    amplitude = (last - first) / (low + high)
    centre = (last * low + first * high) / (low + high)

    # transitions 1 to 255
    below = np.cumsum(counts)[:-1]
    transitions = centre - amplitude * np.cos(np.pi * below / total)

    dnl = np.diff(transitions) - 1
    inl = np.cumsum(dnl)
    return CodeDensity(
        codes=np.arange(1, CODES - 1),
        dnl=dnl,
        inl=inl,
        worst_dnl=worst(dnl),
        worst_inl=worst(inl),
        offset=centre - CODES / 2,
        amplitude=amplitude,
    )
