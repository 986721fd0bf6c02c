# ----------------------------------------------------------------------------
# sensitivity.py      Active rules and their sensitivities at NBI points
# ----------------------------------------------------------------------------

import copy
import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import lsq_linear

from lompar.nbi import FrontError, nbi_point, warm_start

RELATIVE = 1e-3         # multiplier that counts, against the largest at the point
AGREEMENT = 0.2         # re-solve check, relative to the prediction
STATIONARY = 0.05       # residual of SLSQP's multipliers that calls for a fit


@dataclass
class Activity:
    point:       int
    name:        str
    kind:        str           # rule, lower or upper
    index:       int           # rule row or parameter
    unit:        str
    value:       float         # scaled
    tolerance:   float
    multiplier:  float         # SciPy's sign, positive on an active row
    state:       str           # active, weak or unconverged
    dt:          float         # dt*/d eps, scaled
    sensitivity: np.ndarray    # df_i/d eps in own units and sense


@dataclass
class Check:
    point:     int
    name:      str
    objective: str
    predicted: float
    resolved:  float
    passed:    bool
    message:   str = ""

    @property
    def error(self):
        if self.predicted == 0 or not np.isfinite(self.resolved):
            return float("inf")
        return abs(self.resolved - self.predicted) / abs(self.predicted)


# ============================================================================
# Multipliers
# ============================================================================

def multipliers(model, point):
    """Multipliers of the rule rows and of the bounds, SciPy's sign.

    They are those of the last model solve at the point, whose rows are
    the quasi-normal's and the rules' with a Jacobian there. Bounds get no
    multiplier from SLSQP; each one is recovered from stationarity, as the
    gradient of the goal less the sum of every row's multiplier times its
    gradient, on that parameter.

    With noise the last model can leave stationarity unmet. Where the
    residual on the free parameters and t exceeds STATIONARY, the
    multipliers of the rows that hold are fitted to stationarity instead,
    by bounded least squares, and the point notes it.
    """
    result = point.extra.get("solve")
    settings = model.settings
    if result is None or result.multipliers is None or result.gradients is None:
        raise FrontError(f"point {point.index}: the solve left no multipliers")
    values = np.asarray(result.multipliers, dtype=float)
    gradients, goal, ids = result.gradients, result.cost, result.ids
    if len(values) != len(ids) or gradients.shape[0] != len(ids):
        raise FrontError(f"point {point.index}: {len(values)} multipliers for {len(ids)} rows")

    held = result.edges or {}
    at_bound = (point.x <= settings.tolerance) | (point.x >= 1 - settings.tolerance)
    for index, (_, _, bound) in held.items():
        at_bound[index] |= abs(point.x[index] - bound) <= settings.tolerance
    free = np.append(~at_bound, np.ones(len(goal) - model.m, dtype=bool))
    residual = goal - values @ gradients
    if np.linalg.norm(residual[free]) > STATIONARY:
        line = np.array([item[0] == "line" for item in ids])
        tolerance = np.array([model.rule_tolerance[item[1]] if item[0] == "rule"
                              else settings.tolerance for item in ids])
        equality = line & (not model.problem.corners)
        holds = np.abs(result.values) <= tolerance
        holds |= equality
        lower = np.where(equality, -np.inf, 0.0)
        chosen = np.flatnonzero(holds)
        fit = lsq_linear(gradients[chosen][:, free].T, goal[free],
                         bounds=(lower[chosen], np.inf))
        before = float(np.linalg.norm(residual[free]))
        values = np.zeros(len(ids))
        values[chosen] = fit.x
        residual = goal - values @ gradients
        point.extra["recovered"] = (f"multipliers fitted to stationarity, where the last "
                                    f"model's left a residual of {before:.3g}")
    every = np.zeros(len(model.rules))
    for item, value in zip(ids, values):
        if item[0] == "rule":
            every[item[1]] = value
    values_at = {item[1]: value for item, value in zip(ids, result.values) if item[0] == "rule"}
    return every, residual[:model.m], -residual[:model.m], values_at


def states(values, tolerances, multipliers):
    """active, weak, unconverged or None for each row.

    A multiplier counts above RELATIVE of the largest at the point, and a
    value is met within its tolerance.
    """
    largest = max(list(multipliers) + [0.0])
    found = []
    for value, tolerance, multiplier in zip(values, tolerances, multipliers):
        counts = largest > 0 and multiplier > RELATIVE * largest
        near = abs(value) <= tolerance
        if counts and near:
            found.append("active")
        elif near:
            found.append("weak")
        elif counts:
            found.append("unconverged")
        else:
            found.append(None)
    return found


