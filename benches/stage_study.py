#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_study.py      Output stage charge under design variants
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/charge_pump.toml"
RUNS = ROOT / "build" / "study"
FIGURES = ("q_dn_rest_fc", "q_dn_train_fc", "q_up_rest_fc", "q_up_train_fc")
TOOLS = {"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}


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


# ============================================================================
# Variants
# ============================================================================

def without_bleed(folder):
    """Drop the bleed transistors from the schematic subcircuits."""
    cells = folder / "cells.spice"
    kept = [line for line in cells.read_text().splitlines() if not re.match(r"^XMB\d ", line)]
    cells.write_text("\n".join(kept) + "\n")


def complement(deck, name, vdd):
    """The PWL of source V<name> with every level inverted."""
    match = re.search(rf"^V{name} {name} 0 PWL\((.*)\)$", deck, re.M)
    if not match:
        raise RuntimeError(f"the deck has no PWL source V{name}")
    points = match.group(1).split()
    levels = ["0" if level != "0" else vdd for level in points[1::2]]
    return " ".join(f"{time} {level}" for time, level in zip(points[0::2], levels))


def with_dummies(folder):
    """Half-size dummy switches on each OUT cascode source.

    Each dummy has source and drain on node a and is driven by the exact
    complement of the OUT switch gate, so it takes back the gate charge
    that the switch leaves on a at every edge.
    """
    cells = folder / "cells.spice"
    text = cells.read_text()
    dummies = {
        "cp_dn_stage": ("DNC", "XDUMMY a DNC a VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=1"),
        "cp_up_stage": ("UPC", "XDUMMY a UPC a VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=2"),
    }
    for cell, (port, line) in dummies.items():
        header = re.search(rf"^\.subckt {cell} .*$", text, re.M).group(0)
        end = text.index(".ends", text.index(header))
        text = text[:end] + line + "\n" + text[end:]
        text = text.replace(header, f"{header} {port}")
    cells.write_text(text)

    run = folder / "run.sp"
    deck = run.read_text()
    vdd = re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1)
    for instance, gate, port in (("Xdn", "dn", "dnc"), ("Xup", "upb", "upc")):
        line = re.search(rf"^{instance} .*$", deck, re.M).group(0)
        words = line.split()
        deck = deck.replace(line, f"V{port} {port} 0 PWL({complement(deck, gate, vdd)})\n"
                                  + " ".join(words[:-1] + [port, words[-1]]))
    run.write_text(deck)


VARIANTS = {
    "bleed": {"schematic": True, "base": "with bleed", "other": "no bleed", "change": without_bleed},
    "dummy": {"schematic": False, "base": "as drawn", "other": "dummies", "change": with_dummies},
}


# ============================================================================
# Runs
# ============================================================================

def run(study, corner):
    variant = VARIANTS[study]
    command = ["signoff", "sim", CONFIG, "stage", "--corner", corner]
    if variant["schematic"]:
        command.append("--schematic")
    # signoff sim exits non-zero when a row is missed, so a run is judged by
    # the figures line it prints for the corner.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not re.search(rf"^stage {corner}: ", done.stdout, re.M):
        raise RuntimeError(f"signoff sim gave no figures at {corner}:\n{done.stdout}{done.stderr}")
    source = ROOT / "build" / "signoff" / "charge_pump.sim.stage" / "spec" / "stage" / corner
    results = {}
    for label in (variant["base"], variant["other"]):
        folder = RUNS / study / corner / label.replace(" ", "_")
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(source, folder)
        if label == variant["other"]:
            variant["change"](folder)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, env=TOOLS)
        if done.returncode:
            raise RuntimeError(f"ngspice failed in {folder}")
        results[label] = figures(done.stdout)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output stage charge under design variants.")
    parser.add_argument("study", choices=sorted(VARIANTS))
    parser.add_argument("corners", nargs="*", default=["tt"])
    args = parser.parse_args(argv)
    print(f"{'corner':<14}{'variant':<12}" + "".join(f"{name:>15}" for name in FIGURES))
    for corner in args.corners:
        for label, values in run(args.study, corner).items():
            print(f"{corner:<14}{label:<12}" + "".join(f"{values[name]:>15.2f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
