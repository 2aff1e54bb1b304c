"""Block runs that set the real-number model's parameters at the bench's own corner."""
import math
import os
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from adc8 import measure, noise_post
from adc8.trim_bench import simulate

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 62.5e-9
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# Kit matching of cap_mim_m3_1: sigma(dC/C) = 4.7e-3 um / sqrt(W L) for one unit of 7.75 x 7.75 um.
# Cs and Cf are two units each, so each side's ratio has the unit's sigma, and the differential
# ratio sigma / sqrt(2). The model bench takes 3 sigma with pairs A and B apart, in both directions.
MIM_MATCHING_UM = 4.7e-3
MIM_UNIT_UM = 7.75
RATIO_SIGMA = MIM_MATCHING_UM / MIM_UNIT_UM / math.sqrt(2)

# The feedback factor Cf / (Cs + Cf + Cpar) enters only through the loop gain with A0 near
# 1e4 or more, so the drawn value is used.
BETA = 0.45

# ngspice's devices are silent in transient, so the comparator noise is an upper estimate for a
# StrongARM with a 1 um input pair, not a run. It sits 125 mV inside the redundancy.
COMPARATOR_NOISE = 1e-3


# RUNNING A DECK
def deck_text(deck, header, netlist):
    """A bench deck with the corner's header and the cells of this run in place of its own copies."""
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not re.match(r"(?i)^\.include\s+\$ROOT/build/netlist/", line)]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


