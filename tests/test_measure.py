import math

import numpy as np
import pytest

from adc8 import measure
from adc8.measure import LSB


# IDEAL CODES
def test_ideal_code_centres_and_clamps():
    assert measure.ideal_code(0.5 * LSB) == 128
    assert measure.ideal_code(-0.5 * LSB) == 127
    assert measure.ideal_code(-0.49) == 2
    assert measure.ideal_code(0.49) == 253
    assert measure.ideal_code(-0.6) == 0
    assert measure.ideal_code(0.6) == 255


def test_ideal_code_step_is_one_lsb_of_a_volt_over_256():
    assert LSB == pytest.approx(3.906e-3, rel=1e-3)
    assert measure.ideal_code(10.5 * LSB) - measure.ideal_code(-9.5 * LSB) == 20


# WAVEFORMS
def conversion_record(codes, vin_levels, supply=1.8, period=62.5e-9, step=0.05e-9):
    """Clock, valid and code pins as the macro drives them, valid nine edges after each sample."""
    edges = 10e-9 + period * np.arange(9 * (len(codes) + 2))
    time = np.arange(0, edges[-1] + period, step)
    clk = np.where(((time - 10e-9) % period) < period / 2, supply, 0.0) * (time >= 10e-9)
    valid = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(8)]
    vin = np.full_like(time, vin_levels[0])
    for index, (code, level) in enumerate(zip(codes, vin_levels)):
        sample = edges[9 * index]
        vin[time >= sample - 100e-9] = level
        start = edges[9 * index + measure.LATENCY_EDGES] + 0.2e-9
        window = (time >= start) & (time < start + period)
        valid[window] = supply
        for bit in range(8):
            bits[bit][(time >= start) & (time < start + 9 * period)] = supply * ((code >> bit) & 1)
    return time, clk, valid, bits, vin


def test_decode_reads_codes_and_the_input_at_their_sampling_edge():
    levels = [-0.3, 0.1, 0.45]
    codes = [52, 150, 243]
    time, clk, valid, bits, vin = conversion_record(codes, levels)
    rows = measure.decode_codes(time, clk, valid, bits, vin, 1.8)
    assert [row[2] for row in rows] == codes
    assert [row[1] for row in rows] == pytest.approx(levels)
    assert list(measure.code_errors(rows)) == [52 - 51, 150 - 153, 243 - 243]


def test_decode_bit_order_is_bit_zero_first():
    time, clk, valid, bits, vin = conversion_record([1], [0.0])
    rows = measure.decode_codes(time, clk, valid, bits, vin, 1.8)
    assert rows[0][2] == 1
    rows = measure.decode_codes(time, clk, valid, bits[::-1], vin, 1.8)
    assert rows[0][2] == 128


def test_decode_fails_without_valid_or_with_missing_bits():
    time, clk, valid, bits, vin = conversion_record([100], [0.0])
    with pytest.raises(ValueError):
        measure.decode_codes(time, clk, np.zeros_like(valid), bits, vin, 1.8)
    with pytest.raises(ValueError):
        measure.decode_codes(time, clk, valid, bits[:7], vin, 1.8)


def test_crossings_pick_the_requested_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, signal, 1.0) == pytest.approx([0.5])
    assert measure.crossings(time, signal, 1.0, rising=False) == pytest.approx([2.5])


# WORST VALUE
def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.5, -2.0, 1.0]) == -2.0
    assert measure.worst([1.0, -2.0, 0.5][::-1]) == -2.0
    assert measure.worst([3.0, -2.0]) == 3.0
    assert measure.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


# POWER
def test_average_power_of_a_known_load():
    time = np.linspace(0, 1e-6, 1001)
    volts = np.full_like(time, 1.8)
    amps = np.where(time < 0.5e-6, -1e-3, -3e-3)        # 2 mA on average, delivered
    assert measure.average_power(time, [(volts, amps)], 0, 1e-6) == pytest.approx(3.6e-3, rel=1e-3)


def test_average_power_sign_and_sinking_reference():
    time = np.linspace(0, 1e-6, 11)
    supply = (np.full_like(time, 1.8), np.full_like(time, -1e-3))
    sink = (np.full_like(time, 0.25), np.full_like(time, 2e-4))     # takes current in
    assert measure.average_power(time, [supply, sink], 0, 1e-6) == pytest.approx(1.8e-3 - 0.05e-3)
    with pytest.raises(ValueError):
        measure.average_power(time, [supply], 0, 2e-6)


# SETTLING
def settling_record(tau=4e-9, final=0.5, start=5e-9, stop=62.5e-9):
    time = np.linspace(0, stop, 20001)
    signal = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_time_of_a_single_pole():
    time, signal = settling_record()
    expect = 4e-9 * math.log(0.5 / 0.98e-3)
    assert measure.settling_time(time, signal, 5e-9, 62.5e-9, 0.98e-3) == pytest.approx(expect, rel=1e-3)


