import argparse
import os
import sys

import numpy as np

from adc8 import measure

COLUMNS = ["time", "v(clk)", "v(valid)"] + [f"v(code{bit})" for bit in range(8)] + [
    "v(vd)", "v(vdd)", "v(vrp_src)", "v(vrn_src)", "i(vsup)", "i(vrp)", "i(vrn)", "v(vrefp)", "v(vrefn)",
    "v(xadc.dhi)", "v(xadc.dlo)", "residue"]


def static_errors(table, rows, supply):
    """Continuous error of each conversion whose input lies inside the range, in LSB.

    Beyond full scale the decisions saturate and the residue leaves the range, so those
    levels have a code error but no continuous one.
    """
    errors = []
    for sample, vin, _ in rows:
        if abs(vin) >= measure.FULL_SCALE / 2:
            errors.append(None)
            continue
        decisions, last = measure.conversion_reading(
            table["time"], table["v(clk)"], table["v(xadc.dhi)"], table["v(xadc.dlo)"],
            table["residue"], sample, supply)
        errors.append(measure.conversion_offset_lsb(decisions, last, vin))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="codes and power of the stepped-input converter run")
    parser.add_argument("--samples", type=int, required=True, help="codes the deck must produce")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "convert.dat"))
    parser.add_argument("--window", type=float, nargs=2, default=(72.5e-9, 7072.5e-9),
                        help="power averaging window, s")
    args = parser.parse_args(argv)

    table = measure.read_table(args.data, COLUMNS)
    supply = float(np.median(table["v(vdd)"]))
    bits = [table[f"v(code{bit})"] for bit in range(8)]
    rows = measure.decode_codes(table["time"], table["v(clk)"], table["v(valid)"], bits, table["v(vd)"], supply)
    if len(rows) != args.samples:
        raise SystemExit(f"convert_post: {len(rows)} codes, expected {args.samples}")
    errors = measure.code_errors(rows)
    ideal = measure.ideal_code([row[1] for row in rows])
    static = static_errors(table, rows, supply)
    for index, ((sample, vin, code), error, expect, exact) in enumerate(zip(rows, errors, ideal, static), 1):
        reading = "    out of range" if exact is None else f"  static {exact:+.3f}"
        print(f"sample {index:2d}  t {sample * 1e9:8.1f} ns  vin {vin * 1e3:8.2f} mV  code {code:3d}  ideal {expect:3d}  error {error:+d}{reading}")

    power = measure.average_power(
        table["time"],
        [(table["v(vdd)"], table["i(vsup)"]), (table["v(vrp_src)"], table["i(vrp)"]),
         (table["v(vrn_src)"], table["i(vrn)"])],
        *args.window)
    # the on-chip reference as the pairs see it, at the end of every pass of the window
    edges = measure.crossings(table["time"], table["v(clk)"], supply / 2)
    ends = edges[(edges > args.window[0]) & (edges <= args.window[1])] - 0.5e-9
    reference = np.interp(ends, table["time"], table["v(vrefp)"] - table["v(vrefn)"])

    print(f"code_error_lsb = {abs(measure.worst(errors)):g}")
    print(f"static_error_lsb = {abs(measure.worst([e for e in static if e is not None])):.4f}")
    print(f"vref_chip_min_v = {reference.min():.5f}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
