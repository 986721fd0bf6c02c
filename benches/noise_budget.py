#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise_budget.py      Output noise at 1 MHz by contributor
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402
from benches.ac import FREQUENCY  # noqa: E402

RUNS = ROOT / "build" / "noise_budget"

# Contributors by instance path inside the block, first match wins
GROUPS = (
    ("reference", r"^xcp\.xbias\.(xmrs|xmrc|xrn)\b"),
    ("PMOS diode and its feed", r"^xcp\.xbias\.(xmfs\d|xmfc|xmps\d|xmpc)\b"),
    ("PCAS branch", r"^xcp\.xbias\.(xmgd|xmgs|xrp)\b"),
    ("DN stage sources", r"^xcp\.xdn\.xms\d\b"),
    ("UP stage sources", r"^xcp\.xup\.xms\d\b"),
    ("stage cascodes", r"^xcp\.x(dn|up)\.xmc\b"),
    ("stage switches", r"^xcp\.x(dn|up)\.xmw\d\b"),
    ("OTA", r"^xcp\.xota\."),
    ("driver", r"^xcp\.xdriver\."),
)


def group_of(path):
    for name, pattern in GROUPS:
        if re.match(pattern, path):
            return name
    raise RuntimeError(f"no contributor group holds {path}")


def contributions(text):
    """Noise density in A/rtHz of every device, from ngspice's printed table.

    Lines read 'onoise.<kind>.<path>.<part> = value' or, for a device's
    total, 'onoise.<kind>.<path> = value'. Only the totals are summed.
    """
    found = {}
    for kind, path, value in re.findall(
            r"^onoise\.(m|r)\.(\S+?)\.(?:msky130_fd_pr__\w+|r\w*)\s*=\s*(\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            raise RuntimeError(f"noise of {path} = {value} is not a number") from None
        if not math.isfinite(number) or number < 0:
            raise RuntimeError(f"noise of {path} = {value} is not a density")
        found[path] = number
    if not found:
        raise RuntimeError("the run printed no device noise")
    return found


def budget(found):
    """Root of the summed squares by group, in pA/rtHz."""
    squares = {name: 0.0 for name, _ in GROUPS}
    for path, density in found.items():
        squares[group_of(path)] += density ** 2
    return {name: 1e12 * math.sqrt(value) for name, value in squares.items()}


def control(deck):
    return runs.control(deck, [
        "set num_threads=1", "op",
        "let level = v(vdd)", 'set level = "$&level"', "alter vdn $level",
        f"noise v(sense) vsup lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        "setplot noise1", "print all", "let total_pa = 1e12 * onoise_spectrum",
        "print total_pa"])


def run(corner):
    folder = runs.copy("ac", corner, RUNS / corner)
    deck = folder / "run.sp"
    deck.write_text(control(deck.read_text()))
    output = runs.ngspice(folder)
    return budget(contributions(output)), runs.figure(output, "total_pa")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise at 1 MHz by contributor.")
    parser.add_argument("corner", nargs="?", default="tt")
    args = parser.parse_args(argv)
    parts, total = run(args.corner)
    for name, value in parts.items():
        print(f"{name:<26}{value:>8.2f} pA/rtHz")
    summed = math.sqrt(sum(value ** 2 for value in parts.values()))
    print(f"{'sum of the groups':<26}{summed:>8.2f} pA/rtHz")
    print(f"{'total of the analysis':<26}{total:>8.2f} pA/rtHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