def holding(model, point):
    """Every row and bound within reach of holding the point, with its multiplier.

    Each is (name, kind, index, unit, scaled value, tolerance, multiplier,
    own units per scaled unit).
    """
    settings = model.settings
    problem = model.problem
    rule_values, lower_values, upper_values, values_at = multipliers(model, point)
    spans = problem.spans(point.x)
    found = []
    for index, value in values_at.items():
        rule = model.rules[index]
        found.append((rule.name, "rule", index, rule.unit, value,
                      model.rule_tolerance[index], rule_values[index], rule.scale))
    held = point.extra["solve"].edges or {}
    for index, parameter in enumerate(problem.parameters):
        for kind, value, multiplier in (("lower", point.x[index], lower_values[index]),
                                        ("upper", 1.0 - point.x[index], upper_values[index])):
            if abs(value) <= settings.tolerance:
                found.append((f"{kind}_bound({parameter.name})", kind, index,
                              parameter.unit, value, settings.tolerance, multiplier,
                              spans[index]))
        if index in held:
            side, edge, bound = held[index]
            value = point.x[index] - bound if side == "lower" else bound - point.x[index]
            multiplier = lower_values[index] if side == "lower" else upper_values[index]
            if abs(value) <= settings.tolerance:
                found.append((f"edge_{side}({parameter.name} at {edge:g} "
                              f"{parameter.unit})".replace(" )", ")"), f"edge_{side}",
                              index, parameter.unit, value, settings.tolerance,
                              multiplier, spans[index]))
    return found


def classified(candidates):
    """(state, candidate) of every candidate that holds the point or nearly does."""
    kinds = states([item[4] for item in candidates], [item[5] for item in candidates],
                   [item[6] for item in candidates])
    return [(state, item) for state, item in zip(kinds, candidates) if state is not None]


def classify(model, point, F, normal, f_min, f_max):
    """Rules and bounds that hold the point, each with its sensitivity."""
    own = model.sign * model.objective_scale
    found = []
    for state, (name, kind, index, unit, value, tolerance, multiplier, per_unit) in \
            classified(holding(model, point)):
        dt = -multiplier
        sensitivity = own * (f_max - f_min) * normal * dt / per_unit
        found.append(Activity(point.index, name, kind, index, unit, float(value), tolerance,
                              float(multiplier), state, dt, sensitivity))
    return found


# ============================================================================
# Re-solve check of equation (21)
# ============================================================================

def resolve(model, point, front, perturb=None):
    """The point solved again from its own solution, its state and rows kept."""
    return nbi_point(model, point.weights, front.F, front.normal, front.f_min, front.f_max,
                     warm_start(point), perturb=perturb,
                     transient=point.extra.get("transient", ()))


def check(model, point, activity, front):
    """Re-solve with the row held check_step tighter and compare the change.

    An edge bound is a bin edge of the kit's models, which no design can
    move, so it gets no check.
    """
    eps = model.settings.check_step
    if activity.kind == "rule":
        per_unit = model.rules[activity.index].scale
    elif activity.kind in ("lower", "upper"):
        per_unit = model.problem.spans(point.x)[activity.index]
    else:
        return []
    moved = resolve(model, point, front, (activity.kind, activity.index, eps))
    names = [item.name for item in model.problem.objectives]
    if moved.status == "failed":
        return [Check(point.index, activity.name, name, float(predicted), float("nan"), False,
                      f"re-solve failed: {moved.message}")
                for name, predicted in zip(names, activity.sensitivity)]
    change = (model.own(moved.g) - model.own(point.g)) / (eps * per_unit)
    checks = []
    for name, predicted, resolved in zip(names, activity.sensitivity, change):
        item = Check(point.index, activity.name, name, float(predicted), float(resolved), False)
        same_sign = np.sign(predicted) == np.sign(resolved) and predicted != 0
        item.passed = bool(same_sign and item.error <= AGREEMENT)
        if not item.passed:
            item.message = (f"re-solved {resolved:.4g} against predicted {predicted:.4g}"
                            if same_sign else "sign differs")
        checks.append(item)
    return checks


