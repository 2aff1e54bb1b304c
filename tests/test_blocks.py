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
    assert blocks.pair_fit(inputs, decisions, outputs, vref, k) == pytest.approx((ratio, offset), abs=1e-9)


def test_pair_fit_tells_the_reference_term_from_the_input_term():
    # a gain error on the reference alone must not read as a ratio above one
    vref = 0.5
    inputs = np.array([0.0, 0.2, 0.49, -0.24])
    decisions = np.array([0, 1, 1, 0])
    outputs = 2 * inputs - 0.98 * decisions * vref
    ratio, _ = blocks.pair_fit(inputs, decisions, outputs, vref, 1.0)
    assert ratio < 1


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


def test_sequence_amplifies_on_pair_a_then_pair_b():
    sequence = blocks.Sequence(1.8)
    sequence.conversion(0.2, 1, -1, blocks.PERIOD)
    edge = blocks.FIRST_EDGE
    assert (edge + 5.5e-9, 1) in sequence.events["a_amp"]
    assert (edge + 5.5e-9, 1) in sequence.events["a_rp"]
    assert (edge + blocks.PERIOD + 5.5e-9, 1) in sequence.events["b_amp"]
    assert (edge + blocks.PERIOD + 5.5e-9, 1) in sequence.events["b_rn"]
    assert (edge, 0) in sequence.events["a_bot"]
    assert [kind for kind, *_ in sequence.reads] == ["first", "second"]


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


# MODEL RECORDS
@pytest.mark.parametrize("samples", [620000, 4096, 1000001])
def test_density_bin_is_coprime_and_near_nyquist(samples):
    j = model_bench.density_bin(samples)
    assert math.gcd(j, samples) == 1
    assert 0.48 < j / samples < 0.5