class Blocks:
    def __init__(self, folder, header=None, netlist=None):
        self.folder = Path(folder)
        self.header = header or os.environ["SIGNOFF_HEADER"]
        self.netlist = netlist or os.environ["SIGNOFF_NETLIST"]

    def run(self, name, deck, files=None):
        """Run one deck in a folder of its own; returns the folder and the values it printed."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in (files or {}).items():
            (folder / file_name).write_text(text)
        text = simulate(folder, deck_text(ROOT / deck, self.header, self.netlist), ROOT)
        if re.search(r"[Ee]rror", text):
            raise RuntimeError(f"ngspice failed in {folder}")
        values = {}
        for line in text.splitlines():
            match = VALUE.match(line)
            if match:
                values[match[1]] = float(match[2])
        return folder, values


def need(values, names, where):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ValueError(f"{where}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


# TRACK-AND-HOLD
def shape_fit(x, y):
    """Gain, offset and the normalised second and third order terms of y = g (x + a2 x^2 + a3 x^3) + o."""
    c3, c2, c1, c0 = np.polyfit(x, y, 3)
    return c1, c0, c2 / c1, c3 / c1


def track_hold(blocks):
    folder, values = blocks.run("track_hold", "benches/model_track_hold.sp")
    dc = measure.read_table(folder / "th_dc.dat", ["v-sweep", "vod"])
    _, _, a2, a3 = shape_fit(dc["v-sweep"], dc["vod"])

    # held values carry the hold step, so gain and offset come from them with the tracked shape
    levels = np.array([0.0, -0.45, 0.45])
    held = np.array(need(values, ["held_zero", "held_low", "held_high"], "track_hold"))
    shape = levels + a2 * levels**2 + a3 * levels**3
    gain, offset = np.linalg.lstsq(np.column_stack([shape, np.ones(3)]), held, rcond=None)[0]

    ac = measure.read_table(folder / "th_ac.dat", ["frequency", "vod_mag"])
    magnitude = ac["vod_mag"] / ac["vod_mag"][0]
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("track_hold: no -3 dB point below 10 GHz")
    k = below[0]
    corner = np.interp(1 / math.sqrt(2), [magnitude[k], magnitude[k - 1]], [ac["frequency"][k], ac["frequency"][k - 1]])
    return {"th_gain": gain, "th_offset": offset, "th_a2": a2, "th_a3": a3,
            "th_tau": 1e9 / (2 * math.pi * corner)}


# COMPARATORS AND LADDER
def comparators(blocks):
    _, values = blocks.run("comparators", "benches/comparator_offset.sp")
    tap_hi, tap_lo, offset_hi, offset_lo = need(
        values, ["tap_hi", "tap_lo", "offset_hi_mv", "offset_lo_mv"], "comparators")
    # an offset is positive where the trip lies beyond its threshold
    return {"ladder_hi": tap_hi, "ladder_lo": -tap_lo, "cmp_hi_offset": offset_hi * 1e-3,
            "cmp_lo_offset": -offset_lo * 1e-3}


# NOISE AND OTA GAIN
def noise(blocks):
    folder, _ = blocks.run("noise", "benches/noise.sp")
    words = (folder / "noise_terms.txt").read_text().split()
    if len(words) != 4:
        raise ValueError(f"noise: {len(words)} terms, expected 4")
    hold, follower, pair, amplify = (float(word) for word in words)
    terms = noise_post.terms(hold, follower, pair, amplify)
    # the input terms at the held sample, the ota's across the pair that samples each residue
    return {"th_noise": math.sqrt(terms["hold"] + terms["follower"] + terms["pair"]), "res_noise": math.sqrt(amplify),
            "cmp_noise": COMPARATOR_NOISE}


def ota_gain(blocks):
    _, values = blocks.run("ota", "benches/ota_open.sp")
    gain_db, trim_mv = need(values, ["dc_gain_db", "trim_step_mv_27"], "ota")
    # The trim step is the ota's input offset per code at 27 C, and the stage output carries it
    # over the feedback factor. A positive code lowers the offset: a stage run at code +15 read
    # -1.741 mV a code at tt, against -1.775 mV from here.
    return {"ota_a0": 10 ** (gain_db / 20), "res_beta_a": BETA, "res_beta_b": BETA,
            "trim_step": -trim_mv * 1e-3 / BETA}


# RESIDUE STAGE
CONTROLS = ["a_bot", "a_top", "a_amp", "a_rp", "a_rn", "a_rz", "b_bot", "b_top", "b_amp", "b_rp", "b_rn",
            "b_rz", "s_th", "s_ota", "rst", "clr", "cmfb1", "cmfb2", "strobe"]
RISE = 0.1e-9
FIRST_EDGE = 100e-9
READ_PASSES = (2, 3, 4, 5)

# Each ratio is read from a pair of conversions that match up to the pass read and differ there
# only in its decision, +1 against -1. An offset, an offset that follows the size of the
# decision, and whatever the stage remembers of earlier passes are then alike in both and drop
# out of the difference. The passes before the one read bring the residue back near zero with
# steps of 0.125 and 0.25 V, and the pass read steps to about 0.5 V of either sign, so the
# settling fit sees three sizes of step.
HISTORY = {2: (0.0, ()), 3: (0.25, (1,)), 4: (0.125, (0, 1)), 5: (0.0625, (0, 0, 1))}


def reading(number, decision):
    held, decisions = HISTORY[number]
    return held, decisions + (decision,)


# The first conversion after the operating point starts from an unsettled stage and only warms
# it up. Both conversions of a pair follow one that ended on the same full-scale residue. Pass 2
# still reads what the residue before the pass-1 reset was (0.03% apart after -0.5 V and +0.5 V
# on the extracted stage at tt, nothing on the schematic), so it is read after each and the two
# are averaged.
WARM_UP = (0.0, (0, 1))
CONVERSIONS = [WARM_UP, reading(2, 1), reading(2, -1), reading(2, 1), reading(3, 1), reading(3, -1), reading(2, -1),
               reading(4, 1), reading(5, 1), reading(5, -1), reading(4, -1)]
TAIL = 8e-9


class Read(NamedTuple):
    conversion: int
    pass_number: int
    pair: str
    decision: int
    sampled: float   # edge at which the amplifying pair stopped sampling
    end: float       # edge that ends the pass


class Sequence:
    """Switch controls of passes 1 to 5 of each conversion, as phases times them."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.events = {name: [(0.0, 0)] for name in CONTROLS}
        self.held = [(0.0, 0.0)]
        self.reads = []
        self.conversions = 0
        self.time = FIRST_EDGE
        # the first pass 1 runs from time zero: pair A on the bus, ota in reset
        for name in ("a_bot", "a_top", "s_th", "rst"):
            self.events[name] = [(0.0, 1)]

    def set(self, name, at, level):
        self.events[name].append((at, level))

    def clock(self, edge, period):
        self.set("strobe", edge + 1e-9, 1)
        self.set("strobe", edge + 5.4e-9, 0)
        self.set("cmfb1", edge + 6.1e-9, 1)
        self.set("cmfb1", edge + period / 2, 0)
        self.set("cmfb2", edge + period / 2 + 0.5e-9, 1)
        self.set("cmfb2", edge + period / 2 + 6.1e-9, 0)

    def amplify(self, edge, pair, other, decision):
        """The edge that ends the pass in which pair sampled: pair amplifies, other samples."""
        self.set(f"{pair}_bot", edge, 0)
        self.set(f"{pair}_top", edge + 0.5e-9, 0)
        for name in (f"{other}_amp", f"{other}_rp", f"{other}_rn", f"{other}_rz", "s_ota", "s_th", "rst"):
            self.set(name, edge + 4.5e-9, 0)
        reference = {1: "rp", -1: "rn", 0: "rz"}[decision]
        for name in (f"{pair}_amp", f"{pair}_{reference}", "s_ota", f"{other}_top", f"{other}_bot"):
            self.set(name, edge + 5.5e-9, 1)

    def sample(self, edge, period):
        """The edge that starts pass 1: the ota is reset and pair A takes the held input.

        A conversion may end with either pair amplifying, so both are released.
        """
        self.set("a_bot", edge, 0)
        self.set("a_top", edge + 0.5e-9, 0)
        for name in ("a_amp", "a_rp", "a_rn", "a_rz", "b_amp", "b_rp", "b_rn", "b_rz", "b_top", "b_bot", "s_ota"):
            self.set(name, edge + 4.5e-9, 0)
        for name in ("rst", "s_th", "a_top", "a_bot"):
            self.set(name, edge + 5.5e-9, 1)
        self.set("clr", edge + 6e-9, 1)
        self.set("clr", edge + period / 2, 0)

    def conversion(self, held, decisions, period):
        """Pass 1 and one pass for each decision; the held input is set while the bus is released."""
        edge = self.time
        if self.conversions:
            self.held.append((edge - period + 10e-9, held))
            self.sample(edge, period)
            self.clock(edge, period)
            edge += period
        else:
            self.held = [(0.0, held)]
        for index, decision in enumerate(decisions):
            pair, other = ("a", "b") if index % 2 == 0 else ("b", "a")
            self.clock(edge, period)
            self.amplify(edge, pair, other, decision)
            self.reads.append(Read(self.conversions, index + 2, pair, decision, edge, edge + period))
            edge += period
        self.conversions += 1
        self.time = edge

    @staticmethod
    def pwl(name, points, scale):
        points = sorted(points, key=lambda point: point[0])
        level = points[0][1]
        words = [f"0 {level * scale:.6g}"]
        for at, new in points[1:]:
            if new == level:
                continue
            words += [f"{at:.5e} {level * scale:.6g}", f"{at + RISE:.5e} {new * scale:.6g}"]
            level = new
        return f"v{name} {name} 0 pwl({' '.join(words)})"

    def text(self):
        lines = [self.pwl(f"src_{name}", points, self.vdd) for name, points in self.events.items()]
        lines.append(self.pwl("thp_src", [(at, 0.5 + held / 2) for at, held in self.held], 1))
        lines.append(self.pwl("thn_src", [(at, 0.5 - held / 2) for at, held in self.held], 1))
        lines.append(f".tran 1n {self.time + 2e-9:.5e}")
        return "\n".join(lines) + "\n"