def restore(model, point, front):
    """Multipliers of a point read from a front file, by solving it again.

    A front file keeps no multipliers, so a resumed point is solved once more
    from itself, which ends where it starts, and must land within the
    tolerance of its recorded objectives.
    """
    again = resolve(model, point, front)
    if not again.solved:
        raise FrontError(f"point {point.index}: solving it again from the front file failed "
                         f"({again.message})")
    moved = np.max(np.abs((again.g - point.g) / (front.f_max - front.f_min)))
    if moved > 10 * model.settings.tolerance:
        raise FrontError(f"point {point.index}: solving it again from the front file moved it "
                         f"by {moved:.3g} of the range")
    for key in ("solve", "state", "transient"):
        point.extra[key] = again.extra[key]


def analyse_point(model, point, front):
    """Activities of one NBI point and the re-solve check of each active row."""
    if point.extra.get("solve") is None:
        restore(model, point, front)
    found = classify(model, point, front.F, front.normal, front.f_min, front.f_max)
    if "recovered" in point.extra:
        point.message = "; ".join(filter(None, [point.message, point.extra["recovered"]]))
    stuck = [item.name for item in found if item.state == "unconverged"]
    if stuck:
        point.status = "unconverged"
        point.message = "a large multiplier on a row that does not hold: " + ", ".join(stuck)
    checks = []
    for item in found:
        if item.state == "active":
            checks.extend(check(model, point, item, front))
    return found, checks


def analyse(model, front, skip=()):
    """Activities of every NBI point not in skip, with their re-solve checks."""
    activities, checks = [], []
    for point in front.points:
        if point.kind != "nbi" or not point.solved or point.index in skip:
            continue
        found, checked = analyse_point(model, point, front)
        activities.extend(found)
        checks.extend(checked)
    return activities, checks


# ============================================================================
# Analysis files, one point at a time
# ============================================================================

NOTHING = "(no rule active)"
CHECK_FIELDS = ["point", "rule", "objective", "predicted", "resolved", "error_pct", "result",
                "message"]


def activity_fields(problem):
    return (["point", "rule", "kind", "index", "unit", "value", "tolerance", "multiplier",
             "state", "dt"] + [f"d_{item.name}" for item in problem.objectives])


def check_row(item):
    return [item.point, item.name, item.objective, repr(float(item.predicted)),
            repr(float(item.resolved)), f"{100 * item.error:.3g}",
            "pass" if item.passed else "fail", item.message]


def append_point(out, problem, point, activities, checks):
    """Add one analysed point to activities.csv and sensitivity.csv."""
    out = Path(out)
    files = ((out / "activities.csv", activity_fields(problem)),
             (out / "sensitivity.csv", CHECK_FIELDS))
    for path, fields in files:
        if not path.exists():
            with path.open("w", newline="") as handle:
                csv.writer(handle).writerow(fields)
    with files[0][0].open("a", newline="") as handle:
        writer = csv.writer(handle)
        for item in activities:
            numbers = [item.value, item.tolerance, item.multiplier]
            writer.writerow([item.point, item.name, item.kind, item.index, item.unit]
                            + [repr(float(value)) for value in numbers]
                            + [item.state, repr(float(item.dt))]
                            + [repr(float(value)) for value in item.sensitivity])
        if not activities:
            writer.writerow([point.index, NOTHING, "", "", "", "", "", "", "none", ""]
                            + [""] * len(problem.objectives))
    with files[1][0].open("a", newline="") as handle:
        writer = csv.writer(handle)
        for item in checks:
            writer.writerow(check_row(item))


def read_analysis(out, problem):
    """Activities and checks in the files of out, and the points analysed."""
    out = Path(out)
    activities, checks, analysed = [], [], set()
    path = out / "activities.csv"
    if not path.exists():
        return activities, checks, analysed
    fields = activity_fields(problem)
    for number, row in enumerate(read_rows(path, fields), 2):
        where = f"{path}, line {number}"
        try:
            analysed.add(int(row["point"]))
            if row["rule"] == NOTHING:
                continue
            activities.append(Activity(
                int(row["point"]), row["rule"], row["kind"], int(row["index"]), row["unit"],
                float(row["value"]), float(row["tolerance"]), float(row["multiplier"]),
                row["state"], float(row["dt"]),
                np.array([float(row[f"d_{item.name}"]) for item in problem.objectives])))
        except ValueError:
            raise FrontError(f"{where}: a value does not parse") from None
    path = out / "sensitivity.csv"
    if path.exists():
        for number, row in enumerate(read_rows(path, CHECK_FIELDS), 2):
            try:
                checks.append(Check(int(row["point"]), row["rule"], row["objective"],
                                    float(row["predicted"]), float(row["resolved"]),
                                    row["result"] == "pass", row["message"]))
            except ValueError:
                raise FrontError(f"{path}, line {number}: a value does not parse") from None
    return activities, checks, analysed


