# ----------------------------------------------------------------------------
# analytic.py      Problems written as formulas, with known fronts
# ----------------------------------------------------------------------------

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from lompar.problem import (Evaluation, Objective, Parameter, Problem,
                            ProblemError, Rule, check_names, row_name)

FUNCTIONS = {
    "sqrt": np.sqrt, "sin": np.sin, "cos": np.cos, "exp": np.exp,
    "log": np.log, "abs": np.abs, "maximum": np.maximum,
    "minimum": np.minimum, "pi": math.pi,
}


class CaseError(ValueError):
    pass


# ============================================================================
# Formulas
# ============================================================================

class Formula:
    def __init__(self, text, names, where):
        if not isinstance(text, str) or not text.strip():
            raise CaseError(f"{where}: formula {text!r} is not a non-empty string")
        try:
            self.code = compile(text, where, "eval")
        except SyntaxError as error:
            raise CaseError(f"{where}: formula {text!r} does not parse ({error.msg})") from None
        known = set(names) | set(FUNCTIONS)
        for name in self.code.co_names:
            if name not in known:
                raise CaseError(f"{where}: formula {text!r} names {name!r}, "
                                f"which is neither a parameter nor a function")
        self.text = text

    def __call__(self, values, batch):
        namespace = dict(FUNCTIONS)
        namespace.update(values)
        with np.errstate(invalid="ignore", divide="ignore"):
            result = eval(self.code, {"__builtins__": {}}, namespace)
        return np.broadcast_to(np.asarray(result, dtype=float), (batch,)).copy()


def per_corner(entry, corners, names, where):
    """A formula for each corner, from one string or a table of corners."""
    if isinstance(entry, dict):
        if not corners:
            raise CaseError(f"{where}: formulas by corner in a case without corners")
        missing = [corner for corner in corners if corner not in entry]
        extra = [corner for corner in entry if corner not in corners]
        if missing or extra:
            raise CaseError(f"{where}: corners {sorted(entry)} do not match {corners}")
        return [Formula(entry[corner], names, f"{where}@{corner}") for corner in corners]
    formula = Formula(entry, names, where)
    return [formula] * max(1, len(corners))


# ============================================================================
# Case file
# ============================================================================

@dataclass
class KnownSensitivity:
    """df1/d eps and df2/d eps of one rule along the quasi-normal.

    The formulas take the point (f1, f2) and the ranges (r1, r2) of the
    normalisation, and hold where lo <= f1 <= hi.
    """
    rule: str
    lo: float
    hi: float
    formulas: list

    def __call__(self, point, ranges):
        values = {"f1": np.array([point[0]]), "f2": np.array([point[1]]),
                  "r1": np.array([ranges[0]]), "r2": np.array([ranges[1]])}
        return np.array([formula(values, 1)[0] for formula in self.formulas])


@dataclass
class KnownFront:
    """f2 as a formula of f1 over [lo, hi], in the objectives' own units."""
    lo: float
    hi: float
    curve: Formula
    active: list
    sensitivities: list

    def __call__(self, f1):
        f1 = np.atleast_1d(np.asarray(f1, dtype=float))
        return self.curve({"f1": f1}, len(f1))

    def sensitivity(self, f1):
        """The known sensitivities that hold at f1."""
        return [item for item in self.sensitivities if item.lo <= f1 <= item.hi]


class FormulaProblem(Problem):
    def __init__(self, title, parameters, objectives, rules, corners,
                 objective_formulas, rule_formulas, front=None, step=1e-3, start=None,
                 settings=None):
        super().__init__(parameters, objectives, rules, corners, title, step,
                         start=start, settings=dict(settings or {}))
        self.objective_formulas = objective_formulas
        self.rule_formulas = rule_formulas
        self.front = front

    def evaluate(self, points, corners=None):
        points = np.atleast_2d(np.asarray(points, dtype=float))
        batch = len(points)
        values = {item.name: points[:, index] for index, item in enumerate(self.parameters)}
        objectives = np.empty((batch, self.scenarios, len(self.objectives)))
        for index, formulas in enumerate(self.objective_formulas):
            for corner, formula in enumerate(formulas):
                objectives[:, corner, index] = formula(values, batch)
        rules = np.empty((batch, len(self.rules)))
        for index, formula in enumerate(self.rule_formulas):
            rules[:, index] = formula(values, batch)

        # Corners not asked for are left unknown, as a simulator leaves them
        if corners is not None:
            unknown = [name for name in corners if name not in self.corners]
            if unknown:
                raise ProblemError(f"no corner named {unknown[0]!r}")
            asked = np.isin(self.corners, corners)
            objectives[:, ~asked, :] = np.nan
            for index, rule in enumerate(self.rules):
                corner = rule.name.rpartition("@")[2]
                if "@" in rule.name and corner not in corners:
                    rules[:, index] = np.nan
        return Evaluation(objectives, rules)


def number(table, key, where):
    if key not in table:
        raise CaseError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def text(table, key, where):
    if key not in table:
        raise CaseError(f"{where}: {key} is missing")
    if not isinstance(table[key], str) or not table[key]:
        raise CaseError(f"{where}: {key} = {table[key]!r} is not a name")
    return table[key]


