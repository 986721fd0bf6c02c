#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ota_drive.py      OTA holding DUM while sourcing and sinking 55 uA
# ----------------------------------------------------------------------------

import argparse
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "charge_pump"))

import problem as block  # noqa: E402
from benches import frame, ota, study  # noqa: E402
from benches.study import JOBS, LIMITS, prepare  # noqa: E402
from lompar import evaluate  # noqa: E402

RUNS = ROOT / "build" / "ota_drive"

SUPPLY = 1.62               # V, supply of the default corners

OUTPUTS = ota.OUTPUTS       # V, window edges and centre
STATES = ("up_alone", "dn_alone")
DRIVE = 55.0                # uA, driven by the OTA in either state
EXTRA = 5.0                 # uA, first setting of the extra source
ERROR_MAX = block.DUM_ERROR_MAX     # mV

# The OTA sources the DN stage's current with UP on alone, and sinks the UP
# stage's current with DN on alone
SIGNS = {"up_alone": 1, "dn_alone": -1}
LEVELS = {"up_alone": (1, 0), "dn_alone": (0, 1)}   # (upon, dnon)

# The extra source is set so that it and the stages draw exactly 55 uA, but
# the solver closes KCL at DUM only to its tolerance, so a current up to
# 0.5 uA short of 55 uA still passes.
SLACK = 0.5                 # uA

# Every point prints these in this order, the points in the order of POINTS
FIGURES = ("dum_error_mv", "ota_current_ua", "stage_current_ua", "extra_current_ua")
POINTS = tuple((volts, state) for volts in OUTPUTS for state in STATES)


class DriveError(RuntimeError):
    pass


def label(volts, state):
    return f"{volts:g} V, {state.replace('_', ' ')}"


# ============================================================================
# Deck
# ============================================================================

def body():
    return [
        "Vsup vdd 0 {vdd}",
        "",
        "* the block's bias and stages, steered by DC levels, UP on alone first",
        "Iref vdd ncas 10u",
        "Xbias ncas nbias pbias pcas vdd 0 cp_bias",
        "Vdn dn 0 0",
        "Vdnb dnb 0 {vdd}",
        "Vupb upb 0 0",
        "Vup up 0 {vdd}",
        f"Vout out 0 {OUTPUTS[0]:g}",
        "Xdn nbias ncas dn dnb out dumdn 0 cp_dn_stage",
        "Xup pbias pcas up upb out dumup vdd cp_up_stage",
        "",
        "* ammeters, the DN stage's current out of DUM, the UP stage's and the OTA's into it",
        "Vdnsense dum dumdn 0",
        "Vupsense dumup dum 0",
        "Vota drive dum 0",
        "",
        "* extra load, drawn out of DUM when positive",
        f"Iextra dum 0 {EXTRA * 1e-6:g}",
        "",
        "* loop closed at INN",
        "Xota out dum drive nbias vdd 0 cp_ota",
    ]


def point(volts, state, vdd):
    """One output voltage and state, with the extra source set twice.

    The first op runs with 5 uA in the extra source, and the second with
    the extra source set so that it and the stages draw 55 uA from DUM
    at the first op's bias.
    """
    upon, dnon = LEVELS[state]
    sign = SIGNS[state]
    target = sign * DRIVE * 1e-6
    return [
        f"* {label(volts, state)}",
        f"alter vout dc={volts:g}",
        f"alter vup dc={upon * vdd:g}",
        f"alter vupb dc={(1 - upon) * vdd:g}",
        f"alter vdn dc={dnon * vdd:g}",
        f"alter vdnb dc={(1 - dnon) * vdd:g}",
        f"alter iextra dc={sign * EXTRA * 1e-6:g}",
        "op",
        f"let extra = {target:g} - (i(vdnsense) - i(vupsense))",
        'set extra = "$&extra"',
        "alter iextra dc=$extra",
        "op",
        "let dum_error_mv = 1e3 * (v(dum) - v(out))",
        "let ota_current_ua = 1e6 * i(vota)",
        "let stage_current_ua = 1e6 * (i(vdnsense) - i(vupsense))",
        "let extra_current_ua = 1e6 * @iextra[dc]",
        "print " + " ".join(FIGURES),
    ]


def control(vdd):
    lines = ["set num_threads=1"]
    for volts, state in POINTS:
        lines += point(volts, state, vdd)
    return lines + ["quit"]


def deck(corner, kit_root=None):
    """The drive bench of one corner, with the block's netlist read from cells.spice."""
    title = f"OTA drive of 55 uA at DUM at {corner.name}, window edges and centre"
    lines = [*evaluate.header(corner, kit_root), ".include cells.spice", "", *body()]
    return frame.deck("ota_drive", title, lines, control(corner.vdd))


# ============================================================================
# Reader
# ============================================================================