def settled_value(early, middle, end):
    """Final value of an exponential tail through three equally spaced points.

    A tail with no curvature left, or one that does not converge toward its end, reads as its
    end value.
    """
    curve = early + end - 2 * middle
    if abs(curve) < 1e-6 or (middle - early) * (end - middle) <= 0:
        return end
    settled = (early * end - middle**2) / curve
    return settled if abs(settled - end) <= abs(end - early) else end


class Reading(NamedTuple):
    read: Read
    sampled: float    # bus as the amplifying pair stopped sampling it
    end: float        # residue at the end of the pass
    settled: float
    reference: float  # vrefp - vrefn on chip at the end of the pass


def residue_readings(folder, sequence):
    """Each pass's input as sampled, its residue at the end and its settled value.

    The settled value comes from one exponential through three points 8 ns apart in the last
    17 ns of the pass. Where the tail has no curvature left the end value is the settled one.
    """
    table = measure.read_table(folder / "residue.dat", ["time", "residue", "bus", "vref_chip"])
    readings = []
    for read in sequence.reads:
        early, middle, end = (float(np.interp(read.end - 0.5e-9 - k * TAIL, table["time"], table["residue"]))
                              for k in (2, 1, 0))
        sampled = float(np.interp(read.sampled, table["time"], table["bus"]))
        reference = float(np.interp(read.end - 0.5e-9, table["time"], table["vref_chip"]))
        readings.append(Reading(read, sampled, end, settled_value(early, middle, end), reference))
    return readings


