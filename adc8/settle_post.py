"""Settling time of the residue from the settle bench's waveforms."""
import os
import sys

import numpy as np

from adc8 import measure

CASES = ("settle1.dat", "settle2.dat")
PERIOD = 62.5e-9
# A quarter LSB on the residue's own scale, which spans the same 1 V as the input. The first
# residue reaches the input halved, so this is 0.125 LSB there.
TOLERANCE = 0.25 * measure.LSB          # 0.98 mV on the residue


def settle_ns(path):
    """Time from the amplify switches closing until the residue stays within a quarter LSB."""
    table = measure.read_table(path, ["time", "residue", "v(a_amp)", "v(src_a_bot)", "v(vdd)"])
    level = float(np.median(table["v(vdd)"])) / 2
    closing = measure.crossings(table["time"], table["v(a_amp)"], level)
    sampling = measure.crossings(table["time"], table["v(src_a_bot)"], level, rising=False)
    if closing.size == 0 or sampling.size == 0:
        raise ValueError(f"{path}: the amplify phase has no edges")
    end = sampling[0] + PERIOD
    return measure.settling_time(table["time"], table["residue"], closing[0], end, TOLERANCE) * 1e9


def main(folder=None):
    folder = folder or os.environ.get("SIGNOFF_DIR", ".")
    times = [settle_ns(os.path.join(folder, case)) for case in CASES]
    for case, value in zip(CASES, times):
        print(f"{case}: settled in {value:.2f} ns")
    print(f"time_ns = {max(times):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
