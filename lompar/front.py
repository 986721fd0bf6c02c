# ----------------------------------------------------------------------------
# front.py      Front file, one CSV row a point, and its plot
# ----------------------------------------------------------------------------

import csv
import json
import math
from pathlib import Path

import numpy as np

from lompar.nbi import FrontError, Point
from lompar.solve import State

KINDS = ("minimum", "nbi", "weighted_sum", "constraint")
STATUSES = ("pareto", "weak", "unconverged", "infeasible", "failed")
SOLVED = ("pareto", "weak", "unconverged")


def columns(problem):
    return (["point", "kind"]
            + [f"w_{item.name}" for item in problem.objectives]
            + ["t"]
            + [item.name for item in problem.objectives]
            + [item.name for item in problem.parameters]
            + ["status", "jacobians", "trials", "vectors", "corners", "transient", "message"])


def figure(value):
    if value is None or not math.isfinite(value):
        return ""
    return repr(float(value))


def row(problem, model, point):
    own = model.own(point.g) if point.g is not None else [None] * len(problem.objectives)
    params = (problem.unscale(point.x) if point.x is not None
              else [None] * len(problem.parameters))
    state = point.extra.get("state")
    corners = model.corner_list(state.corners) if state is not None and model.corner_names \
        else []
    transient = [model.rules[index].name for index in sorted(point.extra.get("transient", ()))]
    return ([str(point.index), point.kind]
            + [figure(value) for value in point.weights]
            + [figure(point.t)]
            + [figure(value) for value in own]
            + [figure(value) for value in params]
            + [point.status, str(point.jacobians), str(point.trials), str(point.vectors),
               " ".join(corners), " ".join(transient), point.message])


def write(path, problem, model, points):
    """The whole front at once, through a temporary file."""
    path = Path(path)
    temporary = path.with_suffix(".tmp")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns(problem))
        for point in points:
            writer.writerow(row(problem, model, point))
    temporary.replace(path)


class Writer:
    """Appends each point as soon as it is known, so a crash loses one."""

    def __init__(self, path, problem, model, resume=False):
        self.path = Path(path)
        self.problem = problem
        self.model = model
        self.path.parent.mkdir(parents=True, exist_ok=True)
        if not resume or not self.path.exists():
            with self.path.open("w", newline="") as handle:
                csv.writer(handle).writerow(columns(problem))

    def __call__(self, point):
        with self.path.open("a", newline="") as handle:
            csv.writer(handle).writerow(row(self.problem, self.model, point))


def parse(text, where):
    if text == "":
        return float("nan")
    try:
        return float(text)
    except ValueError:
        raise FrontError(f"{where}: {text!r} is not a number") from None


