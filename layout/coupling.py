#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coupling.py      Switch gate to bias coupling in extracted stages
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.output_stage import STAGES  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"

# SPICE scale letters as powers of ten, femto giving fF directly
SCALE = {"t": 27, "g": 24, "meg": 21, "k": 18, "m": 12, "u": 9,
         "n": 6, "p": 3, "f": 0, "a": -3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?",
                    re.IGNORECASE)


class CouplingError(ValueError):
    pass


# ============================================================================
# Netlist
# ============================================================================

def femtofarads(text):
    """A SPICE value in F as exact fF, or None if it is not a number."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    mantissa, scale = match.groups()
    try:
        value = Decimal(mantissa)
    except InvalidOperation:
        return None
    return value.scaleb(SCALE[scale.lower()] if scale else 15)


def logical_lines(text):
    """Lines with continuations joined, each with its first line number."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read_cell(path, cell):
    """Nets, capacitors and resistors of one subcircuit.

    Returns (set of nets, [(a, b, fF)], [(where, name, a, b)]), net names in
    upper case.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CouplingError(f"{path}: no such extracted netlist") from None
    except OSError as error:
        raise CouplingError(f"{path}: cannot read ({error.strerror})") from None

    nets, capacitors, resistors = set(), [], []
    inside = found = False
    for number, line in logical_lines(text):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CouplingError(f"{where}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            if inside and found:
                raise CouplingError(f"{where}: a second subcircuit {cell}")
            if inside:
                found = True
                nets.update(net.upper() for net in words[2:] if "=" not in net)
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue

        if head[0] == "r":
            if len(words) < 4:
                raise CouplingError(f"{where}: cannot read resistor line {line.strip()!r}")
            resistors.append((where, words[0], words[1].upper(), words[2].upper()))
            nets.update((words[1].upper(), words[2].upper()))
            continue
        if head[0] == "c":
            value = femtofarads(words[3]) if len(words) == 4 else None
            if value is None:
                raise CouplingError(f"{where}: cannot read capacitor line {line.strip()!r}")
            if value < 0:
                raise CouplingError(f"{where}: capacitor {words[0]} is negative ({words[3]})")
            capacitors.append((words[1].upper(), words[2].upper(), value))
            nets.update((words[1].upper(), words[2].upper()))
            continue

        # A device's nets are its words between the name and the model
        nodes = [word for word in words[1:] if "=" not in word]
        nets.update(node.upper() for node in nodes[:-1])

    if not found:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    if not capacitors:
        raise CouplingError(f"{path}: {cell} holds no capacitors; was it extracted "
                            f"without parasitics?")
    return nets, capacitors, resistors


# ============================================================================
# Coupling
# ============================================================================

def pairs(cell):
    if cell not in STAGES:
        raise CouplingError(f"unknown cell {cell}; known: {', '.join(STAGES)}")
    stage = STAGES[cell]
    gates = (stage["out_gate"], stage["dum_gate"])
    biases = (stage["bias"], stage["cascode"])
    return [(gate, bias) for gate in gates for bias in biases]


def coupling(path, cell):
    """Total capacitance in fF between every switch gate and bias net."""
    wanted = pairs(cell)
    nets, capacitors, resistors = read_cell(path, cell)
    named = {net.upper() for pair in wanted for net in pair}
    for net in dict.fromkeys(net for pair in wanted for net in pair):
        if net.upper() not in nets:
            raise CouplingError(f"{path}: {cell} has no net {net}")

    # Resistance extraction splits a net into pieces that this sum would
    # miss, so a resistor on a gate or bias net is refused.  The substrate
    # ties that the extraction adds touch none of them.
    for where, name, first, second in resistors:
        if {first, second} & named:
            raise CouplingError(f"{where}: resistor {name} splits net "
                                f"{sorted({first, second} & named)[0]}; the sum needs a "
                                f"capacitance-only extraction (parasitics = \"c\")")
    totals = {pair: Decimal(0) for pair in wanted}
    for first, second, value in capacitors:
        for gate, bias in wanted:
            if {first, second} == {gate.upper(), bias.upper()}:
                totals[(gate, bias)] += value
    return totals


def largest(totals):
    return max(totals.items(), key=lambda item: item[1])


def read_limit(text):
    try:
        limit = Decimal(text)
    except InvalidOperation:
        limit = None
    if limit is None or not limit.is_finite() or limit < 0:
        raise CouplingError(f"--limit {text!r} is not a capacitance in fF")
    return limit


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Coupling between switch gate and bias nets of an extracted stage.")
    parser.add_argument("cell", help="cp_dn_stage or cp_up_stage")
    parser.add_argument("--netlist", help="default build/extracted/CELL.spice")
    parser.add_argument("--limit", help="fail if any pair is above this many fF")
    args = parser.parse_args(argv)
    path = Path(args.netlist) if args.netlist else EXTRACTED / f"{args.cell}.spice"
    try:
        limit = None if args.limit is None else read_limit(args.limit)
        totals = coupling(path, args.cell)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    print(f"{args.cell}: coupling in fF from {path}")
    for (gate, bias), value in totals.items():
        print(f"{gate + '-' + bias:<10} = {value:.4f}")
    (gate, bias), value = largest(totals)
    print(f"largest    {gate}-{bias} = {value:.4f}")
    if limit is not None and value > limit:
        print(f"coupling: {args.cell} {gate}-{bias} = {value:.4f} fF is above "
              f"the limit of {limit} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