def read_rows(path, fields):
    with Path(path).open(newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != fields:
        raise FrontError(f"{path}: the header is not that of this problem's analysis")
    for number, cells in enumerate(table[1:], 2):
        if len(cells) != len(fields):
            raise FrontError(f"{path}, line {number}: {len(cells)} fields, "
                             f"expected {len(fields)}")
    return [dict(zip(fields, cells)) for cells in table[1:]]


# ============================================================================
# Active-constraint table
# ============================================================================

def table(problem, front, activities):
    """Rows of (rule, objective) against NBI points, as in Table 1 of the reference."""
    points = [point.index for point in front.points if point.kind == "nbi"]
    names = []
    for item in activities:
        if item.state in ("active", "weak") and item.name not in names:
            names.append(item.name)
    units = {item.name: item.unit for item in activities}
    cells = {(item.name, item.point): item for item in activities}
    rows = []
    for name in names:
        for number, objective in enumerate(problem.objectives):
            row = {"rule": name, "objective": objective.name,
                   "unit": f"{objective.unit or '1'}/{units[name] or '1'}"}
            for index in points:
                item = cells.get((name, index))
                if item is None or item.state == "unconverged":
                    row[f"point_{index}"] = ""
                elif item.state == "weak":
                    row[f"point_{index}"] = "weak"
                else:
                    row[f"point_{index}"] = f"{item.sensitivity[number]:.6g}"
            rows.append(row)
    return points, rows


def write_tables(out, problem, front, activities, checks):
    out = Path(out)
    points, rows = table(problem, front, activities)
    head = ["rule", "objective", "unit"] + [f"point_{index}" for index in points]
    with (out / "active.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, head)
        writer.writeheader()
        writer.writerows(rows)

    width = max([len(row["rule"]) for row in rows] + [10])
    lines = ["Sensitivity of each objective to each active rule, own units; "
             "weak: met with a multiplier under 1e-3 of the largest."]
    lines.append(f"{'rule':<{width}}  {'objective':<10}  {'unit':<12}"
                 + "".join(f"  {'point ' + str(index):>12}" for index in points))
    for row in rows:
        lines.append(f"{row['rule']:<{width}}  {row['objective']:<10}  {row['unit']:<12}"
                     + "".join(f"  {row[f'point_{index}']:>12}" for index in points))
    if not rows:
        lines.append("no rule is active at any NBI point")
    (out / "active.txt").write_text("\n".join(lines) + "\n")

    with (out / "sensitivity.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CHECK_FIELDS)
        for item in sorted(checks, key=lambda item: item.point):
            writer.writerow(check_row(item))


# ============================================================================
# Individual minimum of one objective
# ============================================================================

def at_own_solve(point):
    """The minimum as its own solve left it, before any lexicographic step."""
    own = point.extra.get("own_solve", point.extra.get("solve"))
    if own is None or own.x is None:
        raise FrontError(f"point {point.index}: the minimum left no solve")
    point = copy.copy(point)
    point.x = own.x
    point.extra = {**point.extra, "solve": own}
    return point


def minimum_activities(model, point, objective=0):
    """Rules and bounds that hold an individual minimum, with what each costs.

    The sensitivity is the objective's change, in its own unit and sense,
    for one unit of the rule or bound relaxed, from the multiplier of the
    last model solve of the objective itself, before any lexicographic
    step. A negative figure is what relaxing the row would save.
    """
    point = at_own_solve(point)
    scale = model.objective_scale[objective]
    found = []
    for state, (name, kind, index, unit, value, tolerance, multiplier, per_unit) in \
            classified(holding(model, point)):
        change = np.zeros(model.n)
        change[objective] = -model.sign[objective] * scale * multiplier / per_unit
        found.append(Activity(point.index, name, kind, index, unit, float(value), tolerance,
                              float(multiplier), state, -float(multiplier), change))
    return found
