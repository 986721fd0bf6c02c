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
sys.path.insert(0, str(ROOT))

from benches import stage_pulse as bench  # noqa: E402
from lompar.sizing import load  # noqa: E402

CONFIG = "signoff/charge_pump.toml"
RUNS = ROOT / "build" / "study"
FIGURES = ("q_dn_rest_fc", "q_dn_train_fc", "q_up_rest_fc", "q_up_train_fc")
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


def figures(text):
    return {name: figure(text, name) for name in FIGURES}


def subcircuit(text, cell):
    """Start of the header line and of the .ends line of a subcircuit."""
    header = re.search(rf"^\.subckt {cell} .*$", text, re.M)
    if not header:
        raise RuntimeError(f"no subcircuit {cell}")
    return header.start(), text.index(".ends", header.start())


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


def with_dummies(folder, sizing_path=bench.SIZING):
    """Half-size dummy switches on each OUT cascode source.

    Each dummy has source and drain on node a and is driven by the exact
    complement of the OUT switch gate, so it takes back the gate charge
    that the switch leaves on a at every edge.
    """
    sizes = load(sizing_path, {"dn_stage": ["switch"], "up_stage": ["switch"]})
    cells = folder / "cells.spice"
    text = cells.read_text()
    dummies = (("cp_dn_stage", "dn_stage", "DNC", "VSS"), ("cp_up_stage", "up_stage", "UPC", "VDD"))
    for cell, stage, port, rail in dummies:
        switch = sizes[stage]["switch"]
        line = (f"XDUMMY a {port} a {rail} sky130_fd_pr__{switch['device']} "
                f"w={switch['w']:g} l={switch['l']:g} m={max(1, switch['fingers'] // 2)}")
        start, end = subcircuit(text, cell)
        text = text[:end] + line + "\n" + text[end:]
        header_end = text.index("\n", start)
        text = text[:header_end] + f" {port}" + text[header_end:]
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


def ammeters(folder):
    """Zero-volt sources between every steering switch and its cascode source."""
    cells = folder / "cells.spice"
    text = cells.read_text()
    gates = {"cp_dn_stage": ("DN", "DNB"), "cp_up_stage": ("UPB", "UP")}
    for cell, (out_gate, dum_gate) in gates.items():
        start, end = subcircuit(text, cell)
        lines = text[start:end].splitlines()
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].startswith("X") and words[2] in (out_gate, dum_gate):
                for terminal in (1, 3):
                    if words[terminal] in ("a", "b"):
                        words[terminal] += "_switch"
                lines[index] = " ".join(words)
        lines += ["Vswitch_out a_switch a 0", "Vswitch_dum b_switch b 0"]
        text = text[:start] + "\n".join(lines) + "\n" + text[end:]
    cells.write_text(text)


VARIANTS = {
    "bleed": {"schematic": True, "base": "with bleed", "other": "no bleed", "change": without_bleed},
    "dummy": {"schematic": False, "base": "as drawn", "other": "dummies", "change": with_dummies},
}


# ============================================================================
# Runs
# ============================================================================

def simulate(corner, schematic):
    """Run the stage bench through signoff and return its run folder."""
    command = ["signoff", "sim", CONFIG, "stage", "--corner", corner]
    if schematic:
        command.append("--schematic")
    # signoff sim exits non-zero when a row is missed, so a run is judged by
    # the figures line it prints for the corner.
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not re.search(rf"^stage {corner}: ", done.stdout, re.M):
        raise RuntimeError(f"signoff sim gave no figures at {corner}:\n{done.stdout}{done.stderr}")
    return ROOT / "build" / "signoff" / "charge_pump.sim.stage" / "spec" / "stage" / corner


def ngspice(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                          text=True, env=TOOLS)
    if done.returncode:
        raise RuntimeError(f"ngspice failed in {folder}")
    return done.stdout


def copy(source, folder):
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    return folder


