"""Mean, sigma and 3-sigma reach of one figure over the mismatch samples of a signoff sim run."""
import argparse
import math
import re
import sys
from pathlib import Path

LOGS = ("command.log", "run.log", "post.log")


def sample_values(folder, name):
    """The figure printed as 'name = number' in each sample folder, by sample number."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.M)
    values = {}
    for sample in Path(folder).glob("*_sample_*"):
        number = int(sample.name.rsplit("_", 1)[1])
        found = [m for log in LOGS if (sample / log).exists() for m in pattern.findall((sample / log).read_text())]
        if len(found) != 1:
            raise ValueError(f"{sample}: {len(found)} lines give {name}, expected one")
        values[number] = float(found[0])
    if not values:
        raise ValueError(f"{folder}: no sample folders")
    return values


def statistics(values):
    """Mean, sample standard deviation and |mean| + 3 sigma."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(v) for v in values):
        raise ValueError("need two or more finite values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, abs(mean) + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's corner folder, holding CORNER_sample_N folders")
    parser.add_argument("name", help="figure name as the bench prints it")
    args = parser.parse_args(argv)
    values = sample_values(args.folder, args.name)
    mean, sigma, reach = statistics(values.values())
    print(f"{args.name}: {len(values)} samples, mean {mean:+.3f}, sigma {sigma:.3f}, "
          f"min {min(values.values()):+.3f}, max {max(values.values()):+.3f}, |mean| + 3 sigma {reach:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
