"""Threshold bench: conversions whose held input lies at a comparator's trip point.

The first decision is found on either side of each threshold by short runs, the input is
bisected until its held value lies well within 0.2 mV of the trip point, and a whole
conversion there must give a code within one LSB of the ideal one. An undecided comparator
keeps its earlier output through its latch, and either reading is inside the redundancy.
"""
import os
import sys
from pathlib import Path

from adc8 import measure
from adc8.trim_bench import FIRST_SAMPLE, PERIOD, READ_BEFORE_EDGE, Runner, first_conversion, value_at

BRACKET = 0.75e-3          # first bracket, each side of the nominal threshold, at the input
REACH = 1.5e-3             # farthest the search goes, each side
RESOLUTION = BRACKET / 8   # final bracket, 0.094 mV of input
# d1 enters the phases register 5.2 ns after the edge that starts pass 2, at the trip point as well,
# and stays there until pass 3. The code and valid change within 0.2 ns of their edge. Each is read
# 10 ns after its edge, and a run stops 2 ns later.
SETTLED = 10e-9
SHORT_STOP = FIRST_SAMPLE + PERIOD + SETTLED + 2e-9
FULL_STOP = FIRST_SAMPLE + measure.LATENCY_EDGES * PERIOD + SETTLED + 2e-9
COLUMNS = ["time", "v(clk)", "v(xadc.dhi)", "v(xadc.dlo)", "bus", "residue", "v(vdd)", "v(valid)"] + [
    f"v(code{bit})" for bit in range(8)]


def first_reading(path):
    """d1 and the held value of the conversion that samples at the first edge after reset."""
    table = measure.read_table(path, COLUMNS)
    sample, level = first_conversion(path, table, PERIOD + SETTLED)
    moment = sample + PERIOD + SETTLED
    decision = (int(value_at(path, table, "v(xadc.dhi)", moment) > level)
                - int(value_at(path, table, "v(xadc.dlo)", moment) > level))
    held = value_at(path, table, "bus", sample + PERIOD - READ_BEFORE_EDGE)
    return decision, held, table, sample, level


def first_code(path):
    """The code of the first conversion, read while valid is high."""
    _, _, table, sample, level = first_reading(path)
    start = measure.crossings(table["time"], table["v(valid)"], level)
    start = start[start > sample]
    if start.size == 0:
        raise ValueError(f"{path}: no valid code after the first conversion")
    moment = start[0] + SETTLED
    return sum(int(value_at(path, table, f"v(code{bit})", moment) > level) << bit for bit in range(8))


def bisect(decide, nominal, above):
    """Bracket the input near nominal at which decide() changes, and narrow it to RESOLUTION.

    above is the decision on the high side of the trip. A first bracket that misses the trip is
    moved once, out to REACH on the side its decisions point to. The moved bracket is half as wide,
    so every search within reach takes six decisions.
    """
    low, high = nominal - BRACKET, nominal + BRACKET
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high and at_low == above:
        low, high, at_high = nominal - REACH, low, at_low
        at_low = decide(low)
    elif at_low == at_high:
        low, high, at_low = high, nominal + REACH, at_high
        at_high = decide(high)
    if at_low == at_high:
        raise ValueError(f"the decision is {at_low} from {low * 1e3:+.3f} to {high * 1e3:+.3f} mV, "
                         f"within {REACH * 1e3:g} mV of {nominal * 1e3:+.3f} mV")
    while high - low > 1.001 * RESOLUTION:
        middle = (low + high) / 2
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return low, high


def main():
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    # Held 0.5 mV from its trip point, the comparator decides the other way at trtol = 3 and a 2 ns
    # step, so these runs take trtol = 2 and 0.5 ns.
    runner = Runner(Path.cwd(), os.environ["SIGNOFF_DIR"], trtol=2, step="0.5n")
    errors, distances = [], []
    for sign, label in ((1, "upper"), (-1, "lower")):
        held = {}

        def decide(vin):
            path = runner.run(f"{label}_{vin * 1e6:+.1f}uV", 0, corner_temp, corner_vdd, vin, SHORT_STOP)
            decision, held[vin], *_ = first_reading(path)
            print(f"{label} threshold, input {vin * 1e3:+.4f} mV: held {held[vin] * 1e3:+.4f} mV, d1 {decision:+d}")
            return decision

        nominal = sign * measure.VREF / 4
        low, high = bisect(decide, nominal, above=1 if sign > 0 else 0)
        vin = (low + high) / 2
        path = runner.run(f"{label}_trip", 0, corner_temp, corner_vdd, vin, FULL_STOP)
        decision, bus, table, sample, level = first_reading(path)
        code = first_code(path)
        error = code - int(measure.ideal_code(vin))
        decisions, last = measure.conversion_reading(
            table["time"], table["v(clk)"], table["v(xadc.dhi)"], table["v(xadc.dlo)"], table["residue"],
            sample, 2 * level)
        static = measure.conversion_offset_lsb(decisions, last, vin)
        distance = abs(held[high] - held[low]) / 2
        print(f"{label} threshold: input {vin * 1e3:+.4f} mV, held {bus * 1e3:+.4f} mV within "
              f"{distance * 1e3:.4f} mV of the trip point, d1 {decision:+d}, code {code}, error {error:+d}, "
              f"static error {static:+.3f} LSB")
        errors.append(error)
        distances.append(distance)
    print(f"code_error_lsb = {abs(measure.worst(errors)):g}")
    print(f"trip_distance_mv = {max(distances) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
