# ----------------------------------------------------------------------------
# problem.py      Sizing problem form: parameters, objectives, rules
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

VSAT_MIN = 0.1      # V, saturation margin of the sizing rules


class ProblemError(ValueError):
    pass


class EvaluationError(RuntimeError):
    """A batch could not be evaluated; never read as zero or as feasible."""


# ============================================================================
# Parts of a problem
# ============================================================================

@dataclass(frozen=True)
class Parameter:
    """A parameter and its box; a size (log) is scaled by the box's logarithm."""
    name: str
    lo: float
    hi: float
    unit: str = ""
    log: bool = False


@dataclass(frozen=True)
class Objective:
    name: str
    sense: str = "min"
    scale: float = 1.0
    unit: str = ""
    per_corner: bool = True     # False for a value that no corner changes

    @property
    def sign(self):
        return 1.0 if self.sense == "min" else -1.0


@dataclass(frozen=True)
class Rule:
    """One constraint row c(p) >= 0, divided by scale before the solver.

    noise is the measured scatter of the row's value in its own unit, which
    widens the tolerance within which the row counts as met or active.
    """
    name: str
    scale: float = 1.0
    unit: str = ""
    noise: float = 0.0


def row_name(rule, device=None, corner=None):
    name = rule if device is None else f"{rule}({device})"
    return name if corner is None else f"{name}@{corner}"


@dataclass
class Evaluation:
    """Values of one batch.

    objectives has shape (batch, corners, n) in the objectives' own sense,
    rules has shape (batch, rows) in the rules' own units.
    """
    objectives: np.ndarray
    rules: np.ndarray


@dataclass
class Problem:
    """A sizing problem whose evaluate(points) returns an Evaluation.

    points has shape (batch, m) in the parameters' own units. corners is
    empty for a problem whose objectives have one value each. An objective
    that is the largest of several smooth pieces at each corner has pieces
    scenarios a corner, corner by corner, so that each piece is a row of its
    own. solution_rules are rows of costly benches, which evaluate_solution
    returns and which the optimiser checks at solutions only.
    """
    parameters: list
    objectives: list
    rules: list
    corners: list = field(default_factory=list)
    title: str = ""
    step: float = 1e-3      # forward difference in the scaled parameters
    pieces: int = 1
    solution_rules: list = field(default_factory=list)
    start: object = None    # own start in the parameters' units, or None
    settings: dict = field(default_factory=dict)

    def __post_init__(self):
        check_names("parameter", [item.name for item in self.parameters])
        check_names("objective", [item.name for item in self.objectives])
        check_names("rule", [item.name for item in self.rules + list(self.solution_rules)])
        check_names("corner", list(self.corners))
        if not (isinstance(self.pieces, int) and self.pieces >= 1):
            raise ProblemError(f"pieces {self.pieces!r} is not a whole number of at least 1")
        if not (math.isfinite(self.step) and 0 < self.step < 0.5):
            raise ProblemError(f"difference step {self.step} is not between 0 and 0.5")
        # A problem solved only for its least value (single) may have one
        if len(self.objectives) < (1 if getattr(self, "single", False) else 2):
            raise ProblemError("a front needs at least two objectives, "
                               f"got {len(self.objectives)}")
        for item in self.parameters:
            if not (math.isfinite(item.lo) and math.isfinite(item.hi) and item.lo < item.hi):
                raise ProblemError(f"parameter {item.name}: box [{item.lo}, {item.hi}] is empty "
                                   "or not finite")
            if item.log and item.lo <= 0:
                raise ProblemError(f"parameter {item.name}: a log-scaled box must lie above "
                                   f"zero, got [{item.lo}, {item.hi}]")
        for item in self.objectives:
            if item.sense not in ("min", "max"):
                raise ProblemError(f"objective {item.name}: sense {item.sense!r} "
                                   "is neither min nor max")
            if not (math.isfinite(item.scale) and item.scale > 0):
                raise ProblemError(f"objective {item.name}: scale {item.scale} is not positive")
        for item in self.rules:
            if not (math.isfinite(item.scale) and item.scale > 0):
                raise ProblemError(f"rule {item.name}: scale {item.scale} is not positive")
            if not (math.isfinite(item.noise) and item.noise >= 0):
                raise ProblemError(f"rule {item.name}: noise {item.noise} is not a magnitude")

    @property
    def lo(self):
        return np.array([item.lo for item in self.parameters], dtype=float)

    @property
    def hi(self):
        return np.array([item.hi for item in self.parameters], dtype=float)

    @property
    def scenarios(self):
        return max(1, len(self.corners)) * self.pieces

    def evaluate(self, points, corners=None):
        """Values at the named corners, every one by default; nan elsewhere."""
        raise NotImplementedError

    def evaluate_solution(self, points, corners=None):
        """Solution rules, shape (batch, len(solution_rules)), nan elsewhere."""
        raise NotImplementedError

    def steps(self, point, steps):
        """Difference steps in the scaled parameters at point, own units.

        A circuit problem turns back a step that would cross a model bin edge.
        """
        return steps

    def interior_edges(self):
        """Model bin edges inside each parameter's box, own units; none by default."""
        return [() for _ in self.parameters]

    # ------------------------------------------------------------------------
    # Scaling to the unit box
    # ------------------------------------------------------------------------

    @property
    def logarithmic(self):
        return np.array([item.log for item in self.parameters], dtype=bool)

    def unscale(self, x):
        x = np.asarray(x, dtype=float)
        lo, hi, log = self.lo, self.hi, self.logarithmic
        linear = lo + x * (hi - lo)
        if not log.any():
            return linear
        ratio = np.where(log, hi / np.where(log, lo, 1.0), 1.0)
        return np.where(log, lo * ratio ** x, linear)

    def scale(self, p):
        p = np.asarray(p, dtype=float)
        lo, hi, log = self.lo, self.hi, self.logarithmic
        linear = (p - lo) / (hi - lo)
        if not log.any():
            return linear
        positive = np.where(log, lo, 1.0)
        with np.errstate(divide="ignore", invalid="ignore"):
            logged = np.log(np.where(log, p, 1.0) / positive) / np.log(
                np.where(log, hi, 2.0) / positive)
        return np.where(log, logged, linear)

    def spans(self, x):
        """dp/dx of each parameter at scaled x, own units."""
        x = np.asarray(x, dtype=float)
        lo, hi, log = self.lo, self.hi, self.logarithmic
        if not log.any():
            return np.broadcast_to(hi - lo, x.shape).astype(float)
        positive = np.where(log, lo, 1.0)
        return np.where(log, self.unscale(x) * np.log(np.where(log, hi, 2.0) / positive),
                        hi - lo)