def entries(data, key, path):
    items = data.get(key)
    if not isinstance(items, list) or not items or not all(isinstance(item, dict) for item in items):
        raise CaseError(f"{path}: [[{key}]] is missing or not a list of tables")
    return items


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CaseError(f"{path}: no such case file") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: not valid TOML ({error})") from None
    known = {"title", "corners", "step", "start", "settings", "parameter", "objective",
             "rule", "front"}
    for key in data:
        if key not in known:
            raise CaseError(f"{path}: unknown key {key!r}")

    corners = data.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(item, str) for item in corners):
        raise CaseError(f"{path}: corners must be a list of names")

    parameters = []
    for item in entries(data, "parameter", path):
        where = f"{path}: parameter {item.get('name', '?')}"
        log = item.get("log", False)
        if not isinstance(log, bool):
            raise CaseError(f"{where}: log = {log!r} is neither true nor false")
        parameters.append(Parameter(text(item, "name", where), number(item, "lo", where),
                                    number(item, "hi", where), item.get("unit", ""), log))
    names = [item.name for item in parameters]
    for item in parameters:
        if item.log and item.lo <= 0:
            raise CaseError(f"{path}: parameter {item.name}: a log-scaled box must lie above "
                            f"zero, got [{item.lo}, {item.hi}]")
    try:
        check_names("parameter", names)
    except ProblemError as error:
        raise CaseError(f"{path}: {error}") from None

    objectives, objective_formulas = [], []
    for item in entries(data, "objective", path):
        where = f"{path}: objective {item.get('name', '?')}"
        name = text(item, "name", where)
        if "expr" not in item:
            raise CaseError(f"{where}: expr is missing")
        objectives.append(Objective(name, item.get("sense", "min"),
                                    number(item, "scale", where) if "scale" in item else 1.0,
                                    item.get("unit", "")))
        objective_formulas.append(per_corner(item["expr"], corners, names, where))

    rules, rule_formulas = [], []
    for item in entries(data, "rule", path):
        where = f"{path}: rule {item.get('name', '?')}"
        name = text(item, "name", where)
        if "expr" not in item:
            raise CaseError(f"{where}: expr is missing")
        scale = number(item, "scale", where) if "scale" in item else 1.0
        formulas = per_corner(item["expr"], corners, names, where)
        if corners:
            for corner, formula in zip(corners, formulas):
                rules.append(Rule(row_name(name, corner=corner), scale, item.get("unit", "")))
                rule_formulas.append(formula)
        else:
            rules.append(Rule(name, scale, item.get("unit", "")))
            rule_formulas.append(formulas[0])

    front = None
    if "front" in data:
        table = data["front"]
        where = f"{path}: [front]"
        if not isinstance(table, dict):
            raise CaseError(f"{where} is not a table")
        if len(objectives) != 2:
            raise CaseError(f"{where}: a closed-form front is given for two objectives only")
        active = table.get("active", [])
        if not isinstance(active, list) or not all(isinstance(item, str) for item in active):
            raise CaseError(f"{where}: active must be a list of rule names")
        sensitivities = []
        items = table.get("sensitivity", [])
        if not isinstance(items, list) or not all(isinstance(item, dict) for item in items):
            raise CaseError(f"{where}: sensitivity must be a list of tables")
        for item in items:
            place = f"{where} sensitivity of {item.get('rule', '?')}"
            rule = text(item, "rule", place)
            bounds = [f"{side}_bound({name})" for name in names for side in ("lower", "upper")]
            if rule not in [entry.name for entry in rules] + bounds:
                raise CaseError(f"{place}: no rule row or bound is named {rule!r}")
            formulas = [Formula(text(item, key, place), ["f1", "f2", "r1", "r2"], place)
                        for key in ("f1", "f2")]
            sensitivities.append(KnownSensitivity(rule, number(item, "lo", place),
                                                  number(item, "hi", place), formulas))
        front = KnownFront(number(table, "lo", where), number(table, "hi", where),
                           Formula(text(table, "f2", where), ["f1"], where), active,
                           sensitivities)
        if not front.lo < front.hi:
            raise CaseError(f"{where}: lo = {front.lo} is not below hi = {front.hi}")

    start = None
    if "start" in data:
        table = data["start"]
        if not isinstance(table, dict) or sorted(table) != sorted(names):
            raise CaseError(f"{path}: [start] must give exactly the parameters {names}")
        start = np.array([number(table, name, f"{path}: [start]") for name in names])
    settings = data.get("settings", {})
    if not isinstance(settings, dict):
        raise CaseError(f"{path}: [settings] is not a table")

    try:
        step = number(data, "step", path) if "step" in data else 1e-3
        return FormulaProblem(data.get("title", path.stem), parameters, objectives, rules,
                              corners, objective_formulas, rule_formulas, front, step,
                              start, settings)
    except ProblemError as error:
        raise CaseError(f"{path}: {error}") from None


# ============================================================================
# Distance from a known front
# ============================================================================

def front_distance(front, point, f_min, f_max):
    """Distance of a point from the known front in normalised objectives."""
    point = np.asarray(point, dtype=float)
    f_min = np.asarray(f_min, dtype=float)
    span = np.asarray(f_max, dtype=float) - f_min
    if point.shape != (2,) or f_min.shape != (2,) or span.shape != (2,):
        raise CaseError("front_distance takes two objectives")
    if not (np.all(np.isfinite(point)) and np.all(np.isfinite(span)) and np.all(span > 0)):
        raise CaseError(f"front_distance: point {point} or range {span} is not usable")
    target = (point - f_min) / span

    def gap(f1):
        curve = np.array([f1, front(f1)[0]])
        return float(np.hypot(*((curve - f_min) / span - target)))

    grid = np.linspace(front.lo, front.hi, 2001)
    values = front(grid)
    if not np.all(np.isfinite(values)):
        raise CaseError("the known front is not finite over its range")
    gaps = np.hypot((grid - f_min[0]) / span[0] - target[0], (values - f_min[1]) / span[1] - target[1])
    best = int(np.argmin(gaps))
    lo = grid[max(best - 1, 0)]
    hi = grid[min(best + 1, len(grid) - 1)]
    refined = minimize_scalar(gap, bounds=(lo, hi), method="bounded",
                              options={"xatol": 1e-12})
    return min(float(gaps[best]), float(refined.fun))
