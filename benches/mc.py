#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# mc.py      Long Monte Carlo of the UP/DN mismatch at 0.9 V
# ----------------------------------------------------------------------------

import argparse
import math
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

FIGURE = "mismatch_mid_pct"
SIGNOFF_SAMPLES = 40


def spread(values):
    """Mean, sigma and the larger of |mean - 3 sigma| and |mean + 3 sigma|."""
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{len(values)} samples are too few, or one is not a number")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, max(abs(mean - 3 * sigma), abs(mean + 3 * sigma))


def samples(corner, count):
    """The figure of each sample, read back from the runs of signoff sim."""
    return [runs.figure(text, FIGURE) for _, text in runs.sample_logs("dc", corner, count)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long Monte Carlo of mismatch_mid_pct.")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=300)
    args = parser.parse_args(argv)
    print(f"{'corner':<14}{'samples':>8}{'mean %':>10}{'sigma %':>10}{'3 sigma %':>11}"
          f"{'first 40, 3 sigma %':>22}")
    for corner in args.corners:
        values = samples(corner, args.samples)
        mean, sigma, worst = spread(values)
        _, _, first = spread(values[:SIGNOFF_SAMPLES])
        print(f"{corner:<14}{len(values):>8}{mean:>10.3f}{sigma:>10.3f}{worst:>11.3f}{first:>22.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
