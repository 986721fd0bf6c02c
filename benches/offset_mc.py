#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_mc.py      OTA offset estimate against a Monte Carlo
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "charge_pump"))

from benches import dc, ota, runs  # noqa: E402

AGREEMENT = 0.20        # the estimate's sigma within 20% of the Monte Carlo's
FIGURE = "offset_mv"
STATE = "up_alone"      # UP on alone, as the rules bench reads the estimate

# Output level of the ota bench and the rules bench's point that matches it
POINTS = {0.45: "lo", 0.9: "mid"}


def offsets(text, where):
    """Every offset_mv printed by one run of the ota bench, in printed order."""
    if re.search(r"^\s*Error\b", text, re.M | re.I):
        raise RuntimeError(f"{where}: ngspice reported an error")
    found = re.findall(rf"^{FIGURE}\s*=\s*(\S+)", text, re.M)
    expected = ota.FIGURES.count(FIGURE)
    if len(found) != expected:
        raise RuntimeError(f"{where}: {len(found)} values of {FIGURE}, not {expected}")
    values = []
    for item in found:
        try:
            value = float(item)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RuntimeError(f"{where}: {FIGURE} = {item} is not a number")
        values.append(value)
    return values


def pick(values, volts, state=STATE):
    """The value at one output level and pump state, in the bench's order."""
    order = [(level, name) for level in ota.OUTPUTS for name in ota.STATES]
    return values[order.index((volts, state))]


def sigma(values):
    if len(values) < 2:
        raise RuntimeError(f"{len(values)} samples are too few for a sigma")
    return statistics.stdev(values)


def agrees(estimate, measured):
    """The estimate within AGREEMENT of the measured sigma, either way."""
    if not (measured > 0 and estimate > 0):
        raise RuntimeError(f"sigma {estimate!r} or {measured!r} is not positive")
    return abs(estimate / measured - 1) <= AGREEMENT


def samples(corner, count):
    return [offsets(text, log) for log, text in runs.sample_logs("ota", corner, count)]


def estimates(corner, sizing=None):
    """sigma_est in mV at each point, from the rules bench at one corner."""
    import problem as charge_pump
    settings = {"sizing": sizing} if sizing else {}
    block = charge_pump.ChargePump(area_row=False, folder=ROOT / "build" / "offset_mc",
                                   **settings)
    figures = block.simulate(block.rules_bench(), [block.start], [corner])[corner][0]
    sizes = block.sized(block.start)
    return {volts: 1e3 * block.offset_sigma(figures, sizes, dc.index_of("up", point))
            for volts, point in POINTS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="OTA offset estimate against a Monte Carlo.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=200)
    args = parser.parse_args(argv)
    found = samples(args.corner, args.samples)
    expected = estimates(args.corner)
    print(f"{'corner':<8}{'output V':>9}{'samples':>9}{'mean mV':>10}{'sigma mV':>10}"
          f"{'estimate mV':>13}{'ratio':>8}  result")
    good = True
    for volts in POINTS:
        values = [pick(sample, volts) for sample in found]
        measured = sigma(values)
        met = agrees(expected[volts], measured)
        good &= met
        print(f"{args.corner:<8}{volts:>9.2f}{len(values):>9}{statistics.mean(values):>10.3f}"
              f"{measured:>10.3f}{expected[volts]:>13.3f}{expected[volts] / measured:>8.3f}  "
              f"{'within' if met else 'outside'} {100 * AGREEMENT:.0f}%")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
