import math

import numpy as np
import pytest

from adc8 import blocks, model_bench


# TRACK-AND-HOLD SHAPE
@pytest.mark.parametrize("gain, offset, a2, a3", [(0.9967, 1e-3, 0.02, -0.05), (1.01, -2e-3, -0.03, 0.04)])
def test_shape_fit_returns_the_planted_terms(gain, offset, a2, a3):
    x = np.linspace(-0.5, 0.5, 51)
    y = gain * (x + a2 * x**2 + a3 * x**3) + offset
    assert blocks.shape_fit(x, y) == pytest.approx((gain, offset, a2, a3), rel=1e-6, abs=1e-9)


# PAIR FIT
@pytest.mark.parametrize("ratio, offset", [(0.9885, -9e-4), (1.012, 2e-3)])
def test_pair_fit_returns_ratio_and_offset(ratio, offset):
    k, vref = 0.99995, 0.49975
    inputs = np.array([0.0, 0.2, 0.49, -0.24])
    decisions = np.array([0, 1, 1, 0])
    outputs = k * ((1 + ratio) * inputs - ratio * decisions * vref) + offset
    fit = blocks.pair_fit(inputs, decisions, outputs, vref, k)
    assert (fit.ratio, fit.offset) == pytest.approx((ratio, offset), abs=1e-9)
    assert fit.rms < 1e-12


def test_pair_fit_tells_the_reference_term_from_the_input_term():
    # a gain error on the reference alone must not read as a ratio above one
    vref = 0.5
    inputs = np.array([0.0, 0.2, 0.49, -0.24])
    decisions = np.array([0, 1, 1, 0])
    outputs = 2 * inputs - 0.98 * decisions * vref
    assert blocks.pair_fit(inputs, decisions, outputs, vref, 1.0).ratio < 1


def test_pair_fit_takes_each_reading_with_its_own_reference():
    inputs, decisions = np.array([0.001, -0.002]), np.array([1, -1])
    references = np.array([0.4990, 0.5010])
    outputs = 1.99 * inputs - 0.99 * decisions * references + 3e-4
    fit = blocks.pair_fit(inputs, decisions, outputs, references, 1.0)
    assert (fit.ratio, fit.offset) == pytest.approx((0.99, 3e-4), abs=1e-12)


# SETTLED VALUE
@pytest.mark.parametrize("final, start", [(0.4772, 0.4), (-0.4761, -0.3), (0.0988, 0.12)])
def test_settled_value_of_an_exponential_tail(final, start):
    tail = [final + (start - final) * math.exp(-t / 4e-9) for t in (0.0, 8e-9, 16e-9)]
    assert blocks.settled_value(*tail) == pytest.approx(final, abs=1e-9)


def test_settled_value_of_a_flat_or_ringing_tail_is_its_end():
    assert blocks.settled_value(0.3, 0.3, 0.3) == 0.3
    assert blocks.settled_value(0.30, 0.31, 0.30) == 0.30


