import argparse
import io
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

# The script is run by path, so the repository root goes on the path for the adc8 package.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adc8 import linearity, measure, model_bench, settle_post  # noqa: E402

LIMITS = ROOT / "signoff" / "adc8.limits.toml"
SAMPLE_RATE = 2e6
TESTER = "27C_1.8V"
DRAWN = ("ota", "mdac")
SIZE = (6, 4)
DPI = 100
MAX_BYTES = 60_000
FLOOR_DBFS = -120
SIGNS = ("a_up", "a_down")  # the model bench's two directions of the capacitor mismatch


class InputError(Exception):
    pass


# INPUTS
def limits():
    """Corner labels and the limits that the plots mark, from the locked limits file."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} °C)"
               for corner in table["corner"]}
    rows = {row["name"]: row for row in table["spec"]}
    return corners, rows


def need(path):
    if not path.is_file():
        raise InputError(f"{path}: missing")
    return path


def read_text(path):
    try:
        return need(path).read_text()
    except OSError as error:
        raise InputError(f"{path}: unreadable ({error.strerror})") from None
    except UnicodeDecodeError:
        raise InputError(f"{path}: not text") from None


def netlist(bench_folder):
    """Whether a bench ran the drawn cells from their extracted layout, from its cells.spice."""
    text = read_text(bench_folder / "cells.spice")
    extracted = [cell for cell in DRAWN if re.search(rf"^\* {cell}, extracted", text, re.M)]
    if len(extracted) == len(DRAWN):
        return "extracted layout"
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(extracted)


def one_netlist(folders):
    kinds = {netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise InputError(f"the benches in {folders[0].parent} ran different netlists ({', '.join(sorted(kinds))})")
    return kinds.pop()


def table(path, names):
    try:
        return measure.read_table(need(path), names)
    except OSError as error:
        raise InputError(f"{path}: unreadable ({error.strerror})") from None
    except ValueError as error:
        message = str(error)
        raise InputError(message if message.startswith(str(path)) else f"{path}: {message}") from None


def corner_folders(folder, corners):
    """Corner folders of one bench, in the order of the limits file."""
    if not folder.is_dir():
        raise InputError(f"{folder}: missing")
    found = [path for path in folder.iterdir() if path.is_dir()]
    if not found:
        raise InputError(f"{folder}: no corner folders")
    order = list(corners)
    return sorted(found, key=lambda path: (order.index(path.name) if path.name in order else len(order), path.name))


# SPECTRUM
def load_spectrum(folder, corners, rows):
    # The model runs the capacitor mismatch in both directions, and the row judges the lower SNDR.
    records = []
    for sign in SIGNS:
        path = need(folder / "spec" / "model" / "tt" / "model" / f"sine_{sign}.codes")
        try:
            codes = linearity.check_codes(np.loadtxt(path, ndmin=1))
            samples = model_bench.SPECTRUM_SAMPLES
            if codes.size != samples:
                raise ValueError(f"{codes.size} codes, not {samples}")
            input_bin = linearity.coherent_bin(samples)
            metrics = linearity.sine_metrics(codes, input_bin)
        except OSError as error:
            raise InputError(f"{path}: unreadable ({error.strerror})") from None
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        records.append((metrics.sndr_db, path, codes, samples, input_bin, metrics))
    _, path, codes, samples, input_bin, metrics = min(records, key=lambda record: record[0])

    # dBFS against a sine of 2^(BITS - 1) codes peak, with the scaling of sine_metrics
    values = codes.astype(float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:-1] *= 2
    full_scale = (2 ** (measure.BITS - 1)) ** 2 * samples**2 / 2
    level = 10 * np.log10(np.maximum(power[1:] / full_scale, 10 ** (FLOOR_DBFS / 10)))
    frequency = np.arange(1, power.size) * SAMPLE_RATE / samples / 1e6
    return dict(sources=[path], frequency=frequency, level=level, metrics=metrics, samples=samples,
                input_mhz=input_bin * SAMPLE_RATE / samples / 1e6, title=f"Output spectrum, {corners['tt']}, model")


def draw_spectrum(data):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(data["frequency"], data["level"], linewidth=0.6, color="tab:blue")
    metrics = data["metrics"]
    text = (f"input {data['input_mhz']:.3f} MHz, {data['samples']} points, no window\n"
            f"SNDR {metrics.sndr_db:.1f} dB   SFDR {metrics.sfdr_db:.1f} dB   ENOB {metrics.enob:.2f}")
    axes.text(0.02, 0.97, text, transform=axes.transAxes, va="top", fontsize=8,
              bbox=dict(facecolor="white", edgecolor="0.7"))
    axes.set_xlim(0, SAMPLE_RATE / 2e6)
    axes.set_ylim(FLOOR_DBFS, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(data["title"], fontsize=10)
    axes.grid(alpha=0.3)
    return figure


# DNL AND INL
def load_linearity(folder, corners, rows):
    found = [read_linearity(need(folder / "spec" / "model" / "tt" / "model" / f"linearity_{sign}.txt"))
             for sign in SIGNS]
    path, values = max(found, key=lambda record: np.max(np.abs(record[1][:, 1])))
    return dict(sources=[path], code=values[:, 0], dnl=values[:, 1], inl=values[:, 2],
                title=f"DNL and INL, {corners['tt']}, model")


def read_linearity(path):
    """Code, DNL and INL of one code-density record; the larger DNL of the two signs is drawn."""
    try:
        with open(path) as handle:
            header = handle.readline().lstrip("#").split()
        if header != ["code", "dnl_lsb", "inl_lsb"]:
            raise ValueError("the header is not '# code dnl_lsb inl_lsb'")
        values = np.loadtxt(path, comments="#", ndmin=2)
        if values.shape[1] != 3 or not np.all(np.isfinite(values)):
            raise ValueError("rows are not three numbers")
        if not np.array_equal(values[:, 0], np.arange(1, linearity.CODES - 1)):
            raise ValueError(f"codes are not 1 to {linearity.CODES - 2}")
    except OSError as error:
        raise InputError(f"{path}: unreadable ({error.strerror})") from None
    except ValueError as error:
        raise InputError(f"{path}: {error}") from None
    return path, values


def draw_linearity(data):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for axes, values, name, corner in ((top, data["dnl"], "DNL", 0.05), (bottom, data["inl"], "INL", 0.95)):
        axes.plot(data["code"], values, linewidth=0.8, color="tab:blue", drawstyle="steps-mid")
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.set_ylabel(f"{name} (LSB)")
        axes.text(0.99, corner, f"largest |{name}| {np.max(np.abs(values)):.2f} LSB", transform=axes.transAxes,
                  ha="right", va="bottom" if corner < 0.5 else "top", fontsize=8,
                  bbox=dict(facecolor="white", edgecolor="none", alpha=0.8))
        axes.grid(alpha=0.3)
    bottom.set_xlim(0, linearity.CODES - 1)
    bottom.set_xlabel("code")
    top.set_title(data["title"], fontsize=10)
    figure.tight_layout()
    return figure


# RESIDUE SETTLING
def load_settle(folder, corners, rows):
    benches = corner_folders(folder / "spec" / "settle", corners)
    curves = []
    for bench in benches:
        path = bench / "settle1.dat"
        columns = table(path, ["time", "residue", "v(a_amp)", "v(src_a_bot)", "v(vdd)"])
        level = float(np.median(columns["v(vdd)"])) / 2
        closing = measure.crossings(columns["time"], columns["v(a_amp)"], level)
        sampling = measure.crossings(columns["time"], columns["v(src_a_bot)"], level, rising=False)
        if closing.size == 0 or sampling.size == 0:
            raise InputError(f"{path}: the amplify phase has no edges")
        try:
            settled = settle_post.settle_ns(path)
        except ValueError as error:
            raise InputError(f"{path}: {error}") from None
        time = (columns["time"] - closing[0]) * 1e9
        end = (sampling[0] + settle_post.PERIOD - closing[0]) * 1e9
        final = float(np.interp(end, time, columns["residue"]))
        inside = (time >= -5) & (time <= end)
        curves.append(dict(corner=bench.name, time=time[inside], residue=columns["residue"][inside] * 1e3,
                           error=(columns["residue"][inside] - final) * 1e3, settled=settled, end=end))
    kind = one_netlist(benches)
    return dict(sources=[bench / "settle1.dat" for bench in benches], curves=curves,
                limit=rows["settle"]["max"], tolerance=settle_post.TOLERANCE * 1e3,
                title=f"Residue settling at {', '.join(bench.name for bench in benches)}, {kind}")


def draw_settle(data):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(3, 2))
    for curve in data["curves"]:
        label = f"{curve['corner']}, {curve['settled']:.1f} ns"
        line, = top.plot(curve["time"], curve["residue"], linewidth=0.9, label=label)
        bottom.plot(curve["time"], curve["error"], linewidth=0.9, color=line.get_color())
    for axes in (top, bottom):
        axes.axvline(data["limit"], color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    top.text(data["limit"] - 0.5, 0.6, f"{data['limit']:g} ns limit", color="tab:red", fontsize=8, ha="right",
             transform=top.get_xaxis_transform())
    tolerance = data["tolerance"]
    bottom.axhspan(-tolerance, tolerance, color="tab:green", alpha=0.15, linewidth=0)
    bottom.set_ylim(-4 * tolerance, 4 * tolerance)
    bottom.text(0.99, 0.06, f"±{tolerance:.2f} mV (0.25 LSB)", transform=bottom.transAxes, ha="right",
                fontsize=8, color="tab:green")
    top.set_ylabel("residue (mV)")
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time from the amplify edge (ns)")
    bottom.set_xlim(-5, max(curve["end"] for curve in data["curves"]))
    top.legend(fontsize=7, loc="lower right", title="corner, settled to 0.25 LSB", title_fontsize=7)
    top.set_title(data["title"], fontsize=10)
    figure.tight_layout()
    return figure


# TRIM TRANSFER
RUN = re.compile(rf"^run code([+-]\d+)_{re.escape(TESTER)}: offset ([+-]?\d+(?:\.\d+)?) LSB,")
CHOSEN = re.compile(r"^tester search: code ([+-]\d+)$")


def sample_number(path):
    return int(path.name.rsplit("_", 1)[1])


def load_trim(folder, corners, rows):
    trim_folder = folder / "spec" / "trim"
    if not trim_folder.is_dir():
        raise InputError(f"{trim_folder}: missing")
    benches = sorted((path for path in trim_folder.glob("tt_sample_*")
                      if path.is_dir() and re.fullmatch(r"tt_sample_\d+", path.name)),
                     key=sample_number)
    if not benches:
        raise InputError(f"{trim_folder}: no tt_sample_N folders")
    samples = []
    for bench in benches:
        path = bench / "command.log"
        offsets, chosen = {}, None
        for line in read_text(path).splitlines():
            run = RUN.match(line)
            if run:
                code, offset = int(run.group(1)), float(run.group(2))
                if code in offsets and offsets[code] != offset:
                    raise InputError(f"{path}: code {code:+d} reads {offsets[code]} and {offset} LSB")
                offsets[code] = offset
            search = CHOSEN.match(line)
            if search:
                chosen = int(search.group(1))
        if len(offsets) < 2:
            raise InputError(f"{path}: fewer than two runs at {TESTER}")
        if chosen is not None and chosen not in offsets:
            raise InputError(f"{path}: the chosen code {chosen:+d} has no run at {TESTER}")
        codes = sorted(offsets)
        samples.append(dict(sample=sample_number(bench), code=codes, offset=[offsets[code] for code in codes],
                            chosen=chosen, chosen_offset=offsets.get(chosen)))
    row = rows["offset_trimmed"]
    kind = one_netlist(benches)
    return dict(sources=[bench / "command.log" for bench in benches], samples=samples, band=(row["min"], row["max"]),
                title=f"Trim transfer at 27 °C and 1.8 V, tt, {len(samples)} mismatch samples, {kind}")


def draw_trim(data):
    figure, axes = plt.subplots(figsize=SIZE)
    colours = plt.get_cmap("tab20").colors
    markers = "osD^v<>ph"
    low, high = data["band"]
    axes.axhspan(low, high, color="tab:green", alpha=0.2, linewidth=0, label=f"{low:+g} to {high:+g} LSB")
    for index, sample in enumerate(data["samples"]):
        colour, marker = colours[index % len(colours)], markers[index % len(markers)]
        axes.plot(sample["code"], sample["offset"], color=colour, marker=marker, markersize=4,
                  markerfacecolor="none", linewidth=0.7)
        if sample["chosen"] is not None:
            axes.plot(sample["chosen"], sample["chosen_offset"], color=colour, marker=marker, markersize=5,
                      linestyle="none")
    axes.plot([], [], color="0.3", marker="o", markerfacecolor="none", linewidth=0.7, label="measured codes")
    axes.plot([], [], color="0.3", marker="o", linestyle="none", label="chosen code")
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlim(-16, 16)
    axes.set_xticks(range(-15, 16, 5))
    axes.set_xlabel("trim code (signed, trim4 sets the sign)")
    axes.set_ylabel("converter offset (LSB)")
    axes.legend(fontsize=8, loc="upper right")
    axes.set_title(data["title"], fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


# OTA LOOP GAIN
LOADS = {"amp_a": "amplify A", "amp_b": "amplify B", "reset": "reset"}
LOOP_FILE = re.compile(r"loop_dm_(\w+?)_(cmfb[12])\.dat")


def crossover(path, frequency, magnitude, phase):
    """Unity-gain frequency, phase there and phase margin, read as benches/loop.sp reads them."""
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise InputError(f"{path}: |T| never falls through 1")
    index = falling[0]
    span = np.log10(frequency[index:index + 2])
    gain = np.log10(magnitude[index:index + 2])
    where = span[0] + (0 - gain[0]) * (span[1] - span[0]) / (gain[1] - gain[0])
    ugf = 10**where
    at = float(np.interp(where, span, phase[index:index + 2]))
    margin = 180 + at
    margin -= 360 * math.floor((margin + 180) / 360)
    # A loop that is positive at DC has no margin.
    if math.cos(math.radians(phase[0])) < 0:
        margin = -180.0
    return ugf, at, margin


def load_loop(folder, corners, rows):
    bench = folder / "spec" / "loop" / "tt"
    if not bench.is_dir():
        raise InputError(f"{bench}: missing")
    paths = sorted(bench.glob("loop_dm_*.dat"))
    if not paths:
        raise InputError(f"{bench}: no loop_dm_*.dat files")
    curves = []
    for path in paths:
        name = LOOP_FILE.fullmatch(path.name)
        if not name:
            raise InputError(f"{path}: not named loop_dm_<load>_cmfb1.dat or _cmfb2.dat")
        columns = table(path, ["frequency", "tmag", "tph"])
        if np.any(columns["frequency"] <= 0) or np.any(columns["tmag"] <= 0):
            raise InputError(f"{path}: frequency and |T| must be positive")
        ugf, at, margin = crossover(path, columns["frequency"], columns["tmag"], columns["tph"])
        load = LOADS.get(name.group(1), name.group(1))
        curves.append(dict(label=f"{load}, {name.group(2)}", frequency=columns["frequency"],
                           gain=20 * np.log10(columns["tmag"]), phase=columns["tph"], ugf=ugf, at=at, margin=margin))
    kind = netlist(bench)
    return dict(sources=paths, curves=curves, limit=rows["ota_pm_dm"]["min"],
                title=f"OTA differential loop gain, {corners['tt']}, {kind}")


def draw_loop(data):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for curve in data["curves"]:
        label = f"{curve['label']}: {curve['ugf'] / 1e6:.1f} MHz, {curve['margin']:.1f}°"
        line, = top.semilogx(curve["frequency"], curve["gain"], linewidth=0.9, label=label)
        bottom.semilogx(curve["frequency"], curve["phase"], linewidth=0.9, color=line.get_color())
        top.plot(curve["ugf"], 0, marker="o", markersize=4, color=line.get_color())
        bottom.plot(curve["ugf"], curve["at"], marker="o", markersize=4, color=line.get_color())
    worst = min(data["curves"], key=lambda curve: curve["margin"])
    bottom.vlines(worst["ugf"], -180, worst["at"], color="k", linewidth=1.2)
    bottom.annotate(f"PM {worst['margin']:.1f}°", (worst["ugf"], (worst["at"] - 180) / 2), xytext=(6, 0),
                    textcoords="offset points", fontsize=8, va="center")
    top.axhline(0, color="0.5", linewidth=0.6)
    bottom.axhline(-180, color="0.5", linewidth=0.6)
    bottom.axhline(data["limit"] - 180, color="tab:red", linewidth=0.8, linestyle="--")
    bottom.text(0.01, data["limit"] - 180, f"{data['limit']:g}° margin", color="tab:red", fontsize=7,
                va="bottom", transform=bottom.get_yaxis_transform())
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (°)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6, loc="lower left", title="load, CMFB clock: unity gain, margin", title_fontsize=6)
    top.set_title(data["title"], fontsize=10)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    return figure


PLOTS = {
    "spectrum": (load_spectrum, draw_spectrum, "model"),
    "linearity": (load_linearity, draw_linearity, "model"),
    "settle": (load_settle, draw_settle, "settle"),
    "trim": (load_trim, draw_trim, "trim"),
    "loop": (load_loop, draw_loop, "loop"),
}


# OUTPUT
def render(figure):
    """PNG bytes of a figure, reduced to a 256-colour palette to keep the file small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    palette = image.quantize(colors=256, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    output = io.BytesIO()
    palette.save(output, format="PNG", optimize=True)
    return output.getvalue()


def write(path, data):
    temporary = path.with_name(path.name + ".part")
    temporary.write_bytes(data)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a sign-off run.")
    parser.add_argument("build", type=Path, help="sign-off output folder, the one that holds spec/")
    for source in ("model", "settle", "trim", "loop"):
        parser.add_argument(f"--{source}", type=Path, metavar="FOLDER",
                            help=f"take the {source} bench from this sign-off folder instead")
    parser.add_argument("--only", nargs="+", choices=list(PLOTS), metavar="PLOT",
                        help=f"draw only these plots ({', '.join(PLOTS)})")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="folder for the PNG files (default: doc/)")
    args = parser.parse_args(argv)

    # Every input is read and checked before any file is written, so a failed run leaves the old plots.
    corners, rows = limits()
    loaded = {}
    try:
        for name in args.only or PLOTS:
            load, _, source = PLOTS[name]
            folder = getattr(args, source) or args.build
            loaded[name] = load(folder, corners, rows)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    if not args.out.is_dir():
        print(f"plots: {args.out}: no such folder", file=sys.stderr)
        return 1

    images = {name: render(PLOTS[name][1](data)) for name, data in loaded.items()}
    for name, image in images.items():
        if len(image) > MAX_BYTES:
            print(f"plots: plot_{name}.png would take {len(image)} bytes, over {MAX_BYTES}", file=sys.stderr)
            return 1
    for name, image in images.items():
        path = args.out / f"plot_{name}.png"
        write(path, image)
        sources = " ".join(str(source) for source in loaded[name]["sources"])
        shown = os.path.relpath(path)
        print(f"{path if shown.startswith('..') else shown}: {sources}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