class PairFit(NamedTuple):
    ratio: float
    offset: float
    rms: float        # residual of the fit, V


def pair_fit(inputs, decisions, outputs, references, k):
    """Ratio and offset of one pair from out = k ((1 + ratio) v - ratio d vref) + offset."""
    inputs, decisions, outputs, references = (np.asarray(x, dtype=float)
                                              for x in (inputs, decisions, outputs, references))
    references = np.broadcast_to(references, inputs.shape)
    matrix = np.column_stack([k * (inputs - decisions * references), np.ones(len(inputs))])
    target = outputs - k * inputs
    (ratio, offset), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    rms = float(np.sqrt(np.mean((target - matrix @ [ratio, offset])**2)))
    return PairFit(float(ratio), float(offset), rms)


def residue(blocks, vdd, gain):
    """Pair ratios in each pass read, offset and settling of the residue stage at 16 MHz."""
    sequence = Sequence(vdd)
    for held, decisions in CONVERSIONS:
        sequence.conversion(held, decisions, PERIOD)
    folder, _ = blocks.run("residue", "benches/model_residue.sp", {"residue_controls.spice": sequence.text()})
    readings = [reading for reading in residue_readings(folder, sequence) if reading.read.conversion > 0]
    k = 1 / (1 + 1 / (gain["ota_a0"] * BETA))

    # the last pass of each conversion is the one read
    last = {reading.read.conversion: reading for reading in readings}
    fits = {}
    for number in READ_PASSES:
        chosen = [reading for reading in last.values() if reading.read.pass_number == number]
        plus = [reading for reading in chosen if reading.read.decision == 1]
        minus = [reading for reading in chosen if reading.read.decision == -1]
        if not plus or len(plus) != len(minus) or len(chosen) != 2 * len(plus):
            raise ValueError(f"residue: pass {number} is not read in pairs of decisions +1 and -1")
        pairs = [pair_fit([first.sampled, second.sampled], [1, -1], [first.settled, second.settled],
                          [first.reference, second.reference], k) for first, second in zip(plus, minus)]
        fits[number] = PairFit(*np.mean(pairs, axis=0))

    # Pair A follows the pass-1 reset only in pass 2. Pair B's passes 3 and 5 count alike.
    ratio_b = (fits[3].ratio + fits[5].ratio) / 2
    offset_b = (fits[3].offset + fits[5].offset) / 2
    # one offset for the stage, weighted as the passes carry each residue to the input
    weights = {"pass2": 2.0**-1, "a": sum(2.0**-n for n in (3, 5, 7)), "b": sum(2.0**-n for n in (2, 4, 6))}
    offsets = {"pass2": fits[2].offset, "a": fits[4].offset, "b": offset_b}
    offset = sum(weights[name] * offsets[name] for name in weights) / sum(weights.values())

    # settling error left at the end of each pass against the step it made
    steps, errors, previous = [], [], {}
    for reading in readings:
        start = 0.0 if reading.read.pass_number == 2 else previous[reading.read.conversion]
        steps.append(reading.settled - start)
        errors.append(reading.end - reading.settled)
        previous[reading.read.conversion] = reading.end
    steps, errors = np.array(steps), np.array(errors)
    linear, square = np.linalg.lstsq(np.column_stack([steps, steps * np.abs(steps)]), errors, rcond=None)[0]

    values = {"res_ratio_a_pass2": fits[2].ratio, "res_ratio_a": fits[4].ratio, "res_ratio_b": ratio_b,
              "res_offset": offset, "vref_chip": float(np.mean([reading.reference for reading in readings])),
              "res_settle_lin": linear, "res_settle_sq": square,
              "settle_fit_rms": float(np.sqrt(np.mean((errors - linear * steps - square * steps * np.abs(steps))**2)))}
    for number, fit in fits.items():
        name = f"{'a' if number % 2 == 0 else 'b'}_pass{number}"
        values |= {f"ratio_{name}": fit.ratio, f"offset_{name}": fit.offset}
    return values