# CONTROLS
def test_pwl_holds_each_level_until_its_edge():
    text = blocks.Sequence.pwl("s", [(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 1.8)
    words = text.split("pwl(")[1].rstrip(")").split()
    times, levels = [float(w) for w in words[0::2]], [float(w) for w in words[1::2]]
    assert times == sorted(times)
    assert levels == [0, 0, 1.8, 1.8, 0]
    assert times[1:] == pytest.approx([10e-9, 10.1e-9, 30e-9, 30.1e-9])


def level_at(points, at):
    level = 0
    for time, value in sorted(points, key=lambda point: point[0]):
        if time <= at:
            level = value
    return level


def test_sequence_amplifies_on_pair_a_in_even_passes_and_pair_b_in_odd():
    sequence = blocks.Sequence(1.8)
    sequence.conversion(0.2, (1, -1, 0, 1), blocks.PERIOD)
    edge = blocks.FIRST_EDGE
    assert [(read.pass_number, read.pair) for read in sequence.reads] == [(2, "a"), (3, "b"), (4, "a"), (5, "b")]
    for read, reference in zip(sequence.reads, ("rp", "rn", "rz", "rp")):
        middle = read.sampled + blocks.PERIOD / 2
        assert level_at(sequence.events[f"{read.pair}_amp"], middle) == 1
        assert level_at(sequence.events[f"{read.pair}_{reference}"], middle) == 1
        other = "b" if read.pair == "a" else "a"
        assert level_at(sequence.events[f"{other}_amp"], middle) == 0
        assert level_at(sequence.events[f"{other}_bot"], middle) == 1
    assert [read.sampled for read in sequence.reads] == pytest.approx([edge + n * blocks.PERIOD for n in range(4)])
    assert sequence.time == pytest.approx(edge + 4 * blocks.PERIOD)


@pytest.mark.parametrize("decisions", [(1,), (1, -1)])
def test_pass_1_releases_the_pair_that_amplified_last(decisions):
    sequence = blocks.Sequence(1.8)
    sequence.conversion(0.0, decisions, blocks.PERIOD)
    sequence.conversion(0.1, (0,), blocks.PERIOD)
    pass1 = blocks.FIRST_EDGE + len(decisions) * blocks.PERIOD + blocks.PERIOD / 2
    for name in ("a_amp", "a_rp", "a_rn", "b_amp", "b_rp", "b_rn", "b_top", "b_bot", "s_ota"):
        assert level_at(sequence.events[name], pass1) == 0, name
    for name in ("a_top", "a_bot", "s_th", "rst"):
        assert level_at(sequence.events[name], pass1) == 1, name
    assert (pass1 - blocks.PERIOD / 2 - blocks.PERIOD + 10e-9, 0.1) in sequence.held


def ideal_residues(held, decisions, vref=0.5):
    residues, value = [], held
    for decision in decisions:
        value = 2 * value - decision * vref
        residues.append(value)
    return residues


def test_every_read_pass_has_pairs_that_differ_only_there():
    conversions = blocks.CONVERSIONS
    for number in blocks.READ_PASSES:
        chosen = [index for index, (_, decisions) in enumerate(conversions) if index and len(decisions) == number - 1]
        plus = [index for index in chosen if conversions[index][1][-1] == 1]
        minus = [index for index in chosen if conversions[index][1][-1] == -1]
        assert len(plus) == len(minus) >= 1 and len(chosen) == 2 * len(plus)
        for first, second in zip(plus, minus):
            (held, decisions), (other_held, other) = conversions[first], conversions[second]
            assert held == other_held and decisions[:-1] == other[:-1]
            # both follow a conversion that ended on the same residue
            assert conversions[first - 1][1][-1] == conversions[second - 1][1][-1] != 0
            # the residue comes back to zero before the pass read, and no residue leaves the range
            assert ideal_residues(held, decisions[:-1])[-1:] in ([], [0.0])
            assert max(abs(value) for value in ideal_residues(held, decisions)) <= 0.5
        if number == 2:
            # pass 2 is read after a residue of each sign
            assert {conversions[index - 1][1][-1] for index in plus} == {1, -1}


class StageBlocks:
    """A stand-in for the block runs: writes residue.dat from planted equations instead of ngspice.

    Besides each pass's ratio and offset, the stage remembers the previous decision and moves
    its output with the size of the decision, as the drawn stage does.
    """

    def __init__(self, folder, ratios, offset, memory, size_offset, gain=1.0):
        self.folder, self.ratios, self.offset = folder, ratios, offset
        self.memory, self.size_offset, self.gain = memory, size_offset, gain
        self.sequence = None

    def run(self, name, deck, files=None):
        sequence = self.sequence
        vref, points = 0.4998, {}
        reads = {}
        for read in sequence.reads:
            reads.setdefault(read.conversion, []).append(read)
        for conversion, chain in reads.items():
            held = blocks.CONVERSIONS[conversion][0]
            value, previous_decision = held, 0
            for read in chain:
                points.setdefault(read.sampled, {})["bus"] = value
                ratio = self.ratios[read.pass_number]
                output = self.gain * ((1 + ratio) * value - ratio * read.decision * vref) + self.offset \
                    + self.memory * previous_decision + self.size_offset * abs(read.decision)
                for k in (0, 1, 2):
                    points.setdefault(read.end - 0.5e-9 - k * blocks.TAIL, {})["residue"] = output
                points.setdefault(read.end, {})["residue"] = output
                value, previous_decision = output, read.decision
        times = sorted(points)
        rows, residue, bus = [], 0.0, 0.0
        for time in times:
            residue = points[time].get("residue", residue)
            bus = points[time].get("bus", bus)
            rows.append(f"{time:.12e} {residue:.12e} {bus:.12e} {vref:.12e} 1.8")
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "residue.dat").write_text("time residue bus vref_chip v(vdd)\n" + "\n".join(rows) + "\n")
        return folder, {}


def test_residue_reads_each_pass_ratio_past_memory_and_decision_size(tmp_path, monkeypatch):
    ratios = {2: 0.9881, 3: 0.9923, 4: 0.9907, 5: 0.9931}
    a0 = 2e4
    stage = StageBlocks(tmp_path, ratios, 4e-4, memory=3e-4, size_offset=-6e-4, gain=1 / (1 + 1 / (a0 * blocks.BETA)))
    original = blocks.Sequence.text

    def keep(sequence):
        stage.sequence = sequence
        return original(sequence)

    monkeypatch.setattr(blocks.Sequence, "text", keep)
    values = blocks.residue(stage, 1.8, {"ota_a0": a0})
    for number, name in zip((2, 4, 3, 5), blocks.RATIO_READINGS):
        assert values[name] == pytest.approx(ratios[number], abs=1e-9)
    assert values["res_ratio_a_pass2"] == pytest.approx(ratios[2], abs=1e-9)
    assert values["res_ratio_a"] == pytest.approx(ratios[4], abs=1e-9)
    assert values["res_ratio_b"] == pytest.approx((ratios[3] + ratios[5]) / 2, abs=1e-9)


# DECKS AND VALUES
def test_deck_text_puts_the_corner_and_cells_under_the_title(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include $ROOT/build/netlist/bias.spice\n.include $ROOT/spice/residue.spice\nr1 a 0 1\n")
    lines = blocks.deck_text(deck, "h.spice", "c.spice").splitlines()
    assert lines[:3] == ["title line", ".include h.spice", ".include c.spice"]
    assert not any("build/netlist" in line for line in lines)
    assert lines[3] == f".include {blocks.ROOT}/spice/residue.spice"


def test_need_refuses_a_missing_or_nan_value():
    assert blocks.need({"a": 1.0, "b": 2.0}, ["b", "a"], "x") == [2.0, 1.0]
    with pytest.raises(ValueError):
        blocks.need({"a": 1.0}, ["a", "b"], "x")
    with pytest.raises(ValueError):
        blocks.need({"a": float("nan")}, ["a"], "x")


def test_parameter_file_holds_every_model_name(tmp_path):
    values = {name: 0.5 for name in blocks.MODEL_NAMES} | {"settle_fit_rms": 1e-6}
    path = tmp_path / "model.params"
    blocks.write_parameters(path, values)
    lines = path.read_text().splitlines()
    assert [line.split(" = ")[0] for line in lines if not line.startswith("#")] == blocks.MODEL_NAMES
    assert "# settle_fit_rms = 1e-06" in lines


def test_parameter_file_refuses_a_missing_name(tmp_path):
    with pytest.raises(KeyError):
        blocks.write_parameters(tmp_path / "model.params", {"th_gain": 1.0})


def test_kit_ratio_sigma():
    assert blocks.RATIO_SIGMA == pytest.approx(4.7e-3 / 7.75 / math.sqrt(2))


# MISMATCH AND RATIO ERROR
@pytest.mark.parametrize("sign", [1, -1])
def test_mismatch_moves_the_pairs_apart_in_the_sign_given(sign):
    values = {"res_ratio_a_pass2": 0.99, "res_ratio_a": 0.992, "res_ratio_b": 0.993, "th_gain": 1.0}
    moved = blocks.with_mismatch(values, sign)
    shift = 3 * blocks.RATIO_SIGMA
    assert moved["res_ratio_a_pass2"] == pytest.approx(0.99 + sign * shift)
    assert moved["res_ratio_a"] == pytest.approx(0.992 + sign * shift)
    assert moved["res_ratio_b"] == pytest.approx(0.993 - sign * shift)
    assert moved["th_gain"] == 1.0 and values["res_ratio_a"] == 0.992


def test_ratio_error_is_the_largest_distance_from_one():
    values = {"ratio_a_pass2": 0.9885, "ratio_a_pass4": 0.9991, "ratio_b_pass3": 1.0004, "ratio_b_pass5": 1.002}
    assert blocks.ratio_error_pct(values) == pytest.approx(1.15)
    values["ratio_b_pass5"] = 1.0125
    assert blocks.ratio_error_pct(values) == pytest.approx(1.25)


# MODEL RECORDS
@pytest.mark.parametrize("samples", [620000, 4096, 1000001])
def test_density_bin_is_coprime_and_near_nyquist(samples):
    j = model_bench.density_bin(samples)
    assert math.gcd(j, samples) == 1
    assert 0.48 < j / samples < 0.5


# WORSE OF THE TWO SIGNS
FIRST = {"sndr_db": 48.3, "sfdr_db": 55.6, "enob": 7.73, "dnl_lsb": 0.25, "inl_lsb": 0.41}
SECOND = {"sndr_db": 47.9, "sfdr_db": 56.2, "enob": 7.66, "dnl_lsb": 0.33, "inl_lsb": 0.39}
WORSE = {"sndr_db": 47.9, "sfdr_db": 55.6, "enob": 7.66, "dnl_lsb": 0.33, "inl_lsb": 0.41}


@pytest.mark.parametrize("first, second", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worse_takes_the_lower_sndr_and_the_larger_dnl_in_either_order(first, second):
    assert model_bench.worse(first, second) == WORSE
