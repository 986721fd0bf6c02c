# ----------------------------------------------------------------------------
# evaluate.py      Batches of sizings through ngspice at every corner
# ----------------------------------------------------------------------------

import fcntl
import functools
import math
import os
import re
import shutil
import subprocess
import tomllib
from collections import Counter, defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from lompar.problem import EvaluationError

KIT = "sky130A/libs.tech/combined"
DIGITS = 12             # least significant digits of a figure read back

# The same start-up as signoff sim's runs, so that both judge one circuit
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set ngbehavior=hsa",
]
OPTIONS = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
MARKER = "lompar vector"

# Lines of ngspice's output that end a run, whatever its exit code
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|"
                      r"iteration limit|no convergence|simulation\(s\) aborted", re.I)
FIGURE = re.compile(r"^([A-Za-z_][\w.\[\]()@:]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+)(?:\.(\d*))?(?:[eE][-+]?\d+)?$")


# ============================================================================
# Corners
# ============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


# Resistor and capacitor corners of sky130.lib.spice, by their file names
SPREADS = {"typical": "nom", "high": "high", "low": "low"}


def corners(limits_path):
    """The [[corner]] tables of a specification, in the file's order."""
    path = Path(limits_path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise EvaluationError(f"{path}: no such specification") from None
    except tomllib.TOMLDecodeError as error:
        raise EvaluationError(f"{path}: not valid TOML ({error})") from None
    found = []
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                            float(entry["temp"]), entry.get("res", "typical"),
                            entry.get("cap", "typical"))
        except (KeyError, TypeError, ValueError) as error:
            raise EvaluationError(f"{path}: corner {entry.get('name', '?')} is incomplete "
                                  f"({error})") from None
        if corner.res not in SPREADS or corner.cap not in SPREADS:
            raise EvaluationError(f"{path}: corner {corner.name} has res {corner.res!r} "
                                  f"and cap {corner.cap!r}, not typical, high or low")
        found.append(corner)
    if not found:
        raise EvaluationError(f"{path}: no [[corner]] table")
    return found


