#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# branches.py      Supply current of each part of the charge pump
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.stage_study import figure, subcircuit  # noqa: E402

CONFIG = "signoff/charge_pump.toml"
RUNS = ROOT / "build" / "branches"
PARTS = ("Xbias", "Xdriver", "Xup", "Xota")         # the parts with a VDD pin
TOOLS = {"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}


def ammeters(text):
    """The charge_pump subcircuit with a zero-volt source in each part's VDD."""
    start, end = subcircuit(text, "charge_pump")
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
    lines = [".control", "set num_threads=1", "op"]
    for part in PARTS:
        name = part[1:]
        lines.append(f"let {name}_ua = 1e6 * i(v.xcp.vsupply_{name})")
        lines.append(f"print {name}_ua")
    lines.append("let total_ua = -1e6 * i(vsup)")
    lines.append("print total_ua")
    return deck.split(".control")[0] + "\n".join(lines) + "\n.endc\n.end\n"


def run(corner):
    command = ["signoff", "sim", CONFIG, "dc", "--corner", corner, "--schematic",
               "--samples", "0"]
    # signoff sim exits non-zero when a row is missed, so a run is judged by
    # the figures line it prints for the corner.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not re.search(rf"^dc {corner}: ", done.stdout, re.M):
        raise RuntimeError(f"signoff sim gave no figures at {corner}:\n{done.stdout}{done.stderr}")
    source = ROOT / "build" / "signoff" / "charge_pump.sim.dc" / "spec" / "dc" / corner
    folder = RUNS / corner
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    cells = folder / "cells.spice"
    cells.write_text(ammeters(cells.read_text()))
    deck = folder / "run.sp"
    deck.write_text(control(deck.read_text()))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=TOOLS)
    if done.returncode:
        raise RuntimeError(f"ngspice failed in {folder}")
    return {part[1:]: figure(done.stdout, f"{part[1:]}_ua") for part in PARTS} | {
        "total": figure(done.stdout, "total_ua")}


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
