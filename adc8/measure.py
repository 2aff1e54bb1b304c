import math

import numpy as np

VREF = 0.5
BITS = 8
FULL_SCALE = 2 * VREF                 # differential, peak to peak
LSB = FULL_SCALE / 2**BITS
BOLTZMANN = 1.380649e-23

# Codes of the eight passes come out at the edge that starts pass 2 of the next conversion.
LATENCY_EDGES = 9


def ideal_code(volts):
    """Code of an ideal 8-bit quantizer over the differential input range."""
    code = np.floor(np.asarray(volts, dtype=float) / LSB + 2 ** (BITS - 1))
    return np.clip(code, 0, 2**BITS - 1).astype(int)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    if any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: ragged rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    table = {}
    for name in names:
        if name not in header:
            raise ValueError(f"{path}: no column {name}")
        table[name] = data[:, header.index(name)]
    if not np.all(np.diff(table[names[0]]) > 0):
        raise ValueError(f"{path}: time is not increasing")
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal passes the level in one direction."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def decode_codes(time, clk, valid, bits, vin, supply):
    """Each valid code with the input at the clock edge that sampled it.

    bits is a list of the eight code pins, bit 0 first. Returns (sample_time, vin, code) rows.
    """
    if len(bits) != BITS:
        raise ValueError(f"expected {BITS} code bits, got {len(bits)}")
    level = supply / 2
    edges = crossings(time, clk, level)
    if len(edges) < LATENCY_EDGES + 2:
        raise ValueError("too few clock edges")
    period = float(np.median(np.diff(edges)))
    rows = []
    for start in crossings(time, valid, level):
        edge = np.searchsorted(edges, start) - 1
        if edge < LATENCY_EDGES or start - edges[edge] > period / 4:
            raise ValueError(f"valid at {start:.4g} s does not follow a clock edge")
        middle = start + period / 2
        code = 0
        for weight, pin in enumerate(bits):
            code |= int(np.interp(middle, time, pin) > level) << weight
        sample = edges[edge - LATENCY_EDGES]
        rows.append((sample, float(np.interp(sample, time, vin)), code))
    if not rows:
        raise ValueError("no valid code")
    return rows


def code_errors(rows):
    """Code minus ideal code for each (sample_time, vin, code) row."""
    vin = np.array([row[1] for row in rows])
    codes = np.array([row[2] for row in rows])
    return codes - ideal_code(vin)


def worst(values):
    """The entry of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def average_power(time, pairs, start, stop):
    """Mean power delivered by sources over [start, stop].

    pairs holds (volts, amps) arrays per source, with ngspice's sign: a source
    that delivers power carries a negative current.
    """
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the data")
    grid = np.linspace(start, stop, 20001)
    total = np.zeros_like(grid)
    for volts, amps in pairs:
        total -= np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.trapezoid(total, grid) / (stop - start))


def settling_time(time, signal, start, stop, tolerance):
    """Time after start until the signal stays within tolerance of its value at stop."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError("window outside the data")
    final = np.interp(stop, time, signal)
    inside = (time >= start) & (time <= stop)
    t, error = time[inside], np.abs(signal[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise ValueError("not settled by the end of the window")
    t0, t1 = t[last], t[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - tolerance) * (t1 - t0) / (e0 - e1) - start)


def ktc(capacitance, kelvin):
    """Mean-square voltage that sampling leaves on one capacitor."""
    if capacitance <= 0 or kelvin <= 0:
        raise ValueError("capacitance and temperature must be positive")
    return BOLTZMANN * kelvin / capacitance


def input_noise_lsb(mean_squares):
    """rms of uncorrelated input-referred mean-square voltages, in LSB."""
    values = list(mean_squares)
    if not values or any(not math.isfinite(v) or v < 0 for v in values):
        raise ValueError("noise terms must be finite and not negative")
    return math.sqrt(sum(values)) / LSB


# Trim codes move the offset by about 0.4 LSB, so the offset is read to a small fraction of
# an LSB from analog values rather than from the 8-bit code. The code mapping puts every
# transition a quarter LSB below the ideal one, which the offset includes.
MAPPING_OFFSET_LSB = 0.25
PASSES = 8


def conversion_offset_lsb(decisions, last_residue, vin, vref=VREF):
    """Input-referred offset of one whole conversion, in LSB.

    decisions holds d1 to d7, last_residue is r7 (the output of pass 8) and vin the
    differential input at the sampling edge. The converter's estimate of the input is the
    sum of the decisions at their pass weights plus r7 at the weight of pass 8.
    """
    decisions = list(decisions)
    if len(decisions) != PASSES - 1 or any(d not in (-1, 0, 1) for d in decisions):
        raise ValueError("need seven decisions of -1, 0 or +1")
    if not math.isfinite(last_residue) or abs(last_residue) > vref:
        raise ValueError(f"last residue {last_residue} V is out of range")
    estimate = sum(d * vref / 2**k for k, d in enumerate(decisions, 1)) + last_residue / 2**(PASSES - 1)
    return (estimate - vin) / LSB + MAPPING_OFFSET_LSB


# Decisions sit in the phases register from 5.5 ns into the pass after their strobe, and a
# residue is final at the end of its pass, so both are read just before a clock edge.
READ_BEFORE_EDGE = 0.5e-9


def conversion_reading(time, clk, dhi, dlo, residue, sample, supply):
    """Decisions d1 to d7 and the last residue r7 of the conversion sampled at the edge sample.

    d_k is registered during pass k + 1 and read before the edge that ends it, and r7, the
    output of pass 8, before the edge that starts the next conversion. Both comparators
    active reads as zero, as the correction logic takes it.
    """
    level = supply / 2
    edges = crossings(time, clk, level)
    first = int(np.argmin(np.abs(edges - sample)))
    period = float(np.median(np.diff(edges)))
    if abs(edges[first] - sample) > period / 4 or first + PASSES >= len(edges):
        raise ValueError(f"the conversion sampled at {sample:.4g} s has no eight passes in the record")

    def read(signal, edge):
        return float(np.interp(edges[edge] - READ_BEFORE_EDGE, time, signal))

    decisions = []
    for k in range(1, PASSES):
        high, low = read(dhi, first + k + 1) > level, read(dlo, first + k + 1) > level
        decisions.append(int(high) - int(low))
    return decisions, read(residue, first + PASSES)


def residue_offset_lsb(held, first, second, vin):
    """Input-referred offset of a whole conversion from its first two residues, in LSB.

    held is the track-and-hold output that pair A samples, first and second are r1 and r2
    with d1 = d2 = 0. The held value carries the front-end offset F at full weight. Each
    residue adds its own error (e_A = r1 - 2 held for pair A, e_B = r2 - 2 r1 for pair B),
    and the pairs alternate over the seven amplifying passes, so the error of pass k
    reaches the input divided by 2^k.
    """
    values = (held, first, second, vin)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"residues {values} are not all numbers")
    # d1 and d2 are decided on held and r1, so only those two must lie between the thresholds
    if max(abs(held), abs(first), abs(vin)) > VREF / 4 or abs(second) > VREF:
        raise ValueError(f"residues {values} are not those of a near-zero input with d1 = d2 = 0")
    error_a = first - 2 * held
    error_b = second - 2 * first
    carried = sum((error_a if k % 2 else error_b) / 2**k for k in range(1, PASSES))
    return (held + carried - vin) / LSB + MAPPING_OFFSET_LSB
