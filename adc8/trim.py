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