def read(output, where):
    """Every figure of a run, as {(volts, state): {name: value}}.

    The figures must come exactly in the order that the deck prints
    them. A missing, repeated or garbled figure and a line that reports
    a failure all raise DriveError naming where.
    """
    expected = [(volts, state, name) for volts, state in POINTS for name in FIGURES]
    found = {key: {} for key in POINTS}
    count = 0
    for name, text in study.printed(output, FIGURES, where, DriveError):
        if count == len(expected):
            raise DriveError(f"{where}: figure {name} printed after the last point")
        volts, state, due = expected[count]
        if count and name == expected[count - 1][2]:
            before = label(*expected[count - 1][:2])
            raise DriveError(f"{where}: figure {name} printed twice at {before}")
        if name != due:
            raise DriveError(f"{where}: figure {due} missing at {label(volts, state)}, "
                             f"{name} printed in its place")
        found[volts, state][name] = study.value(text, f"{name} at {label(volts, state)}",
                                                where, DriveError)
        count += 1
    if count < len(expected):
        volts, state, due = expected[count]
        raise DriveError(f"{where}: figure {due} missing at {label(volts, state)}")
    return found


# ============================================================================
# Judgement
# ============================================================================

def passes(state, figures):
    """DUM within 3 mV of OUT, with the OTA driving 55 uA the right way."""
    drive = SIGNS[state] * figures["ota_current_ua"]
    return abs(figures["dum_error_mv"]) <= ERROR_MAX and drive >= DRIVE - SLACK


def worst(found):
    """The point of the largest error, the first of equals."""
    return max(found, key=lambda key: abs(found[key]["dum_error_mv"]))


def failures(found):
    return [key for key in POINTS if not passes(key[1], found[key])]


# ============================================================================
# Runs
# ============================================================================

def run(corner, folder, ngspice="ngspice"):
    return study.run(folder, "ota_drive", deck(corner), f"{corner.name} in {folder}", read,
                     DriveError, ngspice)


def run_corner(corner):
    folder = RUNS / corner.name
    prepare(folder)
    return run(corner, folder)


def pick(names=None, limits=LIMITS):
    """Corners by name, or every corner at the low supply."""
    if names is None:
        return [corner for corner in evaluate.corners(limits) if corner.vdd == SUPPLY]
    return study.pick(names, DriveError, limits)


# ============================================================================
# Tables
# ============================================================================

POINT_HEADINGS = (("corner", "<14"), ("OUT (V)", ">8"), ("state", ">10"),
                  ("DUM-OUT (mV)", ">14"), ("OTA (uA)", ">11"), ("stages (uA)", ">13"),
                  ("extra (uA)", ">12"), ("load (uA)", ">11"))
HEADINGS = (("corner", "<14"), ("worst (mV)", ">12"), ("OUT (V)", ">9"), ("state", ">10"),
            ("least drive (uA)", ">18"), ("verdict", ">16"))


def point_row(corner_name, volts, state, figures):
    load = figures["stage_current_ua"] + figures["extra_current_ua"]
    cells = (corner_name, f"{volts:g}", state, f"{figures['dum_error_mv']:.4f}",
             f"{figures['ota_current_ua']:.4f}", f"{figures['stage_current_ua']:.4f}",
             f"{figures['extra_current_ua']:.4f}", f"{load:.4f}")
    return study.line(cells, POINT_HEADINGS)


def row(corner_name, found):
    volts, state = worst(found)
    least = min(SIGNS[key[1]] * found[key]["ota_current_ua"] for key in POINTS)
    failed = len(failures(found))
    verdict = f"fails {failed} of {len(POINTS)}" if failed else "passes"
    cells = (corner_name, f"{found[volts, state]['dum_error_mv']:.4f}", f"{volts:g}", state,
             f"{least:.4f}", verdict)
    return study.line(cells, HEADINGS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(
        description="OTA holding DUM within 3 mV of OUT while sourcing and sinking 55 uA.")
    parser.add_argument("--corners", nargs="+", metavar="CORNER",
                        help=f"corners to run, every {SUPPLY:g} V corner by default")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    args = parser.parse_args(argv)
    corners = pick(args.corners)

    results = study.parallel({corner.name: partial(run_corner, corner) for corner in corners},
                             args.jobs)

    print(study.heading(POINT_HEADINGS))
    for name, found in results.items():
        for volts, state in POINTS:
            print(point_row(name, volts, state, found[volts, state]))
    print()
    print(study.heading(HEADINGS))
    failed = 0
    for name, found in results.items():
        print(row(name, found))
        failed += bool(failures(found))

    print(study.command("benches/ota_drive.py", argv))
    if failed:
        print(f"{failed} of {len(results)} corners fail")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DriveError, evaluate.EvaluationError) as error:
        sys.exit(f"ota_drive: {error}")
