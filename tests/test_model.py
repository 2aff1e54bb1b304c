import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VREF = 0.5
LSB = 2 * VREF / 256
AMPLITUDE = 0.5 * 0.998
SAMPLES = 4096
BIN = 1499                  # near Nyquist, prime to the record length


# RUNNING THE TESTBENCH
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Compiles the model testbench through its script and returns a runner of vvp."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the model cannot be checked")
    folder = tmp_path_factory.mktemp("model")
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(["bash", str(ROOT / "benches/model_tb.sh"), "+mode=sine", "+samples=8", "+bin=3",
                             f"+codes={folder / 'first.txt'}"], env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in result.stderr.lower(), result.stderr
    image = folder / "adc8_model_tb.vvp"

    def run(params=None, levels=None, samples=SAMPLES, plusargs=(), check=True):
        codes = folder / "codes.txt"
        codes.unlink(missing_ok=True)
        args = ["vvp", "-n", str(image), f"+codes={codes}", *plusargs]
        if params is not None:
            (folder / "params.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
            args.append(f"+params={folder / 'params.txt'}")
        if levels is None:
            args += ["+mode=sine", f"+samples={samples}", f"+bin={BIN}"]
        else:
            (folder / "levels.txt").write_text("".join(f"{level!r}\n" for level in levels))
            args += ["+mode=steps", f"+levels={folder / 'levels.txt'}"]
        result = subprocess.run(args, capture_output=True, text=True, timeout=60)
        if not check:
            return result
        assert result.returncode == 0, result.stdout + result.stderr
        expected = samples if levels is None else len(levels)
        assert f"conversions = {expected}" in result.stdout
        values = np.loadtxt(codes, dtype=int, ndmin=1)
        assert len(values) == expected
        return values

    run.image = image
    return run


@pytest.fixture(scope="module")
def ideal(bench):
    return bench()


# REFERENCE
def sine(samples=SAMPLES):
    """Input and slope (V/ns) at each sampling edge, in the order and rounding of the testbench."""
    values, slopes = [], []
    for k in range(samples):
        angle = 2 * math.pi * ((BIN * k) % samples) / samples + 0.0
        values.append(AMPLITUDE * math.sin(angle))
        slopes.append(AMPLITUDE * (2 * math.pi) * BIN / samples * 2.0e6 * 1.0e-9 * math.cos(angle))
    return np.array(values), np.array(slopes)


def quantized(held, shift=0.0):
    return np.clip(np.floor(np.asarray(held) / LSB + 128 + shift), 0, 255).astype(int)


IDEAL = dict(th_gain=1.0, th_offset=0.0, th_a2=0.0, th_a3=0.0, th_tau=0.0, th_noise=0.0,
             ladder_hi=VREF / 4, ladder_lo=-VREF / 4, cmp_hi_offset=0.0, cmp_lo_offset=0.0, cmp_noise=0.0,
             res_ratio_a_pass2=1.0, res_ratio_a=1.0, res_ratio_b=1.0, res_beta_a=0.5, res_beta_b=0.5, ota_a0=1e9, vref_chip=VREF,
             res_offset=0.0, trim_step=1.6e-3, trim=0, res_settle_lin=0.0, res_settle_sq=0.0, res_noise=0.0)


def reference(values, slopes, **changes):
    """The model's equations in Python: eight passes of one conversion for every input."""
    p = {**IDEAL, **changes}
    codes = []
    for level, rate in zip(values, slopes):
        x = level - p["th_tau"] * rate
        held = p["th_gain"] * (x + p["th_a2"] * x * x + p["th_a3"] * x * x * x) + p["th_offset"]
        bus, previous, total = held, 0.0, 0
        for stage in range(8):
            high = bus > p["ladder_hi"] + p["cmp_hi_offset"] + 0.0
            low = bus < p["ladder_lo"] + p["cmp_lo_offset"] + 0.0
            d = 1 if high and not low else -1 if low and not high else 0
            total = 2 * total + d
            pair = "a" if stage % 2 == 0 else "b"
            ratio = p["res_ratio_a_pass2"] if stage == 0 else p["res_ratio_" + pair]
            beta = p["res_beta_" + pair]
            target = ((1.0 + ratio) * bus - ratio * d * p["vref_chip"]) / (1.0 + 1.0 / (p["ota_a0"] * beta)) \
                + p["res_offset"] + p["trim_step"] * p["trim"]
            step = target - previous
            bus = target + p["res_settle_lin"] * step + p["res_settle_sq"] * step * abs(step)
            previous = bus
        codes.append((total + 256) // 2)
    return np.array(codes)


def dnl(codes, per_code):
    counts = np.bincount(codes, minlength=256)
    return counts[1:255] / per_code - 1


# A ramp of 16 levels an LSB, each clear of the quarter-LSB points where transitions lie.
RAMP = [-VREF + (i + 0.5) / 16 * LSB for i in range(4096)]


# IDEAL CONVERTER
def test_ideal_sine_gives_the_quantizer_with_transitions_a_quarter_lsb_low(ideal):
    held, _ = sine()
    assert np.array_equal(ideal, quantized(held, 0.25))


@pytest.mark.xfail(strict=True, reason="(D + 256) / 2 rounded down puts every code transition a quarter LSB "
                                       "below the ideal quantizer's, so about a quarter of the codes are one high")
def test_ideal_sine_gives_the_ideal_quantizer(ideal):
    held, _ = sine()
    assert np.array_equal(ideal, quantized(held))


def test_ideal_ramp_has_no_dnl(bench):
    codes = bench(levels=RAMP)
    assert np.all(dnl(codes, 16) == 0)


def test_ideal_codes_need_no_parameter_file(bench, ideal):
    assert np.array_equal(bench(params=IDEAL), ideal)


# PLANTED ERRORS
def test_track_and_hold_follows_its_equation(bench):
    changes = dict(th_gain=0.98, th_offset=3e-3, th_a2=0.05, th_a3=-0.1, th_tau=0.5)
    held, slopes = sine()
    x = held - changes["th_tau"] * slopes
    expected = changes["th_gain"] * (x + changes["th_a2"] * x * x + changes["th_a3"] * x * x * x) \
        + changes["th_offset"]
    assert np.array_equal(bench(params=changes), quantized(expected, 0.25))


def test_every_parameter_together_follows_the_equations(bench):
    changes = dict(th_gain=0.997, th_offset=-2e-3, th_a2=0.02, th_tau=0.3, ladder_hi=0.13, ladder_lo=-0.118,
                   cmp_hi_offset=0.03, cmp_lo_offset=-0.04, res_ratio_a_pass2=0.985, res_ratio_a=1.02,
                   res_ratio_b=0.97,
                   res_beta_a=0.45, res_beta_b=0.47, ota_a0=300.0, vref_chip=0.4993, res_offset=1e-3,
                   trim_step=1.5e-3, trim=-3, res_settle_lin=-2e-3, res_settle_sq=4e-3)
    assert np.array_equal(bench(params=changes), reference(*sine(), **changes))


def test_offset_at_the_hold_moves_every_code_up(bench, ideal):
    codes = bench(params=dict(th_offset=4 * LSB))
    inside = (ideal >= 4) & (ideal <= 251)
    assert np.all(codes[inside] - ideal[inside] == 4)


@pytest.mark.parametrize("offset", [-0.12, -0.1, 0.06])
def test_redundancy_absorbs_the_high_comparator_offset(bench, ideal, offset):
    assert np.array_equal(bench(params=dict(cmp_hi_offset=offset)), ideal)


@pytest.mark.xfail(strict=True, reason="above +Vref/8 the last residue can pass 3Vref/4, beyond the range of "
                                       "the final decision, and the code reads up to 1 LSB low")
def test_redundancy_absorbs_a_high_comparator_offset_of_100_mv(bench, ideal):
    assert np.array_equal(bench(params=dict(cmp_hi_offset=0.1)), ideal)


def test_ratio_error_of_pair_b_gives_dnl_errors(bench):
    errors = dnl(bench(params=dict(res_ratio_b=1.1), levels=RAMP), 16)
    assert np.max(np.abs(errors)) >= 0.5
    assert np.sum(errors == -1) > 0


@pytest.mark.parametrize("name", ["res_ratio_a_pass2", "res_ratio_a"])
def test_each_ratio_of_pair_a_acts_on_its_own_passes(bench, ideal, name):
    # pass 2 alone against passes 4, 6 and 8, each held against the equations
    held, slopes = sine()
    codes = bench(params={name: 1.03})
    assert np.array_equal(codes, reference(held, slopes, **{name: 1.03}))
    assert not np.array_equal(codes, ideal)
    other = "res_ratio_a" if name == "res_ratio_a_pass2" else "res_ratio_a_pass2"
    assert not np.array_equal(codes, reference(held, slopes, **{other: 1.03}))


def test_stage_offset_and_trim_move_the_codes_up(bench, ideal):
    step = 1.6e-3
    # a constant error e on r1 to r7 reaches the input as e (1/2 + ... + 1/128)
    for params, plusargs, shift in [(dict(res_offset=4e-3), (), 4e-3),
                                    (dict(trim_step=step, trim=-5), ("+trim=4",), 4 * step)]:
        codes = bench(params=params, plusargs=plusargs)
        inside = (ideal > 10) & (ideal < 245)
        moved = np.mean(codes[inside] - ideal[inside])
        assert moved == pytest.approx(shift * 127 / 128 / LSB, abs=0.1)


# NOISE
def test_noise_is_seeded_and_absent_when_zero(bench, ideal):
    assert np.array_equal(bench(plusargs=("+seed=7",)), ideal)
    noisy = dict(th_noise=0.5 * LSB, cmp_noise=2e-3, res_noise=0.2 * LSB)
    first = bench(params=noisy, samples=1024, plusargs=("+seed=11",))
    assert np.array_equal(bench(params=noisy, samples=1024, plusargs=("+seed=11",)), first)
    assert not np.array_equal(bench(params=noisy, samples=1024, plusargs=("+seed=12",)), first)


def test_hold_noise_has_its_rms(bench):
    codes = bench(params=dict(th_noise=LSB), levels=[0.3 * LSB] * 2000)
    assert np.std(codes) == pytest.approx(math.sqrt(1 + 1 / 12), rel=0.1)


def test_comparator_noise_has_its_rms_at_the_last_decision(bench):
    # At this level r1 to r6 stay far inside the thresholds and r7 lies one sigma above the low
    # threshold, which sets the transition from 127 to 128.
    sigma = 10e-3
    level = (-VREF / 4 + sigma) / 128
    codes = bench(params=dict(cmp_noise=sigma), levels=[level] * 2000)
    assert set(codes) <= {127, 128}
    assert np.mean(codes == 128) == pytest.approx(0.841, abs=0.04)


# PARAMETER FILE
@pytest.mark.parametrize("text, message", [("th_gain = 1\nth_gian = 1\n", "unknown parameter th_gian"),
                                           ("th_gain = 1.0 V\n", "is not a number"),
                                           ("th_gain = 1.0.5\n", "is not a number"),
                                           ("th_gain 1.0\n", "expected name = value"),
                                           ("trim = 2.5\n", "trim must be an integer"),
                                           ("hold_gain = 1.0\n", "unknown parameter hold_gain")])
def test_bad_parameter_file_stops_the_run(bench, tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text("# model\n\n" + text)
    result = bench(plusargs=(f"+params={path}",), samples=8, check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(bench, tmp_path):
    result = bench(plusargs=(f"+params={tmp_path / 'none.txt'}",), samples=8, check=False)
    assert result.returncode != 0
    assert "cannot open parameter file" in result.stdout + result.stderr


@pytest.mark.parametrize("plusarg, message", [("+trim=4x", "is not an integer"), ("+seed=2.5", "is not an integer")])
def test_bad_plusarg_stops_the_run(bench, plusarg, message):
    result = bench(plusargs=(plusarg,), samples=8, check=False)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


# VERILATOR
# The model bench runs its long records in Verilator, so both simulators must read the same
# settings and give the same codes.
@pytest.fixture(scope="module")
def verilated(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH, so the model bench's simulator cannot be checked")
    from adc8 import model_bench
    return model_bench.Model(tmp_path_factory.mktemp("verilated"), "verilator")


NOISY = dict(IDEAL, th_gain=0.997, th_offset=-2e-3, th_a2=0.02, th_tau=0.3, th_noise=0.5 * LSB, cmp_noise=2e-3,
             res_ratio_a_pass2=0.985, res_ratio_a=1.01, res_ratio_b=0.99, ota_a0=3e3, res_offset=1e-3, trim=-3,
             res_settle_lin=-2e-3, res_settle_sq=4e-3, res_noise=0.2 * LSB)


def test_verilator_gives_the_codes_of_icarus(bench, verilated, tmp_path):
    path = tmp_path / "noisy.params"
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in NOISY.items()))
    icarus = bench(params=NOISY, samples=SAMPLES, plusargs=("+seed=5", "+trim=2"))
    codes = verilated.run("noisy", path, ["+mode=sine", f"+samples={SAMPLES}", f"+bin={BIN}"], trim=2)
    assert len(set(codes)) > 200
    assert np.array_equal(codes, bench(params=NOISY, samples=SAMPLES, plusargs=("+seed=20261223", "+trim=2")))
    assert not np.array_equal(codes, icarus)


def test_verilator_reads_levels_like_icarus(bench, verilated, tmp_path):
    levels = RAMP[::37]
    path = tmp_path / "levels.txt"
    path.write_text("# ramp\n\n" + "".join(f"{level!r}\n" for level in levels))
    params = tmp_path / "ideal.params"
    params.write_text("".join(f"{name} = {value!r}\n" for name, value in IDEAL.items()))
    codes = verilated.run("levels", params, ["+mode=steps", f"+levels={path}"])
    assert np.array_equal(codes, bench(levels=levels))


@pytest.mark.parametrize("text, message", [("th_gain = 1.0 V\n", "is not a number"),
                                           ("th_gain = 1.0.5\n", "is not a number"),
                                           ("trim = 2.5\n", "trim must be an integer")])
def test_verilator_refuses_what_icarus_refuses(verilated, tmp_path, text, message):
    path = tmp_path / "bad.params"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        verilated.run("bad", path, ["+mode=sine", "+samples=8", "+bin=3"])
    assert message in (verilated.folder / "bad.log").read_text()


@pytest.mark.parametrize("level", ["0.1 V", "0.1.2"])
def test_bad_level_stops_both_simulators(bench, verilated, tmp_path, level):
    path = tmp_path / "levels.txt"
    path.write_text(f"0.0\n{level}\n")
    result = subprocess.run(["vvp", "-n", str(bench.image), "+mode=steps", f"+levels={path}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "line 2: not a level" in result.stdout + result.stderr
    params = tmp_path / "ideal.params"
    params.write_text("trim = 0\n")
    with pytest.raises(RuntimeError):
        verilated.run("bad_levels", params, ["+mode=steps", f"+levels={path}"])
    assert "line 2: not a level" in (verilated.folder / "bad_levels.log").read_text()