def kit(kit_root=None):
    """The kit's combined model folder, from PDK_ROOT unless given."""
    return Path(kit_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT


def header(corner, kit_root=None, mismatch=False, seed=1):
    """Kit model files of one corner, included directly rather than by .lib.

    The files are those of the corner's section of sky130.lib.spice. A .lib
    call reads the whole library and cost 3.6 s against 0.2 s a start.
    mismatch turns on the kit's random threshold term of every transistor.
    """
    root = kit(kit_root)
    res, cap = SPREADS[corner.res], SPREADS[corner.cap]
    files = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{corner.process}.spice",
             f"corners/{corner.process}/specialized_cells.spice",
             f"rescap/res_{corner.res}__cap_{corner.cap}.spice",
             f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice"]
    missing = [name for name in files if not (root / name).is_file()]
    if missing:
        raise EvaluationError(f"corner {corner.name}: kit file {root / missing[0]} is missing")
    lines = [f".param MC_MM_SWITCH={int(mismatch)} MC_PR_SWITCH=0 corner_factor=1 "
             f"process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {root / name}" for name in files]
    lines += [f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


# ============================================================================
# Model bins
# ============================================================================

BIN_LIMIT = re.compile(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)")


def model_bins(device, kit_root=None):
    """(lmin, lmax, wmin, wmax) of each binned model of a kit transistor, um.

    The kit's subcircuit of each device holds one .model statement a bin,
    with limits in metres.
    """
    name = THICK_OXIDE.get(device)
    if name is not None:
        return read_bins(kit(kit_root).parents[1] / "libs.ref" / "sky130_fd_pr" / "spice" / name,
                         device)
    return read_bins(kit(kit_root) / "continuous" / "models_fet.spice", device)


# The thick-oxide devices are not in the continuous models, and their bins
# are the same at every corner.
THICK_OXIDE = {"pfet_g5v0d10v5": "sky130_fd_pr__pfet_g5v0d10v5__tt.pm3.spice"}


@functools.lru_cache(maxsize=None)
def read_bins(path, device):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise EvaluationError(f"{path}: no such model file") from None
    header = re.search(rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s.*$", text, re.M)
    if not header:
        raise EvaluationError(f"{path}: no subcircuit of {device}")
    body = text[header.end():text.index(".ends", header.end())]
    found = []
    for block in re.split(r"^\.model\s", body, flags=re.M)[1:]:
        limits = dict((key, round(float(value) * 1e6, 6))
                      for key, value in BIN_LIMIT.findall(block))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise EvaluationError(f"{path}: a bin of {device} lacks its length or width limits")
        found.append((limits["lmin"], limits["lmax"], limits["wmin"], limits["wmax"]))
    if not found:
        raise EvaluationError(f"{path}: {device} has no binned model")
    return tuple(found)


def bins(device, kit_root=None):
    """Length and width edges, um, of a kit transistor's binned models."""
    found = model_bins(device, kit_root)
    lengths = {edge for lmin, lmax, _, _ in found for edge in (lmin, lmax)}
    widths = {edge for _, _, wmin, wmax in found for edge in (wmin, wmax)}
    return sorted(lengths), sorted(widths)


def interior_bins(device, kit_root=None):
    """Length and width edges with a bin on each side, um.

    An edge is interior where one bin ends and another begins. The least
    sizes and the largest are not.
    """
    found = model_bins(device, kit_root)
    lengths = ({lmax for _, lmax, _, _ in found} & {lmin for lmin, _, _, _ in found})
    widths = ({wmax for _, _, _, wmax in found} & {wmin for _, _, wmin, _ in found})
    return sorted(lengths), sorted(widths)


def least(device, kit_root=None):
    """Least length and width, um, that a kit transistor has a model for."""
    found = model_bins(device, kit_root)
    return min(bin[0] for bin in found), min(bin[2] for bin in found)


def near_edge(value, edges, step):
    """The edge within step of value, or None."""
    close = [edge for edge in edges if abs(value - edge) <= step]
    return min(close, key=lambda edge: abs(value - edge)) if close else None


# ============================================================================
# Benches
# ============================================================================

@dataclass
class Bench:
    """A bench frame whose control lines are written for each vector.

    control(vector, corner) gives the analyses of one vector, and
    figures(vector) the names that they print. options tightens the
    solver for benches whose figures enter a gradient. A bench checked only
    at solutions keeps the sign-off's own settings (options empty), so that
    both read the same figure.
    """
    name: str
    title: str
    body: list
    control: Callable
    figures: Callable
    options: str = OPTIONS


def number(text):
    """A printed figure, refused if it carries fewer than DIGITS digits."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    digits = (match.group(1) + (match.group(2) or "")).lstrip("0")
    value = float(text)
    if value != 0 and len(digits) < DIGITS:
        raise ValueError(f"{text} has {len(digits)} significant digits, fewer than {DIGITS}")
    if not math.isfinite(value):
        raise ValueError(f"{text} is not finite")
    return value


def parse(output, expected, where):
    """Figures of each vector from ngspice's output.

    expected holds the names that each vector prints, a name repeated as
    often as it is printed. A figure printed once comes back as a number,
    one printed more often as a list in the order printed. A missing,
    extra or garbled figure, a figure outside a vector and a line that
    reports a failure all raise EvaluationError naming the vector.
    """
    counts = [Counter(names) for names in expected]
    found = [defaultdict(list) for _ in expected]
    vector = None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith(MARKER):
            try:
                vector = int(line[len(MARKER):])
            except ValueError:
                raise EvaluationError(f"{where}: garbled marker {line!r}") from None
            if not 0 <= vector < len(expected):
                raise EvaluationError(f"{where}: marker of vector {vector} in a batch of "
                                      f"{len(expected)}")
            continue
        if FAILURES.search(line):
            at = "before the first vector" if vector is None else f"at vector {vector}"
            raise EvaluationError(f"{where}: ngspice failed {at}: {line}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if vector is None:
            raise EvaluationError(f"{where}: figure {name} printed before the first vector")
        if name not in counts[vector]:
            continue
        if len(found[vector][name]) == counts[vector][name]:
            raise EvaluationError(f"{where}: figure {name} printed more than "
                                  f"{counts[vector][name]} times at vector {vector}")
        try:
            found[vector][name].append(number(text))
        except ValueError as error:
            raise EvaluationError(f"{where}: figure {name} at vector {vector}: {error}") from None
    values = []
    for index, count in enumerate(counts):
        short = sorted(name for name in count if len(found[index][name]) < count[name])
        if short:
            raise EvaluationError(f"{where}: figure {short[0]} is missing at vector {index}"
                                  + (f" and {len(short) - 1} more" if len(short) > 1 else ""))
        values.append({name: found[index][name][0] if count[name] == 1 else found[index][name]
                       for name in count})
    return values


# ============================================================================
# Runs
# ============================================================================

def cores():
    """Cores this process may run on, which taskset or a cgroup can narrow."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def workers():
    """LOMPAR_JOBS, or one worker a core."""
    text = os.environ.get("LOMPAR_JOBS", "").strip()
    if not text:
        return cores()
    if not text.isdigit() or int(text) < 1:
        raise EvaluationError(f"LOMPAR_JOBS = {text!r} is not a whole number of at least 1")
    return int(text)


@dataclass
class Evaluator:
    """Writes and runs one deck for each corner of a batch.

    cells(names) gives the block's subcircuits with every size that names
    lists written as a .param name. Runs go to folder/BENCH/CORNER, each
    with a start-up file of its own and HOME pointed there, so nothing is
    read from the user's home.
    """
    cells: Callable
    parameters: list
    folder: Path
    executor: object = None
    jobs: int = 0
    ngspice: str = "ngspice"
    kit_root: str = None

    def deck(self, bench, corner, vectors):
        if not vectors:
            raise EvaluationError(f"{bench.name} at {corner.name}: the batch is empty")
        first = vectors[0]
        lines = [f"* {bench.name} at {corner.name}, {len(vectors)} vectors      {bench.title}",
                 *header(corner, self.kit_root),
                 ".param " + " ".join(f"{name}={first[name]:.15g}" for name in self.parameters),
                 ".include cells.spice",
                 bench.options,
                 "",
                 *bench.body,
                 "",
                 ".control",
                 "set num_threads=1",
                 "set numdgt=15"]
        for index, vector in enumerate(vectors):
            if index:
                lines += [f"alterparam {name}={vector[name]:.15g}" for name in self.parameters]
                lines.append("reset")
            lines.append(f"echo {MARKER} {index}")
            lines += bench.control(vector, corner)
        # quit, because batch mode refuses a control block without analyses
        lines += ["quit", ".endc", ".end", ""]
        return "\n".join(lines)

    def run_one(self, bench, corner, vectors, cells):
        folder = Path(self.folder) / bench.name / corner.name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(cells)
        (folder / "run.sp").write_text(self.deck(bench, corner, vectors))
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment = {"PATH": os.environ.get("PATH", "/usr/bin:/bin"),
                       "HOME": str(folder), "OMP_NUM_THREADS": "1",
                       "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
        where = f"{bench.name} at {corner.name} in {folder}"
        try:
            done = subprocess.run([self.ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                                  capture_output=True, text=True)
        except OSError as error:
            raise EvaluationError(f"{where}: ngspice did not start ({error})") from None
        (folder / "run.log").write_text(done.stdout + done.stderr)
        expected = [list(bench.figures(vector)) for vector in vectors]
        values = parse(done.stdout + "\n" + done.stderr, expected, where)
        if done.returncode:
            raise EvaluationError(f"{where}: ngspice exited with {done.returncode}")
        return values

    def run(self, bench, vectors, corners):
        """Figures of every vector at every corner, as {corner: [figures]}."""
        vectors = list(vectors)
        if not vectors:
            raise EvaluationError(f"{bench.name}: the batch is empty")
        for vector in vectors:
            missing = [name for name in self.parameters if name not in vector]
            if missing:
                raise EvaluationError(f"{bench.name}: a vector has no parameter {missing[0]}")
        cells = self.cells(self.parameters)
        executor, own = self.executor, False
        if executor is None:
            jobs = self.jobs or workers()
            executor, own = ThreadPoolExecutor(max_workers=jobs), True

        # Two runs on one folder would write each other's decks, so a batch
        # waits for the folder's lock
        self.folder.mkdir(parents=True, exist_ok=True)
        with (self.folder / ".lock").open("w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                futures = {corner.name: executor.submit(self.run_one, bench, corner, vectors,
                                                        cells)
                           for corner in corners}
                return {name: future.result() for name, future in futures.items()}
            finally:
                if own:
                    executor.shutdown(wait=True)
                fcntl.flock(lock, fcntl.LOCK_UN)