def read(path, problem, model):
    """Points of a front file written for this problem."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FrontError(f"{path}: no such front file") from None
    table = list(csv.reader(lines))
    expected = columns(problem)
    if not table or table[0] != expected:
        raise FrontError(f"{path}: the header is not that of a front of this problem")
    n, m = len(problem.objectives), len(problem.parameters)
    points = []
    for number, cells in enumerate(table[1:], 2):
        where = f"{path}, line {number}"
        if len(cells) != len(expected):
            raise FrontError(f"{where}: {len(cells)} fields, expected {len(expected)}")
        record = dict(zip(expected, cells))
        if record["kind"] not in KINDS:
            raise FrontError(f"{where}: kind {record['kind']!r} is not one of {', '.join(KINDS)}")
        if record["status"] not in STATUSES:
            raise FrontError(f"{where}: status {record['status']!r} is not one of "
                             f"{', '.join(STATUSES)}")
        try:
            index = int(record["point"])
            counts = [int(record[key]) for key in ("jacobians", "trials", "vectors")]
        except ValueError:
            raise FrontError(f"{where}: point and counts must be whole numbers") from None
        weights = np.array([parse(record[f"w_{item.name}"], where) for item in problem.objectives])
        own = np.array([parse(record[item.name], where) for item in problem.objectives])
        params = np.array([parse(record[item.name], where) for item in problem.parameters])
        point = Point(index, record["kind"], weights, record["status"], record["message"],
                      parse(record["t"], where), None, None, *counts)
        solved = point.status in SOLVED
        needs_t = point.kind in ("minimum", "nbi")
        if solved and not (np.all(np.isfinite(own)) and np.all(np.isfinite(params))
                           and (math.isfinite(point.t) or not needs_t)):
            raise FrontError(f"{where}: a solved point lacks a value")
        if np.all(np.isfinite(params)):
            point.x = problem.scale(params)
        if solved:
            point.g = own * model.sign / model.objective_scale
        if len(weights) != n or len(params) != m:
            raise FrontError(f"{where}: wrong number of values")
        corners, transient = record["corners"].split(), record["transient"].split()
        names = [rule.name for rule in model.rules]
        unknown = [name for name in corners if name not in problem.corners] + [
            name for name in transient if name not in names]
        if unknown:
            raise FrontError(f"{where}: Jacobian corner or row {unknown[0]!r} is not of this "
                             "problem")
        if point.x is not None:
            point.extra["state"] = State(point.x, np.array([point.t]), None, None,
                                         tuple(problem.corners.index(name) for name in corners))
        point.extra["transient"] = {names.index(name) for name in transient}
        if any(item.index == index for item in points):
            raise FrontError(f"{where}: point {index} appears twice")
        points.append(point)
    return points


# ============================================================================
# Checkpoint
# ============================================================================

class Checkpoint:
    """Warm starts of the finished points and last iterates of the solves.

    For each finished point it keeps the trust radius, the quasi-Newton
    matrix and the Jacobian corners with the point's own x and t, and for
    each solve its last iterate in the same form, so that a stopped run
    resumes exactly where it stood. A solve that has ended keeps its
    entry, and a run that starts it again ends at once.
    """

    def __init__(self, path, problem):
        self.path = Path(path)
        self.problem = problem
        self.points, self.solves = {}, {}

    def state(self, state):
        return {"x": [float(value) for value in state.x],
                "e": [float(value) for value in np.atleast_1d(state.e)],
                "radius": None if state.radius is None else float(state.radius),
                "B": None if state.B is None else [[float(value) for value in row]
                                                   for row in state.B],
                "corners": [self.problem.corners[index] for index in state.corners]}

    def point(self, index, state):
        if state is not None:
            self.points[int(index)] = state
            self.write()

    def solve(self, label, state):
        self.solves[label] = state
        self.write()

    def write(self):
        data = {"problem": self.problem.title,
                "parameters": [item.name for item in self.problem.parameters],
                "points": {str(index): self.state(state)
                           for index, state in sorted(self.points.items())},
                "solves": {label: self.state(state) for label, state in self.solves.items()}}
        temporary = self.path.with_suffix(".tmp")
        temporary.write_text(json.dumps(data, indent=1) + "\n")
        temporary.replace(self.path)

    def read(self):
        """Points and solves of the file, refused if garbled or of another problem."""
        def unique(pairs):
            keys = [key for key, _ in pairs]
            twice = sorted({key for key in keys if keys.count(key) > 1})
            if twice:
                raise FrontError(f"{self.path}: {twice[0]!r} appears twice")
            return dict(pairs)

        try:
            data = json.loads(self.path.read_text(), object_pairs_hook=unique)
        except FileNotFoundError:
            raise FrontError(f"{self.path}: no such checkpoint file") from None
        except json.JSONDecodeError as error:
            raise FrontError(f"{self.path}: not a checkpoint ({error.msg})") from None
        names = [item.name for item in self.problem.parameters]
        if not isinstance(data, dict) or data.get("parameters") != names or \
                not isinstance(data.get("points"), dict) or \
                not isinstance(data.get("solves"), dict):
            raise FrontError(f"{self.path}: not a checkpoint of this problem")
        try:
            self.points = {int(index): self.parse(entry, f"point {index}")
                           for index, entry in data["points"].items()}
        except ValueError:
            raise FrontError(f"{self.path}: a point index is not a whole number") from None
        self.solves = {label: self.parse(entry, f"solve {label!r}")
                       for label, entry in data["solves"].items()}
        return self

    def parse(self, entry, where):
        m = len(self.problem.parameters)
        where = f"{self.path}: {where}"
        try:
            x = np.array(entry["x"], dtype=float)
            e = np.array(entry["e"], dtype=float)
            radius = entry["radius"]
            B = None if entry["B"] is None else np.array(entry["B"], dtype=float)
            corners = tuple(self.problem.corners.index(name) for name in entry["corners"])
        except (KeyError, TypeError, ValueError):
            raise FrontError(f"{where}: a value is missing or garbled") from None
        if x.shape != (m,) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(e)):
            raise FrontError(f"{where}: x is not {m} finite values")
        if B is not None and (B.shape != (m, m) or not np.all(np.isfinite(B))):
            raise FrontError(f"{where}: the quasi-Newton matrix is not {m} by {m}")
        if radius is not None and not (isinstance(radius, (int, float)) and radius > 0):
            raise FrontError(f"{where}: radius {radius!r} is not positive")
        return State(x, e, radius, B, corners)


# ============================================================================
# Plot
# ============================================================================

def plot(path, problem, model, points, known=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [item.name for item in problem.objectives]
    pairs = [(0, 1)] if len(names) == 2 else [(a, b) for a in range(len(names))
                                             for b in range(a + 1, len(names))]
    figure_, axes = plt.subplots(1, len(pairs), figsize=(5 * len(pairs), 4.2), squeeze=False)
    solved = [point for point in points if point.g is not None]
    for axis, (a, b) in zip(axes[0], pairs):
        if known is not None and (a, b) == (0, 1):
            grid = np.linspace(known.lo, known.hi, 400)
            axis.plot(grid, known(grid), color="0.6", lw=1, label="known front")
        for kind, marker in (("minimum", "s"), ("nbi", "o")):
            chosen = [model.own(point.g) for point in solved if point.kind == kind]
            if chosen:
                values = np.array(chosen)
                axis.plot(values[:, a], values[:, b], marker, ms=6, ls="none",
                          label="individual minima" if kind == "minimum" else "NBI")
        for point in solved:
            value = model.own(point.g)
            axis.annotate(str(point.index), (value[a], value[b]), fontsize=7,
                          xytext=(3, 3), textcoords="offset points")
        axis.set_xlabel(label(problem.objectives[a]))
        axis.set_ylabel(label(problem.objectives[b]))
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure_.suptitle(problem.title or "front", fontsize=10)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def compare(path, problem, model, fronts):
    """NBI and the baselines over each other, solved points only."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure_, axis = plt.subplots(figsize=(5.5, 4.5))
    styles = {"nbi": ("o", 9, "NBI"), "weighted_sum": ("x", 8, "weighted sum"),
              "constraint": ("+", 10, "constraint method")}
    for kind, points in fronts.items():
        marker, size, name = styles[kind]
        values = np.array([model.own(point.g) for point in points if point.g is not None])
        if len(values):
            axis.plot(values[:, 0], values[:, 1], marker, ms=size, ls="none", label=name,
                      mfc="none" if marker == "o" else None)
    axis.set_xlabel(label(problem.objectives[0]))
    axis.set_ylabel(label(problem.objectives[1]))
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title((problem.title or "front") + ", with baselines", fontsize=9)
    figure_.tight_layout()
    figure_.savefig(path, dpi=110)
    plt.close(figure_)


def label(objective):
    sense = "max" if objective.sense == "max" else "min"
    unit = f" ({objective.unit})" if objective.unit else ""
    return f"{objective.name}{unit}, {sense}"
