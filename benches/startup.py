#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup.py      Charge pump start-up from a supply ramp
# ----------------------------------------------------------------------------

import argparse
import sys
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "blocks" / "charge_pump"))

import problem as block  # noqa: E402
from benches import dc, frame, study  # noqa: E402
from benches.study import JOBS, LIMITS, prepare  # noqa: E402
from lompar import evaluate  # noqa: E402

RUNS = ROOT / "build" / "startup"

CORNERS = ("tt", "ss_1v62_m40")
RAMPS = {"1us": 1e-6, "100us": 100e-6}
CASES = ("held", "filter")

MIDDLE = dc.MIDDLE          # V, OUT in the held case
FILTER = 1e-9               # F, loop filter in the filter case
TAIL = 20e-6                # s, simulated after the ramp or the pumping
PUMP = 18e-6                # s of UP alone, about 0.9 V on the filter
STEPS = 200                 # steps of the ramp at least
STEP_MAX = 50e-9            # s
LAST = 5e-6                 # s, window of the worst error, at the end
SETTLE_MAX = 10e-6          # s after the ramp
ERROR_MAX = block.DUM_ERROR_MAX     # mV

FIGURES = {"held":   ("dum_error_mv", "worst_error_mv", "settle_us", "supply_ua"),
           "filter": ("dum_error_mv", "worst_error_mv", "settle_us", "supply_ua", "out_v")}


class StartupError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def step(ramp):
    return min(ramp / STEPS, STEP_MAX)


def body(ramp, case):
    supply = f"PWL(0 0 {ramp:.6g} {{vdd}})"
    lines = [
        "* supply and reference, both ramped from 0 V",
        f"Vsup vdd 0 {supply}",
        f"Vrefsup refsup 0 {supply}",
        "Iref refsup iref 10u",
        "",
        "Vdn dn 0 0",
    ]
    if case == "held":
        lines += ["Vup up 0 0", "", "* output held", f"Vout out 0 {MIDDLE:g}"]
    elif case == "filter":
        # An empty filter holds OUT below the window, where the OTA cannot
        # pull DUM within 3 mV of VSS, so UP pumps it into the window first.
        lines += [f"Vup up 0 PWL(0 0 {ramp:.6g} 0 {ramp + 1e-9:.6g} {{vdd}} "
                  f"{ramp + PUMP:.6g} {{vdd}} {ramp + PUMP + 1e-9:.6g} 0)",
                  "", "* loop filter, empty at the start", f"Cfilter out 0 {FILTER:g}",
                  ".ic v(out)=0"]
    else:
        raise StartupError(f"no case {case!r}, only {' and '.join(CASES)}")
    return lines + ["", "Xcp vdd 0 iref up dn out charge_pump"]


def quiet(ramp, case):
    """Time from which both pumps rest and DUM is judged."""
    return ramp + (PUMP if case == "filter" else 0.0)


def control(ramp, case):
    stop = quiet(ramp, case) + TAIL
    settle = ERROR_MAX * 1e-3

    # The end figures are read from the last sample, because a meas at the
    # stop time falls just outside the run and fails. The settle time is the
    # last sample over the limit, less the ramp, and comes out negative when
    # none after the ramp is over it.
    lines = [
        "set num_threads=1",
        "option method=gear",
        f"tran {step(ramp):.6g} {stop:.6g} 0 {step(ramp):.6g}",
        f"let error = {dc.DUM_ERROR}",
        "let spread = abs(error)",
        f"let supply = {dc.SUPPLY_CURRENT}",
        "let output = v(out)",
        "let last = length(time) - 1",
        f"meas tran spread_worst max spread from={stop - LAST:.6g} to={stop:.6g}",
        f"let last_over = vecmax(time * (spread gt {settle:g}))",
        "",
        "let dum_error_mv = 1e3 * error[last]",
        "let worst_error_mv = 1e3 * spread_worst",
        f"let settle_us = 1e6 * (last_over - {quiet(ramp, case):.6g})",
        "let supply_ua = 1e6 * supply[last]",
        "print dum_error_mv",
        "print worst_error_mv",
        "print settle_us",
        "print supply_ua",
    ]
    if case == "filter":
        lines += ["let out_v = output[last]", "print out_v"]
    return lines + ["quit"]


