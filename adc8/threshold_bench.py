"""Threshold bench: conversions whose held input lies at a comparator's trip point.

The first decision is found on either side of each threshold by short runs, the input is
bisected until its held value lies well within 0.2 mV of the trip point, and a whole
conversion there must give a code within one LSB of the ideal one. An undecided comparator
keeps its earlier output through its latch, and either reading is inside the redundancy.
"""
import os
import sys
from pathlib import Path

import numpy as np

from adc8 import measure
from adc8.trim_bench import FIRST_SAMPLE, PERIOD, Runner, first_conversion

BRACKET = 1.5e-3           # each side of the nominal threshold, at the input
STEPS = 5                  # bisections, to 0.094 mV of input
SHORT_STOP = FIRST_SAMPLE + 2 * PERIOD + 2e-9
FULL_STOP = FIRST_SAMPLE + (measure.LATENCY_EDGES + 1) * PERIOD + 2e-9
COLUMNS = ["time", "v(clk)", "v(xadc.dhi)", "v(xadc.dlo)", "bus", "residue", "v(vdd)", "v(valid)"] + [
    f"v(code{bit})" for bit in range(8)]


def first_reading(path):
    """d1 and the held value of the conversion that samples at the first edge after reset."""
    table = measure.read_table(path, COLUMNS)
    edges, first, level, read = first_conversion(path, table, 2)
    decision = int(read("v(xadc.dhi)", first + 2) > level) - int(read("v(xadc.dlo)", first + 2) > level)
    return decision, read("bus", first + 1), table, edges, first, level


def first_code(path):
    """The code of the first conversion, read while valid is high."""
    _, _, table, edges, first, level = first_reading(path)
    start = measure.crossings(table["time"], table["v(valid)"], level)
    start = start[start > edges[first]]
    if start.size == 0:
        raise ValueError(f"{path}: no valid code after the first conversion")
    middle = start[0] + PERIOD / 2
    return sum(int(np.interp(middle, table["time"], table[f"v(code{bit})"]) > level) << bit for bit in range(8))


def bisect(decide, low, high):
    """Narrow [low, high] around the input at which decide() changes, STEPS times."""
    at_low, at_high = decide(low), decide(high)
    if at_low == at_high:
        raise ValueError(f"the decision is {at_low} at both {low * 1e3:+.3f} and {high * 1e3:+.3f} mV")
    for _ in range(STEPS):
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
        low, high = bisect(decide, nominal - BRACKET, nominal + BRACKET)
        vin = (low + high) / 2
        path = runner.run(f"{label}_trip", 0, corner_temp, corner_vdd, vin, FULL_STOP)
        decision, bus, table, edges, first, level = first_reading(path)
        code = first_code(path)
        error = code - int(measure.ideal_code(vin))
        decisions, last = measure.conversion_reading(
            table["time"], table["v(clk)"], table["v(xadc.dhi)"], table["v(xadc.dlo)"], table["residue"],
            edges[first], 2 * level)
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
