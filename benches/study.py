# ----------------------------------------------------------------------------
# study.py      Run folders, ngspice runs and figures of bench studies
# ----------------------------------------------------------------------------

import os
import shlex
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lompar import evaluate

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "charge_pump.limits.toml"
CELLS = ROOT / "blocks" / "charge_pump" / "charge_pump.spice"

JOBS = 2                    # ngspice runs at a time, one thread each


# ============================================================================
# Corners
# ============================================================================

def pick(names, error, limits=LIMITS):
    """Corners of the limits file by name, in the order given."""
    known = {corner.name: corner for corner in evaluate.corners(limits)}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise error(f"{limits}: no corner {', '.join(unknown)}")
    return [known[name] for name in names]


# ============================================================================
# Figures
# ============================================================================

def printed(output, names, where, error):
    """Each (name, text) of a figure among names, in the order printed.

    A line that reports an ngspice failure raises error naming where.
    """
    for text in output.splitlines():
        text = text.strip()
        if evaluate.FAILURES.search(text):
            raise error(f"{where}: ngspice failed: {text}")
        match = evaluate.FIGURE.match(text)
        if match and match.group(1) in names:
            yield match.groups()


def value(text, what, where, error):
    """A printed figure as a number, what naming it in the refusal."""
    try:
        return evaluate.number(text)
    except ValueError as failure:
        raise error(f"{where}: figure {what}: {failure}") from None


def read(output, names, where, error):
    """Every figure in names, each printed exactly once, as {name: value}.

    A missing, repeated or garbled figure and a line that reports a
    failure all raise error naming where.
    """
    found = {}
    for name, text in printed(output, names, where, error):
        if name in found:
            raise error(f"{where}: figure {name} printed more than once")
        found[name] = value(text, name, where, error)
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{where}: figure {', '.join(missing)} missing")
    return found


# ============================================================================
# Runs
# ============================================================================

def prepare(folder):
    """A fresh run folder with the block's netlist and a start-up file."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copyfile(CELLS, folder / "cells.spice")
    (folder / ".spiceinit").write_text("\n".join(evaluate.SPICEINIT + ["set numdgt=15"]) + "\n")


def run(folder, name, deck, where, reader, error, ngspice="ngspice"):
    """NAME.sp run in folder on one thread, its log kept as NAME.log.

    The output is read before the exit status is judged, so that a run
    which reports its own failure is refused with ngspice's line rather
    than the bare status.
    """
    (folder / f"{name}.sp").write_text(deck)
    environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"), "HOME": str(folder),
                   "OMP_NUM_THREADS": "1", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    try:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except OSError as failure:
        raise error(f"{where}: ngspice did not start ({failure})") from None
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    figures = reader(output, where)
    if done.returncode:
        raise error(f"{where}: ngspice exited with {done.returncode}")
    return figures


def parallel(tasks, jobs=JOBS):
    """The result of every task, keyed as the tasks are, with jobs at a time."""
    with ThreadPoolExecutor(max_workers=jobs) as executor:
        futures = {key: executor.submit(task) for key, task in tasks.items()}
        return {key: future.result() for key, future in futures.items()}


# ============================================================================
# Tables
# ============================================================================

def line(cells, headings):
    return "".join(f"{cell:{width}}" for cell, (_, width) in zip(cells, headings)).rstrip()


def heading(headings):
    return line([name for name, _ in headings], headings)


def command(script, argv):
    """The command line of a study, with the project's own Python given from the root."""
    python = os.path.relpath(sys.executable, ROOT) if sys.executable.startswith(str(ROOT)) \
        else sys.executable
    return "$ " + shlex.join([python, script, *argv])
