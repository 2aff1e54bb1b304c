"""Model bench: block runs at the corner set the real-number model, which then converts long records."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc8 import blocks, linearity, measure

SOURCES = ["rtl/adc8_sequencer.sv", "rtl/adc8_correction.sv", "rtl/adc8_logic.sv", "model/adc8_model.sv",
           "tb/adc8_model_tb.sv"]
SEED = 20261223

# SPECTRUM
# 4096 coherent samples at bin 2007, 0.49 fs, at 0.998 of full scale.
SPECTRUM_SAMPLES = 4096
SPECTRUM_AMPLITUDE = 0.5 * 0.998

# CODE DENSITY
# A near-Nyquist sine slightly beyond full scale, so every code is crossed. 620000 conversions
# resolve the DNL to 0.05 LSB at 95% confidence.
DNL_RESOLUTION = 0.05
DENSITY_SAMPLES = 620000
DENSITY_AMPLITUDE = 0.5 * 1.02


def parameters(folder, vdd, like_transistors=False):
    """Block runs in folder; returns the model's parameter file."""
    values = blocks.parameters(folder, vdd, like_transistors)
    path = Path(folder) / "model.params"
    blocks.write_parameters(path, values)
    for name in blocks.MODEL_NAMES:
        print(f"parameter {name} {values[name]:.6g}")
    return path


def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "adc8_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "adc8_model_tb",
                    *(str(blocks.ROOT / source) for source in SOURCES)], check=True)
    return image


def run_model(folder, name, params, arguments, trim=0):
    """One model run; returns its codes, one a conversion."""
    folder = Path(folder)
    image = folder / "adc8_model_tb.vvp"
    if not image.exists():
        compile_model(folder)
    codes = folder / f"{name}.codes"
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+seed={SEED}", f"+trim={trim}",
                                 f"+codes={codes}", *arguments], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    counts = [line for line in text.splitlines() if line.startswith("conversions = ")]
    if result.returncode != 0 or len(counts) != 1:
        raise RuntimeError(f"the model failed in {log}")
    values = np.loadtxt(codes, dtype=int, ndmin=1)
    if len(values) != int(counts[0].split("=")[1]):
        raise RuntimeError(f"{codes}: {len(values)} codes where the model counted {counts[0]}")
    return values


def steps(folder, params, levels):
    """Codes of the model for one conversion at each input level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "steps.levels"
    path.write_text("".join(f"{level:.9f}\n" for level in levels))
    codes = run_model(folder, "steps", params, ["+mode=steps", f"+levels={path}"])
    if len(codes) != len(levels):
        raise RuntimeError(f"the model gave {len(codes)} codes for {len(levels)} levels")
    return [int(code) for code in codes]


def density_bin(samples):
    """An odd bin near 0.49 fs that shares no factor with the record length."""
    target = int(0.49 * samples) | 1
    while math.gcd(target, samples) != 1:
        target += 2
    return target


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = parameters(folder / "blocks", vdd)
    compile_model(folder / "model")

    # SPECTRUM
    spectrum_bin = linearity.coherent_bin(SPECTRUM_SAMPLES)
    codes = run_model(folder / "model", "sine", params, ["+mode=sine", f"+samples={SPECTRUM_SAMPLES}",
                                                          f"+bin={spectrum_bin}", f"+amp={SPECTRUM_AMPLITUDE}"])
    metrics = linearity.sine_metrics(codes, spectrum_bin)
    print(f"spectrum: {SPECTRUM_SAMPLES} coherent samples at bin {spectrum_bin}, no window")

    # CODE DENSITY
    needed = linearity.histogram_samples(DNL_RESOLUTION)
    if DENSITY_SAMPLES < needed:
        raise SystemExit(f"model_bench: {DENSITY_SAMPLES} samples resolve less than {DNL_RESOLUTION} LSB")
    density = density_bin(DENSITY_SAMPLES)
    codes = run_model(folder / "model", "density", params, ["+mode=sine", f"+samples={DENSITY_SAMPLES}",
                                                             f"+bin={density}", f"+amp={DENSITY_AMPLITUDE}"])
    result = linearity.code_density(linearity.code_counts(codes))
    np.savetxt(folder / "model" / "linearity.txt", np.column_stack([result.codes, result.dnl, result.inl]),
               fmt=["%d", "%.5f", "%.5f"], header="code dnl_lsb inl_lsb")
    print(f"code density: {DENSITY_SAMPLES} samples at bin {density}, amplitude {DENSITY_AMPLITUDE:g} V")

    print(f"sndr_db = {metrics.sndr_db:.3f}")
    print(f"sfdr_db = {metrics.sfdr_db:.3f}")
    print(f"enob = {metrics.enob:.3f}")
    print(f"dnl_lsb = {abs(result.worst_dnl):.4f}")
    print(f"inl_lsb = {abs(result.worst_inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
