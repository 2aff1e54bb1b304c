import math

import numpy as np
import pytest

from adc8 import measure, noise_post, settle_post
from adc8.measure import LSB


# NOISE
def test_noise_terms_weigh_the_amplifies():
    parts = noise_post.terms(0.0, 0.0, 0.0, 1.0)
    assert parts["ota_first"] == pytest.approx(0.25)
    assert parts["ota_later"] == pytest.approx(sum(0.25 ** k for k in range(2, 8)))
    assert noise_post.terms(0.0, 0.0, 1.0, 0.0)["pair"] == 2.0


def test_noise_post_prints_the_total(tmp_path, capsys):
    path = tmp_path / "noise_terms.txt"
    path.write_text(f"{(0.1 * LSB) ** 2} 0 0 {4 * (0.2 * LSB) ** 2}\n")
    noise_post.main(str(path))
    out = capsys.readouterr().out
    first = math.sqrt(0.1 ** 2 + 0.2 ** 2 + 4 * 0.2 ** 2 * noise_post.LATER_AMPLIFIES)
    assert f"input_lsb = {first:.4f}" in out


@pytest.mark.parametrize("text", ["", "1e-9 2e-9 3e-9\n", "1e-9 x 3e-9 4e-9\n"])
def test_noise_post_fails_on_garbled_terms(tmp_path, text):
    path = tmp_path / "noise_terms.txt"
    path.write_text(text)
    with pytest.raises((SystemExit, ValueError)):
        noise_post.main(str(path))


def test_noise_post_fails_on_missing_terms(tmp_path):
    with pytest.raises(OSError):
        noise_post.main(str(tmp_path / "none.txt"))


# SETTLING
def write_case(path, tau, final=0.48, supply=1.8, close=5.5e-9, sample=0.0):
    time = np.linspace(-60e-9, 70e-9, 26001)
    residue = np.where(time < close, 0.0, final * (1 - np.exp(-(time - close) / tau)))
    amp = np.where(time > close, supply, 0.0)
    bottom = np.where(time > sample, 0.0, supply)
    lines = [" time residue v(a_amp) v(src_a_bot) v(vdd)"]
    lines += [f" {t:.6e} {r:.9e} {a} {b} {supply}" for t, r, a, b in zip(time, residue, amp, bottom)]
    path.write_text("\n".join(lines) + "\n")


def test_settle_time_of_a_single_pole(tmp_path):
    write_case(tmp_path / "settle1.dat", 3e-9)
    expect = 3 * math.log(0.48 / settle_post.TOLERANCE)
    assert settle_post.settle_ns(tmp_path / "settle1.dat") == pytest.approx(expect, rel=1e-2)


@pytest.mark.parametrize("taus", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_settle_post_reports_the_slower_case_in_either_order(tmp_path, capsys, taus):
    for case, tau in zip(settle_post.CASES, taus):
        write_case(tmp_path / case, tau)
    settle_post.main(str(tmp_path))
    value = float(capsys.readouterr().out.split("time_ns = ")[1])
    assert value == pytest.approx(4 * math.log(0.48 / settle_post.TOLERANCE), rel=1e-2)


def test_settle_post_fails_on_a_missing_case(tmp_path):
    write_case(tmp_path / "settle1.dat", 2e-9)
    with pytest.raises(OSError):
        settle_post.main(str(tmp_path))