def test_settling_time_doubles_with_the_time_constant():
    fast = measure.settling_time(*settling_record(tau=2e-9), 5e-9, 62.5e-9, 0.98e-3)
    slow = measure.settling_time(*settling_record(tau=4e-9), 5e-9, 62.5e-9, 0.98e-3)
    assert slow == pytest.approx(2 * fast, rel=1e-3)


def test_settling_time_of_a_negative_step_and_unsettled_record():
    time, signal = settling_record(final=-0.5)
    assert measure.settling_time(time, signal, 5e-9, 62.5e-9, 0.98e-3) == pytest.approx(
        4e-9 * math.log(0.5 / 0.98e-3), rel=1e-3)
    with pytest.raises(ValueError):
        measure.settling_time(time, signal, 5e-9, 70e-9, 0.98e-3)


# NOISE
def test_ktc_of_half_a_picofarad():
    assert math.sqrt(measure.ktc(0.5e-12, 300)) == pytest.approx(91.0e-6, rel=1e-2)
    with pytest.raises(ValueError):
        measure.ktc(0, 300)


def test_input_noise_adds_in_power():
    assert measure.input_noise_lsb([(3 * LSB) ** 2, (4 * LSB) ** 2]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        measure.input_noise_lsb([-1e-9])
    with pytest.raises(ValueError):
        measure.input_noise_lsb([])


# FILES
def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = measure.read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 0 x\n 1 2\n",
                                  " time v(c)\n 0 1\n 1 2\n", " time v(a)\n 1 1\n 0 2\n"])
def test_read_table_fails_on_missing_or_garbled_input(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path, ["time", "v(a)"])


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_table(tmp_path / "none.dat", ["time"])


# DECISIONS AND LAST RESIDUE OF A CONVERSION
def decision_record(decisions, last, supply=1.8, period=62.5e-9, step=0.05e-9):
    """dhi, dlo and the residue as phases and the ota give them for one conversion.

    The conversion samples at the first edge. d_k is registered 5.5 ns into pass k + 1 and held
    for one period, and the residue of pass 8 is final before the edge that ends it.
    """
    edges = 10e-9 + period * np.arange(12)
    time = np.arange(0, edges[-1], step)
    clk = np.where(((time - 10e-9) % period) < period / 2, supply, 0.0) * (time >= 10e-9)
    dhi, dlo = np.zeros_like(time), np.zeros_like(time)
    for k, (high, low) in enumerate(decisions, 1):
        held = (time >= edges[k] + 5.5e-9) & (time < edges[k + 1] + 5.5e-9)
        dhi[held], dlo[held] = supply * high, supply * low
    residue = np.where((time > edges[7] + 20e-9) & (time < edges[8] + 1e-9), last, 0.3)
    return time, clk, dhi, dlo, residue, edges[0]


def test_conversion_reading_takes_each_decision_from_its_own_pass():
    pins = [(1, 0), (0, 1), (0, 0), (1, 0), (1, 1), (0, 1), (1, 0)]
    time, clk, dhi, dlo, residue, sample = decision_record(pins, 0.123)
    decisions, last = measure.conversion_reading(time, clk, dhi, dlo, residue, sample, 1.8)
    assert decisions == [1, -1, 0, 1, 0, -1, 1]
    assert last == pytest.approx(0.123)


def test_conversion_reading_and_offset_recover_a_known_input():
    vin = 0.2 + 0.1 * LSB
    estimate, remainder, pins = 0.0, vin, []
    for k in range(1, 8):
        d = 1 if remainder > measure.VREF / 4 else -1 if remainder < -measure.VREF / 4 else 0
        pins.append((int(d == 1), int(d == -1)))
        remainder = 2 * remainder - d * measure.VREF
    time, clk, dhi, dlo, residue, sample = decision_record(pins, remainder)
    decisions, last = measure.conversion_reading(time, clk, dhi, dlo, residue, sample, 1.8)
    assert measure.conversion_offset_lsb(decisions, last, vin) == pytest.approx(0.25, abs=1e-6)
    swapped = [(low, high) for high, low in pins]
    time, clk, dhi, dlo, residue, sample = decision_record(swapped, remainder)
    decisions, last = measure.conversion_reading(time, clk, dhi, dlo, residue, sample, 1.8)
    assert measure.conversion_offset_lsb(decisions, last, vin) < -10


def test_conversion_reading_fails_without_eight_passes():
    time, clk, dhi, dlo, residue, sample = decision_record([(0, 0)] * 7, 0.0)
    with pytest.raises(ValueError):
        measure.conversion_reading(time, clk, dhi, dlo, residue, time[-1] - 100e-9, 1.8)
