import numpy as np
import pytest

from adc8 import measure, threshold_bench, trim_bench
from adc8.trim_bench import FIRST_SAMPLE, PERIOD

VDD = 1.8
STEP = 0.05e-9


def clock(time):
    """The benches' clock: rising from 25 ns, 0.5 ns edges, 62.5 ns period."""
    phase = (time - 25e-9) % PERIOD
    rising = np.clip(phase / 0.5e-9, 0, 1)
    falling = np.clip((phase - 31.25e-9) / 0.5e-9, 0, 1)
    return np.where(time < 25e-9, 0.0, VDD * (rising - falling))


def step(time, at, before, after):
    return np.where(time < at, before, after)


def edge(k):
    """Crossing of the k-th rising clock edge after the sampling one."""
    return FIRST_SAMPLE + k * PERIOD


def write(path, stop, columns):
    time = np.arange(0, stop + STEP / 2, STEP)
    data = {"time": time, "v(clk)": clock(time), "v(vdd)": np.full_like(time, VDD)}
    data.update({name: make(time) for name, make in columns.items()})
    with open(path, "w") as handle:
        handle.write(" ".join(data) + "\n")
        for row in zip(*data.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


# TRIM RUNS
HELD, R1, R2 = -0.7e-3, 2.2e-3, 8.6e-3


def trim_record(path, stop):
    return write(path, stop, {
        "v(xadc.dhi)": lambda t: np.zeros_like(t),
        "v(xadc.dlo)": lambda t: np.zeros_like(t),
        "bus": lambda t: step(t, edge(0) + 5e-9, 0.0, HELD),
        "residue": lambda t: step(t, edge(2) + 5e-9, step(t, edge(1) + 5e-9, 0.0, R1), R2),
        "v(vd)": lambda t: np.zeros_like(t)})


def test_trim_run_reads_the_ends_of_passes_one_to_three(tmp_path):
    path = trim_record(tmp_path / "trim.dat", trim_bench.STOP)
    offset, held, residues = trim_bench.offset_from_run(path)
    assert held == pytest.approx(HELD)
    assert residues == pytest.approx((R1, R2))
    assert offset == pytest.approx(measure.residue_offset_lsb(HELD, R1, R2, 0.0))


def test_trim_run_stops_before_the_edge_that_ends_pass_three():
    assert edge(3) - trim_bench.READ_BEFORE_EDGE < trim_bench.STOP < edge(3) - 0.25e-9


def test_trim_record_short_of_its_last_reading_is_refused(tmp_path):
    # np.interp would hold the last sample silently
    path = trim_record(tmp_path / "trim.dat", edge(3) - 1e-9)
    with pytest.raises(ValueError, match="missing"):
        trim_bench.offset_from_run(path)


def test_reading_outside_the_record_is_refused(tmp_path):
    path = trim_record(tmp_path / "trim.dat", trim_bench.STOP)
    table = measure.read_table(path, trim_bench.COLUMNS)
    with pytest.raises(ValueError, match="outside"):
        trim_bench.value_at(path, table, "bus", trim_bench.STOP + 1e-9)


# THRESHOLD RUNS
def threshold_record(path, stop, decision, code=0):
    register = edge(1) + 5.2e-9
    bits = {f"v(code{bit})": (lambda t, bit=bit: step(t, edge(measure.LATENCY_EDGES) + 0.2e-9, 0.0,
                                                      VDD * ((code >> bit) & 1)))
            for bit in range(8)}
    return write(path, stop, {
        "v(xadc.dhi)": lambda t: step(t, register, 0.0, VDD * (decision > 0)),
        "v(xadc.dlo)": lambda t: step(t, register, 0.0, VDD * (decision < 0)),
        "bus": lambda t: step(t, edge(0) + 5e-9, 0.0, 0.1245),
        "residue": lambda t: np.zeros_like(t),
        "v(valid)": lambda t: step(t, edge(measure.LATENCY_EDGES) + 0.2e-9, 0.0, VDD),
        **bits})


@pytest.mark.parametrize("decision", [-1, 0, 1])
def test_short_run_reads_d1_from_the_register(tmp_path, decision):
    path = threshold_record(tmp_path / "trim.dat", threshold_bench.SHORT_STOP, decision)
    read, held, *_ = threshold_bench.first_reading(path)
    assert read == decision
    assert held == pytest.approx(0.1245)


def test_short_run_stops_within_pass_two():
    assert edge(1) + 5.2e-9 < threshold_bench.SHORT_STOP < edge(2)


def test_trip_run_reads_the_code_with_valid(tmp_path):
    path = threshold_record(tmp_path / "trim.dat", threshold_bench.FULL_STOP, 1, code=160)
    assert threshold_bench.first_code(path) == 160
    assert threshold_bench.FULL_STOP < edge(measure.LATENCY_EDGES + 1)
