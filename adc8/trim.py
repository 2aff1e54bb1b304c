"""Offset trim search, as run on the tester at 27 C and 1.8 V."""

STEPS = 15                 # magnitude codes either side of zero


def pins(code):
    """trim[4:0] for a signed code: trim4 is the polarity, trim3..0 the magnitude."""
    if not -STEPS <= code <= STEPS or int(code) != code:
        raise ValueError(f"trim code {code} is outside +-{STEPS}")
    magnitude = abs(int(code))
    return [(magnitude >> bit) & 1 for bit in range(4)] + [1 if code < 0 else 0]


def search(measure):
    """Trim code that brings the offset nearest zero, from three measurements.

    measure(code) returns the converter offset in LSB with that code applied. The offset is
    taken at codes 0, +15 and -15, and each half of the range is treated as a straight line,
    so an offset of either sign and a polarity of either sense are found alike.
    Returns (code, {code: offset}) with every measured offset.
    """
    measured = {code: float(measure(code)) for code in (0, STEPS, -STEPS)}
    zero, plus, minus = measured[0], measured[STEPS], measured[-STEPS]
    step_plus = (plus - zero) / STEPS
    step_minus = (zero - minus) / STEPS
    if step_plus == 0 or step_minus == 0 or (step_plus > 0) != (step_minus > 0):
        raise ValueError(f"trim is not monotonic: {measured}")
    if zero == 0:
        return 0, measured
    toward_plus = (-zero / step_plus) > 0
    step = step_plus if toward_plus else step_minus
    code = round(-zero / step)
    return max(-STEPS, min(STEPS, code)), measured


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
    """The tester procedure at 27 C and 1.8 V: search, then check the chosen code.

    convert(code, level_lsb, count) applies trim code and a DC input and returns count codes.
    Returns (code, offset at that code, {searched code: offset}).
    """
    def offset(code):
        return transition_offset_lsb(STAIRCASE_LSB, [convert(code, level, CONVERSIONS) for level in STAIRCASE_LSB])

    code, measured = search(offset)
    final = measured[code] if code in measured else offset(code)
    return code, final, measured
