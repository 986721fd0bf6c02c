#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stage_study.py      Charge through each output stage switch
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import stage_pulse as bench  # noqa: E402
from benches.runs import copy, figure, ngspice, subcircuit  # noqa: E402

RUNS = ROOT / "build" / "study"


# ============================================================================
# Ammeters
# ============================================================================

def ammeters(folder):
    """Zero-volt sources between the cascode drain Y and each steering switch."""
    cells = folder / "cells.spice"
    text = cells.read_text()
    gates = {"cp_dn_stage": ("DN", "DNB"), "cp_up_stage": ("UPB", "UP")}
    for cell, (out_gate, dum_gate) in gates.items():
        start, end = subcircuit(text, cell)
        lines = text[start:end].splitlines()
        found = {out_gate: 0, dum_gate: 0}
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].startswith("X") and len(words) > 3 and words[2] in found:
                path = "out" if words[2] == out_gate else "dum"
                for terminal in (1, 3):
                    if words[terminal].lower() == "y":
                        words[terminal] = f"y_{path}"
                        found[words[2]] += 1
                lines[index] = " ".join(words)
        missing = [gate for gate, count in found.items() if not count]
        if missing:
            raise RuntimeError(f"{cell}: no switch on Y with gate {', '.join(missing)}")
        lines += ["Vswitch_out y_out y 0", "Vswitch_dum y_dum y 0"]
        text = text[:start] + "\n".join(lines) + "\n" + text[end:]
    cells.write_text(text)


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
    lines = [".control", "set num_threads=1", "option method=gear", analysis.group(0)]
    # The ammeters run from the switch to Y, along the DN current and against
    # the UP current, so UP is negated to count both in the pump's sense.
    for side, sign in (("dn", ""), ("up", "-")):
        instance = f"x{side}_overlap"
        for path in ("out", "dum"):
            probe = f"v.{instance}.vswitch_{path}"
            for index, (_, begin, finish) in enumerate(windows()):
                name = f"q_{side}_{path}_{index}"
                lines.append(f"meas tran {name}_raw integ i({probe}) from={begin:.6g} to={finish:.6g}")
                lines.append(f"let {name} = {sign}1e15 * {name}_raw")
                lines.append(f"print {name}")
        lines.append(f"meas tran y_{side}_rest find v({instance}.y) at={windows()[0][1]:.6g}")
        lines.append(f"meas tran y_{side}_low min v({instance}.y) from={windows()[1][1]:.6g} "
                     f"to={windows()[4][1]:.6g}")
        lines.append(f"meas tran y_{side}_high max v({instance}.y) from={windows()[1][1]:.6g} "
                     f"to={windows()[4][1]:.6g}")
        lines.append(f"let swing_{side}_mv = 1e3 * max(abs(y_{side}_high - y_{side}_rest), "
                     f"abs(y_{side}_low - y_{side}_rest))")
        lines.append(f"print swing_{side}_mv")
    return deck.split(".control")[0] + "\n".join(lines) + "\n.endc\n.end\n"


def switches(corner):
    """Charge through each steering switch in each part of the lone pulse, fC."""
    folder = copy("stage", corner, RUNS / "switches" / corner, schematic=False)
    ammeters(folder)
    deck = folder / "run.sp"
    deck.write_text(switch_deck(deck.read_text()))
    output = ngspice(folder)
    table = {}
    for side in ("dn", "up"):
        for path in ("out", "dum"):
            for index, (name, _, _) in enumerate(windows()):
                table[side, path, name] = figure(output, f"q_{side}_{path}_{index}")
        table[side, "swing"] = figure(output, f"swing_{side}_mv")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge through each steering switch.")
    parser.add_argument("corners", nargs="*", default=["tt"])
    args = parser.parse_args(argv)
    print(f"{'corner':<14}{'stage':<7}{'switch':<8}" + "".join(f"{name:>15}" for name, _, _ in windows()))
    for corner in args.corners:
        table = switches(corner)
        for side in ("dn", "up"):
            for path in ("out", "dum"):
                print(f"{corner:<14}{side:<7}{path:<8}" + "".join(
                    f"{table[side, path, name]:>15.2f}" for name, _, _ in windows()))
            print(f"{corner:<14}{side:<7}largest swing of Y from its rest level during the "
                  f"pulse: {table[side, 'swing']:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
