"""Convert bench: the stepped input through the whole converter in transistors, then the model."""
import os
import re
import sys
from pathlib import Path

import numpy as np

from adc8 import blocks, convert_post, measure, model_bench
from adc8.trim_bench import Runner, simulate

DECK = "benches/convert.sp"
SAMPLES = 15


def convert_deck(runner, deck):
    """The bench deck with the corner's header, this run's cells and the top level in place."""
    lines = (blocks.ROOT / deck).read_text().splitlines()
    body = [runner.top if re.match(r"(?i)^\.include\s+\$ROOT/spice/adc8\.spice", line) else line
            for line in lines[1:]]
    if runner.top not in body:
        raise ValueError(f"{deck} does not include the top level")
    return "\n".join([lines[0], f".include {runner.header}", f".include {runner.netlist}", *body]) + "\n"


def transistor_run(folder):
    runner = Runner(blocks.ROOT, folder)
    simulate(folder, convert_deck(runner, DECK), blocks.ROOT, runner.logic)
    return folder / "convert.dat"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = transistor_run(folder)
    sys.stdout.flush()
    convert_post.main(["--samples", str(SAMPLES), "--data", str(data)])

    # MODEL ON THE SAME INPUT
    table = measure.read_table(data, convert_post.COLUMNS)
    supply = float(np.median(table["v(vdd)"]))
    bits = [table[f"v(code{bit})"] for bit in range(8)]
    rows = measure.decode_codes(table["time"], table["v(clk)"], table["v(valid)"], bits, table["v(vd)"], supply)
    levels = [vin for _, vin, _ in rows]
    # The transient is noiseless and has no mismatch at a corner, so neither has the model here.
    parameters = model_bench.parameters(folder / "blocks", vdd, like_transistors=True)
    codes = model_bench.steps(folder / "model", parameters, levels)
    differences = [model - code for model, (_, _, code) in zip(codes, rows)]
    for index, ((_, vin, code), model) in enumerate(zip(rows, codes), 1):
        print(f"model sample {index:2d}  vin {vin * 1e3:8.2f} mV  transistors {code:3d}  model {model:3d}  "
              f"difference {model - code:+d}")
    print(f"model_diff_lsb = {abs(measure.worst(differences)):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