def check_names(kind, names):
    seen = set()
    for name in names:
        if not isinstance(name, str) or not name:
            raise ProblemError(f"a {kind} has no name")
        if name in seen:
            raise ProblemError(f"{kind} {name} is named twice")
        seen.add(name)


def checked(problem, points, evaluation, rows=None, scenarios=None):
    """The evaluation, refused where a value is missing or not finite.

    rows and scenarios are masks of the values that were asked for, every
    one by default; the others may be nan.
    """
    batch = len(points)
    rows = np.ones(len(problem.rules), dtype=bool) if rows is None else np.asarray(rows)
    scenarios = (np.ones(problem.scenarios, dtype=bool) if scenarios is None
                 else np.asarray(scenarios))
    wanted = {"objectives": scenarios[None, :, None], "rules": rows[None, :]}
    shapes = {
        "objectives": (evaluation.objectives, (batch, problem.scenarios, len(problem.objectives))),
        "rules":      (evaluation.rules, (batch, len(problem.rules))),
    }
    for kind, (values, shape) in shapes.items():
        values = np.asarray(values)
        if values.shape != shape:
            raise EvaluationError(f"{kind} came back with shape {values.shape}, "
                                  f"expected {shape}")
        bad = ~np.isfinite(values) & wanted[kind]
        if bad.any():
            index = np.argwhere(bad)[0]
            point = ", ".join(f"{item.name}={value:.6g}"
                              for item, value in zip(problem.parameters, points[index[0]]))
            raise EvaluationError(f"{kind} value {values[tuple(index)]} is not finite "
                                  f"at {point}")
    return Evaluation(np.asarray(evaluation.objectives, dtype=float),
                      np.asarray(evaluation.rules, dtype=float))


# ============================================================================
# Sizing rules
# ============================================================================

def saturation_margin(vds, vgs, vth, vsat_min=VSAT_MIN):
    """vds - max(vgs - Vth, 0) - Vsat,min, in volts, from magnitudes.

    Below threshold the overdrive is taken as zero, so the rule asks for
    vds >= Vsat,min. The reference's plain form would count a negative
    overdrive as extra margin that a weakly inverted device does not have.
    """
    return np.minimum(*saturation_pieces(vds, vgs, vth, vsat_min))


def saturation_pieces(vds, vgs, vth, vsat_min=VSAT_MIN):
    """The two smooth rows whose lesser is saturation_margin.

    vds - (vgs - Vth) - Vsat,min binds above threshold and vds - Vsat,min
    below it. Written apart, neither has the kink of the max at threshold,
    where the rows of weakly inverted devices sit.
    """
    vds, vgs, vth = (np.asarray(value, dtype=float) for value in (vds, vgs, vth))
    return vds - (vgs - vth) - vsat_min, vds - vsat_min


def saturation(device, corner=None):
    return Rule(row_name("saturation", device, corner), scale=VSAT_MIN, unit="V")
