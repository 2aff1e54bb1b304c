"""Model bench: block runs at the corner set the real-number model, which then converts long records."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from adc8 import blocks, linearity

SOURCES = ["rtl/adc8_sequencer.sv", "rtl/adc8_correction.sv", "rtl/adc8_logic.sv", "model/adc8_model.sv",
           "tb/adc8_model_tb.sv"]
TOP = "adc8_model_tb"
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

# CAPACITOR MISMATCH
# The kit's 3 sigma moves the pairs apart, in either direction.
MISMATCH = {"a_up": 1, "a_down": -1}

# Figures of each sign, and whether the larger or the smaller one is the worse.
FIGURES = {"sndr_db": min, "sfdr_db": min, "enob": min, "dnl_lsb": max, "inl_lsb": max}


# MODEL
class Model:
    """The model testbench compiled in a folder, by Verilator for long records or Icarus for short ones."""

    def __init__(self, folder, simulator="icarus"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        sources = [str(blocks.ROOT / source) for source in SOURCES]
        log = self.folder / f"{simulator}.log"
        if simulator == "verilator":
            # The RTL adds a 2-bit decision to a 10-bit sum on purpose.
            command = ["verilator", "--binary", "--timing", "-j", "1", "-Wno-WIDTHEXPAND", "--top-module", TOP,
                       "-Mdir", str(self.folder / "verilated"), "-o", TOP, *sources]
            self.command = [str(self.folder / "verilated" / TOP)]
        elif simulator == "icarus":
            image = self.folder / f"{TOP}.vvp"
            command = ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", TOP, *sources]
            self.command = ["vvp", "-n", str(image)]
        else:
            raise ValueError(f"unknown simulator {simulator}")
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RuntimeError(f"the model did not compile, see {log}")

    def run(self, name, params, arguments, trim=0):
        """One model run; returns its codes, one a conversion."""
        codes = self.folder / f"{name}.codes"
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run([*self.command, f"+params={params}", f"+seed={SEED}", f"+trim={trim}",
                                     f"+codes={codes}", *arguments],
                                    cwd=self.folder, stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        counts = [line for line in text.splitlines() if line.startswith("conversions = ")]
        if result.returncode != 0 or len(counts) != 1:
            raise RuntimeError(f"the model failed in {log}")
        values = np.loadtxt(codes, dtype=int, ndmin=1)
        if len(values) != int(counts[0].split("=")[1]):
            raise RuntimeError(f"{codes}: {len(values)} codes where the model counted {counts[0]}")
        return values


# PARAMETERS
def write_parameters(folder, name, values):
    path = Path(folder) / f"{name}.params"
    blocks.write_parameters(path, values)
    return path


def parameters(folder, vdd, like_transistors=False):
    """Block runs in folder; returns the model's parameter file, without capacitor mismatch."""
    values = blocks.parameters(folder, vdd, like_transistors)
    for name in blocks.MODEL_NAMES:
        print(f"parameter {name} {values[name]:.6g}")
    return write_parameters(folder, "model", values)


def steps(folder, params, levels):
    """Codes of the model for one conversion at each input level."""
    model = Model(folder)
    path = model.folder / "steps.levels"
    path.write_text("".join(f"{level:.9f}\n" for level in levels))
    codes = model.run("steps", params, ["+mode=steps", f"+levels={path}"])
    if len(codes) != len(levels):
        raise RuntimeError(f"the model gave {len(codes)} codes for {len(levels)} levels")
    return [int(code) for code in codes]


# RECORDS
def density_bin(samples):
    """An odd bin near 0.49 fs that shares no factor with the record length."""
    target = int(0.49 * samples) | 1
    while math.gcd(target, samples) != 1:
        target += 2
    return target


def records(model, params, name):
    """Spectrum and code density of one parameter file; returns the figures of FIGURES."""
    spectrum_bin = linearity.coherent_bin(SPECTRUM_SAMPLES)
    codes = model.run(f"sine_{name}", params, ["+mode=sine", f"+samples={SPECTRUM_SAMPLES}",
                                               f"+bin={spectrum_bin}", f"+amp={SPECTRUM_AMPLITUDE}"])
    metrics = linearity.sine_metrics(codes, spectrum_bin)

    density = density_bin(DENSITY_SAMPLES)
    codes = model.run(f"density_{name}", params, ["+mode=sine", f"+samples={DENSITY_SAMPLES}",
                                                  f"+bin={density}", f"+amp={DENSITY_AMPLITUDE}"])
    result = linearity.code_density(linearity.code_counts(codes))
    np.savetxt(model.folder / f"linearity_{name}.txt", np.column_stack([result.codes, result.dnl, result.inl]),
               fmt=["%d", "%.5f", "%.5f"], header="code dnl_lsb inl_lsb")
    return {"sndr_db": metrics.sndr_db, "sfdr_db": metrics.sfdr_db, "enob": metrics.enob,
            "dnl_lsb": abs(result.worst_dnl), "inl_lsb": abs(result.worst_inl)}


def worse(first, second):
    """The worse of two sets of figures, figure by figure."""
    return {name: pick(first[name], second[name]) for name, pick in FIGURES.items()}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    needed = linearity.histogram_samples(DNL_RESOLUTION)
    if DENSITY_SAMPLES < needed:
        raise SystemExit(f"model_bench: {DENSITY_SAMPLES} samples resolve less than {DNL_RESOLUTION} LSB")

    # BLOCK RUNS
    values = blocks.parameters(folder / "blocks", vdd)
    for name in blocks.MODEL_NAMES:
        print(f"parameter {name} {values[name]:.6g}")
    for name in blocks.RATIO_READINGS:
        print(f"{name} = {values[name]:.6f}")
    print(f"ratio_error_pct = {blocks.ratio_error_pct(values):.4f}")

    # MODEL AT BOTH SIGNS OF THE MISMATCH
    model = Model(folder / "model", "verilator")
    print(f"spectrum: {SPECTRUM_SAMPLES} coherent samples at bin {linearity.coherent_bin(SPECTRUM_SAMPLES)}, "
          f"no window")
    print(f"code density: {DENSITY_SAMPLES} samples at bin {density_bin(DENSITY_SAMPLES)}, "
          f"amplitude {DENSITY_AMPLITUDE:g} V")
    results = {}
    for name, sign in MISMATCH.items():
        params = write_parameters(folder / "blocks", f"model_{name}", blocks.with_mismatch(values, sign))
        results[name] = records(model, params, name)
        for figure, value in results[name].items():
            print(f"{figure}_{name} = {value:.4f}")

    for figure, value in worse(*results.values()).items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