def run(study, corner):
    variant = VARIANTS[study]
    source = simulate(corner, variant["schematic"])
    results = {}
    for label in (variant["base"], variant["other"]):
        folder = copy(source, RUNS / study / corner / label.replace(" ", "_"))
        if label == variant["other"]:
            variant["change"](folder)
        results[label] = figures(ngspice(folder))
    return results


# ============================================================================
# Switch charges
# ============================================================================

def windows():
    """Edges of the lone pulse: both overlaps, the body between them and the tail."""
    start, half = bench.REST_AT, bench.OVERLAP / 2
    end = start + bench.WIDTH
    edges = [start - 1e-9, start - half, start + half + bench.EDGE,
             end - half, end + half + bench.EDGE, end + bench.TAIL]
    names = ["before", "start overlap", "body", "end overlap", "tail"]
    return list(zip(names, edges[:-1], edges[1:]))


def switch_deck(deck):
    """The run deck with its control block replaced by switch charge measures."""
    analysis = re.search(r"^tran .*$", deck, re.M)
    if not analysis:
        raise RuntimeError("the run deck has no tran line")
    lines = [".control", "set num_threads=1", analysis.group(0)]
    for side, sign in (("dn", "-"), ("up", "")):
        for path in ("out", "dum"):
            probe = f"v.x{side}.vswitch_{path}"
            for index, (_, begin, finish) in enumerate(windows()):
                name = f"q_{side}_{path}_{index}"
                lines.append(f"meas tran {name}_raw integ i({probe}) from={begin:.6g} to={finish:.6g}")
                lines.append(f"let {name} = {sign}1e15 * {name}_raw")
                lines.append(f"print {name}")
    closing = windows()[3][1]
    for side, idle, drain in (("dn", "b", "x"), ("up", "x", "b")):
        for node in (idle, drain):
            lines.append(f"meas tran v_{side}_{node} find v(x{side}.{node}) at={closing:.6g}")
        lines.append(f"let gap_{side}_mv = 1e3 * (v_{side}_{idle} - v_{side}_{drain})")
        lines.append(f"print gap_{side}_mv")
    return deck.split(".control")[0] + "\n".join(lines) + "\n.endc\n.end\n"


def switches(corner):
    """Charge through each steering switch in each part of the lone pulse, fC."""
    folder = copy(simulate(corner, schematic=False), RUNS / "switches" / corner)
    ammeters(folder)
    deck = folder / "run.sp"
    deck.write_text(switch_deck(deck.read_text()))
    output = ngspice(folder)
    table = {}
    for side in ("dn", "up"):
        for path in ("out", "dum"):
            for index, (name, _, _) in enumerate(windows()):
                table[side, path, name] = figure(output, f"q_{side}_{path}_{index}")
        table[side, "gap"] = figure(output, f"gap_{side}_mv")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output stage charge under design variants.")
    parser.add_argument("study", choices=sorted(VARIANTS) + ["switches"])
    parser.add_argument("corners", nargs="*", default=["tt"])
    args = parser.parse_args(argv)
    if args.study == "switches":
        print(f"{'corner':<14}{'stage':<7}{'switch':<8}" + "".join(f"{name:>15}" for name, _, _ in windows()))
        for corner in args.corners:
            table = switches(corner)
            for side in ("dn", "up"):
                for path in ("out", "dum"):
                    print(f"{corner:<14}{side:<7}{path:<8}" + "".join(
                        f"{table[side, path, name]:>15.2f}" for name, _, _ in windows()))
                print(f"{corner:<14}{side:<7}idle DUM cascode source from the source drain, "
                      f"as the end overlap starts: {table[side, 'gap']:.1f} mV")
        return 0
    print(f"{'corner':<14}{'variant':<12}" + "".join(f"{name:>15}" for name in FIGURES))
    for corner in args.corners:
        for label, values in run(args.study, corner).items():
            print(f"{corner:<14}{label:<12}" + "".join(f"{values[name]:>15.2f}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
