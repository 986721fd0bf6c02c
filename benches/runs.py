# ----------------------------------------------------------------------------
# runs.py      Copies of signoff sim's runs for the studies
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/charge_pump.toml"
TOOLS = {"OMP_NUM_THREADS": "1", "PATH": "/usr/local/bin:/usr/bin:/bin"}


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise RuntimeError(f"{name} is missing from the run's output")
    try:
        value = float(match.group(1))
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise RuntimeError(f"{name} = {match.group(1)} is not a number")
    return value


def subcircuit(text, cell):
    """Start of the header line and of the .ends line of a subcircuit."""
    header = re.search(rf"^\.subckt {cell} .*$", text, re.M)
    if not header:
        raise RuntimeError(f"no subcircuit {cell}")
    return header.start(), text.index(".ends", header.start())


def simulate(bench, corner, schematic=True, samples=0):
    """Run a bench through signoff sim and return the folder of its runs.

    signoff sim exits non-zero when a row is missed, so a run is judged by
    the figures line it prints for the corner.
    """
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not re.search(rf"^{bench} {corner}: ", done.stdout, re.M):
        raise RuntimeError(f"signoff sim gave no figures for {bench} at {corner}:\n"
                           f"{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / f"charge_pump.sim.{bench}" / "spec" / bench


def sample_logs(bench, corner, count):
    """(path, text) of the run log of every Monte Carlo sample of one corner."""
    folder = simulate(bench, corner, samples=count)
    found = []
    for number in range(1, count + 1):
        log = folder / f"{corner}_sample_{number}" / "run.log"
        if not log.exists():
            raise RuntimeError(f"sample {number} at {corner} left no run.log")
        found.append((log, log.read_text()))
    return found


def copy(bench, corner, target, schematic=True):
    """A copy of one corner's run folder, for a deck of the study's own."""
    source = simulate(bench, corner, schematic) / corner
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    return target


def control(deck, lines):
    """The deck with its control block replaced."""
    if ".control" not in deck:
        raise RuntimeError("the run deck has no control block")
    return deck.split(".control")[0] + "\n".join([".control", *lines, ".endc", ".end", ""])


def ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=TOOLS)
    if done.returncode:
        raise RuntimeError(f"ngspice failed in {folder}")
    return done.stdout
