#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# branches.py      Supply current of each part of the charge pump
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import runs  # noqa: E402

RUNS = ROOT / "build" / "branches"
PARTS = ("Xbias", "Xdriver", "Xup", "Xota")         # the parts with a VDD pin


def ammeters(text):
    """The charge_pump subcircuit with a zero-volt source in each part's VDD."""
    start, end = runs.subcircuit(text, "charge_pump")
    lines = text[start:end].splitlines()
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] in PARTS:
            if "VDD" not in words[1:-1]:
                raise RuntimeError(f"{words[0]} has no VDD pin")
            words = [words[0]] + [f"VDD_{words[0]}" if word == "VDD" else word
                                  for word in words[1:-1]] + [words[-1]]
            lines[index] = " ".join(words)
            found.append(words[0])
    missing = [part for part in PARTS if part not in found]
    if missing:
        raise RuntimeError(f"charge_pump has no instance {', '.join(missing)}")
    lines += [f"Vsupply_{part[1:]} VDD VDD_{part} 0" for part in PARTS]
    return text[:start] + "\n".join(lines) + "\n" + text[end:]


def control(deck):
    """The run deck with both pumps off and an operating point printed."""
    deck = re.sub(r"^Vup up 0 .*$", "Vup up 0 0", deck, flags=re.M)
    lines = ["set num_threads=1", "op"]
    for part in PARTS:
        name = part[1:]
        lines.append(f"let {name}_ua = 1e6 * i(v.xcp.vsupply_{name})")
        lines.append(f"print {name}_ua")
    lines += ["let total_ua = -1e6 * i(vsup)", "print total_ua"]
    return runs.control(deck, lines)


def run(corner):
    folder = runs.copy("dc", corner, RUNS / corner)
    cells = folder / "cells.spice"
    cells.write_text(ammeters(cells.read_text()))
    deck = folder / "run.sp"
    deck.write_text(control(deck.read_text()))
    output = runs.ngspice(folder)
    found = {part[1:]: runs.figure(output, f"{part[1:]}_ua") for part in PARTS}
    return found | {"total": runs.figure(output, "total_ua")}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current of each part, pumps off.")
    parser.add_argument("corners", nargs="*", default=["tt"])
    args = parser.parse_args(argv)
    names = [part[1:] for part in PARTS] + ["total"]
    print(f"{'corner':<14}" + "".join(f"{name + ' (uA)':>14}" for name in names))
    for corner in args.corners:
        values = run(corner)
        print(f"{corner:<14}" + "".join(f"{values[name]:>14.2f}" for name in names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
