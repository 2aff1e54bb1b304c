"""Offset trim search, as run on the tester at 27 C and 1.8 V."""
import argparse
import math
import re
import sys

STEPS = 15                 # magnitude codes either side of zero
TOLERANCE_LSB = 0.5        # offset the chosen code must reach
MAX_NEIGHBOURS = 3         # codes tried past the estimate
# A half of the range that moves the offset by less than this is taken as a trim that does not
# move. It is about a sixth of the design span of 6.4 LSB and far above the scatter of one reading.
MIN_SPAN_LSB = 1.0


class TrimError(ValueError):
    """A part the trim cannot bring within tolerance. It carries the best code measured."""

    def __init__(self, reason, measured):
        self.measured = dict(measured)
        self.code = min(self.measured, key=lambda code: abs(self.measured[code]))
        self.offset = self.measured[self.code]
        super().__init__(f"{reason}, best code {self.code:+d} at {self.offset:+.3f} LSB")


def pins(code):
    """trim[4:0] for a signed code: trim4 is the polarity, trim3..0 the magnitude."""
    if not -STEPS <= code <= STEPS or int(code) != code:
        raise ValueError(f"trim code {code} is outside +-{STEPS}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(4)] + [1 if code < 0 else 0]


def search(measure, tolerance=TOLERANCE_LSB):
    """Trim code that brings the offset within tolerance, from as few measurements as it can.

    measure(code) returns the converter offset in LSB with that code applied. The offset is
    taken at codes 0 and +15, and the + half of the range is treated as a straight line. If
    that line moves the offset toward zero, the code it puts nearest zero is measured;
    otherwise the offset is taken at -15 and the same is done on the - half. An offset of
    either sign and a polarity of either sense are found alike. If the estimate misses, its
    neighbours are measured one at a time toward zero offset. Returns (code, {code: offset})
    with every offset measured, in the order measured, or raises TrimError.
    """
    measured = {}

    def offset(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value):
                raise ValueError(f"offset at trim code {code:+d} is {value}")
            measured[code] = value
        return measured[code]

    # PLUS HALF
    zero, plus = offset(0), offset(STEPS)
    if abs(plus - zero) < MIN_SPAN_LSB:
        raise TrimError(f"the trim does not move the offset ({zero:+.3f}, {plus:+.3f} LSB "
                        f"at codes 0, +{STEPS})", measured)
    step = (plus - zero) / STEPS
    estimate = -zero / step

    # MINUS HALF
    # Read only when the + half moves the offset away from zero, so a fault confined to the
    # - half of a part that the + half trims goes unseen. That half is never applied.
    if estimate <= 0:
        minus = offset(-STEPS)
        if abs(zero - minus) < MIN_SPAN_LSB:
            raise TrimError(f"the trim does not move the offset ({minus:+.3f}, {zero:+.3f} LSB "
                            f"at codes -{STEPS}, 0)", measured)
        step_minus = (zero - minus) / STEPS
        if (step_minus > 0) != (step > 0):
            raise TrimError(f"the trim is not monotonic ({minus:+.3f}, {zero:+.3f}, {plus:+.3f} LSB "
                            f"at codes -{STEPS}, 0, +{STEPS})", measured)
        step = step_minus
        estimate = -zero / step

    # ESTIMATE
    code = max(-STEPS, min(STEPS, round(estimate)))
    value = offset(code)

    # NEIGHBOURS
    # Walk in the direction the line gives rather than the local one, because a step error at
    # the magnitude carry can turn one step the wrong way.
    direction = 1 if (value > 0) == (step < 0) else -1
    reason = None
    for _ in range(MAX_NEIGHBOURS):
        if abs(value) <= tolerance:
            break
        if not -STEPS <= code + direction <= STEPS:
            reason = "the offset is outside the reach of the trim"
            break
        code += direction
        previous, value = value, offset(code)
        if (value > 0) != (previous > 0) and abs(value) > tolerance:
            reason = "the trim steps over the tolerance band"
            break

    best = min(measured, key=lambda c: abs(measured[c]))
    if abs(measured[best]) > tolerance:
        raise TrimError(reason or f"no code within +-{tolerance:g} LSB after {MAX_NEIGHBOURS} neighbours",
                        measured)
    return best, measured


# TESTER
# A DC staircase around zero, in LSB, with this many conversions a level, finds the 127 to
# 128 transition to a small fraction of an LSB through the converter's own noise. It spans
# the untrimmed reach and both ends of the trim, 2064 conversions or about 1 ms a code.
STAIRCASE_LSB = [step / 4 for step in range(-64, 65)]
CONVERSIONS = 16
MID_CODE = 128


def transition_offset_lsb(levels_lsb, codes):
    """Converter offset from the codes of a DC staircase, in LSB.

    levels_lsb are the applied inputs and codes[i] the codes taken at levels_lsb[i]. The
    offset is the input that the 127 to 128 transition lies below zero, taken where half
    of the codes at a level reach 128.
    """
    levels = [float(level) for level in levels_lsb]
    if len(levels) != len(codes) or len(levels) < 2 or any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("levels must rise and match the code lists one for one")
    share = []
    for batch in codes:
        batch = list(batch)
        if not batch or any(not 0 <= code <= 255 for code in batch):
            raise ValueError(f"codes {batch} are empty or out of range")
        share.append(sum(code >= MID_CODE for code in batch) / len(batch))
    for index in range(len(share) - 1):
        low, high = share[index], share[index + 1]
        if low < 0.5 <= high:
            crossing = levels[index] + (0.5 - low) * (levels[index + 1] - levels[index]) / (high - low)
            return -crossing
    raise ValueError("the 127 to 128 transition is not inside the staircase")


def tester_trim(convert):
    """The tester procedure at 27 C and 1.8 V, with a staircase for each code the search tries.

    convert(code, level_lsb, count) applies trim code and a DC input and returns count codes.
    Returns (code, offset at that code, {searched code: offset}), or raises TrimError.
    """
    def offset(code):
        return transition_offset_lsb(STAIRCASE_LSB, [convert(code, level, CONVERSIONS) for level in STAIRCASE_LSB])

    code, measured = search(offset)
    return code, measured[code], measured


# RECORD
HEADER = ["trim_code", "level_lsb", "code"]
INTEGER = re.compile(r"[+-]?[0-9]+")


class RecordError(ValueError):
    """A tester record that is missing, short or garbled."""


def read_record(path):
    """Codes of a tester record as {trim code: [codes at each staircase level]}.

    The record is CSV with the header trim_code,level_lsb,code and one conversion a row. Every
    trim code it holds must cover each level of STAIRCASE_LSB with CONVERSIONS codes or more.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read the record ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError("the record is not plain text") from None

    # ROWS
    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows or [field.strip() for field in rows[0][1].split(",")] != HEADER:
        raise RecordError(f"the first line must be the header {','.join(HEADER)}")
    index = {level: position for position, level in enumerate(STAIRCASE_LSB)}
    record = {}
    for number, line in rows[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise RecordError(f"line {number}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            if not (INTEGER.fullmatch(fields[0]) and INTEGER.fullmatch(fields[2])):
                raise ValueError
            trim_code, level, code = int(fields[0]), float(fields[1]), int(fields[2])
        except ValueError:
            raise RecordError(f"line {number}: '{line.strip()}' does not read as integer, number, integer") from None
        if not -STEPS <= trim_code <= STEPS:
            raise RecordError(f"line {number}: trim code {trim_code} is outside +-{STEPS}")
        if not 0 <= code <= 255:
            raise RecordError(f"line {number}: code {code} is outside 0..255")
        if level not in index:
            raise RecordError(f"line {number}: level {fields[1]} LSB is not on the staircase "
                              f"({STAIRCASE_LSB[0]:g} to {STAIRCASE_LSB[-1]:g} LSB in quarter steps)")
        record.setdefault(trim_code, [[] for _ in STAIRCASE_LSB])[index[level]].append(code)

    # COMPLETENESS
    if not record:
        raise RecordError("the record holds no conversions")
    for trim_code, batches in record.items():
        for level, batch in zip(STAIRCASE_LSB, batches):
            if len(batch) < CONVERSIONS:
                raise RecordError(f"trim code {trim_code:+d} has {len(batch)} conversions at level {level:g} LSB, "
                                  f"fewer than {CONVERSIONS}")
    return record


def replay(record):
    """The tester search on a record's codes. Returns what search returns."""
    def offset(code):
        if code not in record:
            raise RecordError(f"the search asks for trim code {code:+d}, which the record does not hold")
        try:
            return transition_offset_lsb(STAIRCASE_LSB, record[code])
        except ValueError as error:
            raise RecordError(f"trim code {code:+d}: {error}") from None

    return search(offset)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m adc8.trim", description="trim code from a tester record")
    parser.add_argument("record", help="CSV of trim_code,level_lsb,code with one conversion a row")
    args = parser.parse_args(argv)
    try:
        code, measured = replay(read_record(args.record))
    except TrimError as error:
        for tried, value in error.measured.items():
            print(f"code {tried:+d} offset {value:+.3f} LSB", file=sys.stderr)
        print(f"{args.record}: cannot trim, {error}", file=sys.stderr)
        return 1
    except RecordError as error:
        print(f"{args.record}: {error}", file=sys.stderr)
        return 2

    for tried, value in measured.items():
        print(f"code {tried:+d} offset {value:+.3f} LSB")
    print(f"chosen code {code:+d} offset {measured[code]:+.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
