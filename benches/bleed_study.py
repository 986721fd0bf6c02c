#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bleed_study.py      Output stage charge with and without the bleed
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/charge_pump.toml"
RUNS = ROOT / "build" / "study" / "bleed"
FIGURES = ("q_dn_rest_fc", "q_dn_train_fc", "q_up_rest_fc", "q_up_train_fc")


def figures(text):
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise RuntimeError(f"{name} is missing from the run's output")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            found[name] = math.nan
        if not math.isfinite(found[name]):
            raise RuntimeError(f"{name} = {match.group(1)} is not a number")
    return found


def run(corner):
    subprocess.run(["signoff", "sim", CONFIG, "stage", "--schematic", "--corner", corner],
                   cwd=ROOT, check=True, capture_output=True, text=True)
    source = ROOT / "build" / "signoff" / "charge_pump.sim.stage" / "spec" / "stage" / corner
    results = {}
    for variant in ("with", "without"):
        folder = RUNS / corner / variant
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(source, folder)
        if variant == "without":
            cells = folder / "cells.spice"
            kept = [line for line in cells.read_text().splitlines()
                    if not re.match(r"^XMB\d ", line)]
            cells.write_text("\n".join(kept) + "\n")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, env={"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"})
        if done.returncode:
            raise RuntimeError(f"ngspice failed in {folder}")
        results[variant] = figures(done.stdout)
    return results


def main(corners):
    print(f"{'corner':<14}{'bleed':<9}" + "".join(f"{name:>15}" for name in FIGURES))
    for corner in corners:
        for variant, values in run(corner).items():
            print(f"{corner:<14}{variant:<9}" + "".join(f"{values[name]:>15.2f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["tt"]))