def deck(corner, ramp, case, kit_root=None):
    """One start-up run, with the block's netlist read from cells.spice."""
    title = f"Charge pump start-up at {corner.name}, {ramp * 1e6:g} us ramp, {case} case"
    lines = [*evaluate.header(corner, kit_root), ".include cells.spice", "",
             *body(ramp, case)]
    return frame.deck(case, title, lines, control(ramp, case), script="startup")


# ============================================================================
# Reader
# ============================================================================

def read(output, case, where):
    """Every figure of a case's run, each printed exactly once.

    A missing, repeated or garbled figure and a line that reports a
    failure all raise StartupError naming where.
    """
    return study.read(output, FIGURES[case], where, StartupError)


# ============================================================================
# Judgement
# ============================================================================

def settles(figures):
    """DUM within its limit of OUT over the last 5 us, and from at most
    10 us after both pumps rest."""
    return (figures["worst_error_mv"] <= ERROR_MAX
            and figures["settle_us"] <= SETTLE_MAX * 1e6)


# ============================================================================
# Runs
# ============================================================================

def place(corner, ramp_name, case, folder):
    return f"{corner.name}, {ramp_name} ramp, {case} case, in {folder}"


def run_case(corner, ramp_name, case, folder, ngspice="ngspice"):
    return study.run(folder, case, deck(corner, RAMPS[ramp_name], case),
                     place(corner, ramp_name, case, folder),
                     lambda output, where: read(output, case, where), StartupError, ngspice)


def run_folder(corner, ramp_name):
    """Both cases of one corner and ramp, one after the other in one folder."""
    folder = RUNS / f"{corner.name}_{ramp_name}"
    prepare(folder)
    return {case: run_case(corner, ramp_name, case, folder) for case in CASES}


def pick(names, limits=LIMITS):
    return study.pick(names, StartupError, limits)


# ============================================================================
# Table
# ============================================================================

HEADINGS = (("corner", "<14"), ("ramp", ">7"), ("case", ">8"), ("settle (us)", ">13"),
            ("last 5 us (mV)", ">16"), ("end (mV)", ">10"), ("supply (uA)", ">13"),
            ("OUT (mV)", ">10"), ("verdict", ">17"))


def row(corner_name, ramp_name, case, figures):
    out = f"{1e3 * figures['out_v']:.3f}" if "out_v" in figures else "-"
    verdict = "settles" if settles(figures) else "does not settle"
    cells = (corner_name, ramp_name, case, f"{figures['settle_us']:.3f}",
             f"{figures['worst_error_mv']:.3f}", f"{figures['dum_error_mv']:.3f}",
             f"{figures['supply_ua']:.2f}", out, verdict)
    return study.line(cells, HEADINGS)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Charge pump start-up from a supply ramp.")
    parser.add_argument("corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1))
    args = parser.parse_args(argv)
    corners = pick(args.corners)

    results = study.parallel({(corner.name, ramp_name): partial(run_folder, corner, ramp_name)
                              for corner in corners for ramp_name in RAMPS}, args.jobs)

    print(study.command("benches/startup.py", argv))
    print(study.heading(HEADINGS))
    failed = 0
    for (corner_name, ramp_name), cases in results.items():
        for case, figures in cases.items():
            print(row(corner_name, ramp_name, case, figures))
            failed += not settles(figures)
    if failed:
        print(f"{failed} of {len(results) * len(CASES)} cases do not settle")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StartupError, evaluate.EvaluationError) as error:
        sys.exit(f"startup: {error}")