# ALL BLOCKS
def parameters(folder, vdd, like_transistors=False):
    """Every parameter of the model at this corner, from the block runs in folder, without mismatch.

    like_transistors leaves out the device noise too, which a transient of the nominal netlist
    does not have.
    """
    blocks = Blocks(folder)
    gain = ota_gain(blocks)
    values = {**track_hold(blocks), **comparators(blocks), **gain, **residue(blocks, vdd, gain)}
    if like_transistors:
        values.update(th_noise=0.0, res_noise=0.0, cmp_noise=0.0)
    else:
        values.update(noise(blocks))
    return values


def with_mismatch(values, sign):
    """The values with the kit's 3 sigma capacitor mismatch, pair A moved by sign and pair B against it."""
    moved = dict(values)
    for name in ("res_ratio_a_pass2", "res_ratio_a"):
        moved[name] += sign * 3 * RATIO_SIGMA
    moved["res_ratio_b"] -= sign * 3 * RATIO_SIGMA
    return moved


RATIO_READINGS = ["ratio_a_pass2", "ratio_a_pass4", "ratio_b_pass3", "ratio_b_pass5"]


def ratio_error_pct(values):
    """Largest distance of a ratio reading from 1, in percent."""
    return 100 * max(abs(values[name] - 1) for name in RATIO_READINGS)


MODEL_NAMES = ["th_gain", "th_offset", "th_a2", "th_a3", "th_tau", "th_noise", "ladder_hi", "ladder_lo",
               "cmp_hi_offset", "cmp_lo_offset", "cmp_noise", "res_ratio_a_pass2", "res_ratio_a", "res_ratio_b",
               "res_beta_a", "res_beta_b", "ota_a0", "vref_chip", "res_offset", "trim_step", "res_settle_lin",
               "res_settle_sq", "res_noise"]


def write_parameters(path, values):
    """The model's parameter file; the block runs' other figures go in as comments."""
    lines = [f"{name} = {values[name]:.9g}" for name in MODEL_NAMES]
    lines += [f"# {name} = {value:.9g}" for name, value in values.items() if name not in MODEL_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
