"""Input-referred noise of the converter from the noise bench's mean squares."""
import os
import sys

from adc8 import measure

# The first residue is divided by the stage gain of 2 and each later one by a further 2, so
# the six later amplifies add 1/16 + 1/64 + ... in power.
FIRST_AMPLIFY = 1 / 4
LATER_AMPLIFIES = sum(4.0 ** -k for k in range(2, 8))


def terms(hold, follower, pair, amplify):
    """Each input-referred mean square, from the bench's integrated noise in V^2.

    pair is kT/C of one side of the sampling pair; both sides add.
    """
    return {
        "hold": hold,
        "follower": follower,
        "pair": 2 * pair,
        "ota_first": amplify * FIRST_AMPLIFY,
        "ota_later": amplify * LATER_AMPLIFIES,
    }


def main(path=None):
    path = path or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_terms.txt")
    with open(path) as handle:
        words = handle.read().split()
    if len(words) != 4:
        raise SystemExit(f"noise_post: {path} holds {len(words)} values, expected 4")
    values = [float(word) for word in words]
    parts = terms(*values)
    for name, value in parts.items():
        print(f"{name}_lsb = {measure.input_noise_lsb([value]):.4f}")
    print(f"input_lsb = {measure.input_noise_lsb(parts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
