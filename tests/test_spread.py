import pytest

from adc8 import spread


def write_samples(folder, values, name="untrimmed_lsb"):
    for number, value in enumerate(values, 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(f"run code+0: offset {value}\n{name} = {value}\n")


def test_statistics_of_a_known_set():
    mean, sigma, reach = spread.statistics([-1.0, 1.0, 3.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.0)
    assert reach == pytest.approx(7.0)


@pytest.mark.parametrize("values", [[-5.0, -1.0, -3.0], [-3.0, -1.0, -5.0]])
def test_reach_takes_the_magnitude_of_a_negative_mean_in_either_order(values):
    assert spread.statistics(values)[2] == pytest.approx(3.0 + 3 * 2.0)


def test_reads_every_sample_folder(tmp_path, capsys):
    write_samples(tmp_path, [0.5, -0.5, 1.5, -1.5])
    assert spread.sample_values(tmp_path, "untrimmed_lsb") == {1: 0.5, 2: -0.5, 3: 1.5, 4: -1.5}
    spread.main([str(tmp_path), "untrimmed_lsb"])
    assert "4 samples, mean +0.000" in capsys.readouterr().out


def test_fails_on_a_sample_without_the_figure(tmp_path):
    write_samples(tmp_path, [0.5, -0.5])
    (tmp_path / "tt_sample_2" / "command.log").write_text("ngspice failed\n")
    with pytest.raises(ValueError):
        spread.sample_values(tmp_path, "untrimmed_lsb")


def test_fails_on_a_garbled_value_or_an_empty_folder(tmp_path):
    with pytest.raises(ValueError):
        spread.sample_values(tmp_path, "untrimmed_lsb")
    write_samples(tmp_path, [0.5])
    (tmp_path / "tt_sample_1" / "command.log").write_text("untrimmed_lsb = nan\n")
    with pytest.raises(ValueError):
        spread.statistics(spread.sample_values(tmp_path, "untrimmed_lsb").values())
