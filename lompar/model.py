# ----------------------------------------------------------------------------
# model.py      Scaled problem values in batches over corners
# ----------------------------------------------------------------------------

import resource
from collections import OrderedDict
from dataclasses import dataclass, field

import numpy as np

from lompar.problem import EvaluationError, checked


# ============================================================================
# Settings
# ============================================================================

@dataclass
class Settings:
    k:               int   = 6        # points per dimension, equation (16)
    starts:          int   = 8        # starts of each individual minimum
    seed:            int   = 1
    step:            float = None     # forward difference; None takes the problem's
    jacobians:       int   = 30       # Jacobians of one solve
    trials:          int   = 60       # trial points of one solve
    phase_jacobians: int   = 5        # Jacobians of a phase-one solve
    radius:          float = 0.05     # first trust radius, scaled
    radius_cap:      float = 0.5
    xtol:            float = 1e-8     # a step this short ends a solve
    decrease:        float = 1e-10    # so does a predicted decrease this small
    ftol:            float = 1e-6     # rows are judged at 10 ftol
    hold:            float = 1e-8     # lexicographic step, scaled objective units
    slack:           float = 1e-5     # normalised slack that marks a weak point
    check_step:      float = 1e-3     # perturbation of a rule when its sensitivity is checked
    rounds:          int   = 3        # times solution rows may join one solve
    margin:          float = 0.1      # a row this near its limit or worst joins the Jacobian
    every_corner:    bool  = False    # Jacobians at every corner, for comparison
    inside:          float = 0.05     # phase one aims this many row scales inside the rules
    baselines:       bool  = True     # weighted-sum and constraint-method fronts as well

    @property
    def tolerance(self):
        return 10 * self.ftol


SETTING_NAMES = tuple(Settings.__dataclass_fields__)


# ============================================================================
# Samples
# ============================================================================

@dataclass
class Sample:
    """Values of one scaled point at every corner, and its Jacobian where taken.

    g is (scenarios, n) of minimised objectives over their scales, c the
    rows over their scales (solution rows nan unless simulated). dg and dc
    are nan at the corners that have no Jacobian yet.
    """
    x:         np.ndarray
    g:         np.ndarray
    c:         np.ndarray
    transient: frozenset = frozenset()
    dg:        np.ndarray = None
    dc:        np.ndarray = None
    corners:   set = field(default_factory=set)
    whole:     bool = False       # a Jacobian of a problem without corners


class Model:
    def __init__(self, problem, settings=None):
        settings = settings or Settings()
        self.problem = problem
        self.settings = settings
        self.m = len(problem.parameters)
        self.n = len(problem.objectives)
        self.sign = np.array([item.sign for item in problem.objectives])
        self.objective_scale = np.array([item.scale for item in problem.objectives])
        self.per_corner = [getattr(item, "per_corner", True) for item in problem.objectives]
        self.rules = list(problem.rules) + list(getattr(problem, "solution_rules", []))
        self.dc_rows = len(problem.rules)
        self.rule_scale = np.array([item.scale for item in self.rules])
        self.row_noise = np.array([item.noise for item in self.rules]) / self.rule_scale
        self.rule_tolerance = np.maximum(settings.tolerance, self.row_noise)

        # Corner of every row and scenario, -1 for a row of no corner
        corners = list(problem.corners)
        self.corner_names = corners
        self.row_corner = np.array([corners.index(item.name.rpartition("@")[2])
                                    if "@" in item.name and corners else -1
                                    for item in self.rules], dtype=int)
        self.pieces = max(1, int(getattr(problem, "pieces", 1)))
        self.scenarios = problem.scenarios
        self.scenario_corner = (np.arange(self.scenarios) // self.pieces if corners
                                else np.full(self.scenarios, -1))

        self.cache = OrderedDict()
        self.vectors = 0                  # vector-corners simulated, every bench
        self.edges = None                 # interior bin edges, scaled, on first use
        self.checkpoints = {}             # solve label: State to resume it from
        self.journal = lambda text: None
        self.saved = lambda label, state: None

    @property
    def corner_count(self):
        return len(self.corner_names)

    # ------------------------------------------------------------------------
    # Simulation
    # ------------------------------------------------------------------------

    def run(self, points, corners=None, transient=()):
        """(g, c) of a batch in scaled units at the given corners, nan elsewhere.

        corners lists corner indices, every corner by default. transient
        names solution rows, simulated at their own corners when those are
        among corners.
        """
        problem = self.problem
        points = np.atleast_2d(points)
        c = np.full((len(points), len(self.rules)), np.nan)
        if not self.corner_names:
            evaluation = checked(problem, points, problem.evaluate(points))
            g = evaluation.objectives
            c[:, :self.dc_rows] = evaluation.rules
            self.vectors += len(points)
            if transient:
                values = np.asarray(problem.evaluate_solution(points), dtype=float)
                c[:, self.dc_rows:] = values
                self.vectors += len(points)
        else:
            every = corners is None or len(corners) == self.corner_count
            chosen = list(range(self.corner_count)) if every else sorted(corners)
            names = [self.corner_names[index] for index in chosen]
            evaluation = (problem.evaluate(points) if every
                          else problem.evaluate(points, corners=names))
            simulated = np.isin(self.row_corner[:self.dc_rows], chosen + [-1])
            scenarios = np.isin(self.scenario_corner, chosen)
            evaluation = checked(problem, points, evaluation, simulated, scenarios)
            g = np.where(scenarios[None, :, None], evaluation.objectives, np.nan)
            c[:, :self.dc_rows] = np.where(simulated[None, :], evaluation.rules, np.nan)
            self.vectors += len(points) * len(chosen)
            wanted = np.zeros(len(self.rules) - self.dc_rows, dtype=bool)
            for index in transient:
                if self.row_corner[index] in chosen:
                    wanted[index - self.dc_rows] = True
            solution = sorted({self.corner_names[self.row_corner[index]]
                               for index in transient if self.row_corner[index] in chosen})
            if solution:
                values = np.asarray(problem.evaluate_solution(points, corners=solution),
                                    dtype=float)
                if values.shape != (len(points), len(self.rules) - self.dc_rows) or \
                        not np.all(np.isfinite(values[:, wanted])):
                    raise EvaluationError("a solution bench left a figure out at "
                                          + ", ".join(solution))
                c[:, self.dc_rows:] = np.where(wanted[None, :], values, np.nan)
                self.vectors += len(points) * len(solution)
        return (g * (self.sign / self.objective_scale)[None, None, :],
                c / self.rule_scale[None, :])

    def point(self, x, transient=()):
        """A sample of x at every corner, without a Jacobian, cached."""
        x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
        transient = frozenset(transient)
        key = (x.tobytes(), transient)
        if key in self.cache:
            self.cache.move_to_end(key)
            return self.cache[key]
        g, c = self.run(self.problem.unscale(x[None, :]), None, sorted(transient))
        sample = Sample(x, g[0], c[0], transient,
                        np.full(g[0].shape + (self.m,), np.nan),
                        np.full((len(self.rules), self.m), np.nan))
        self.cache[key] = sample
        if len(self.cache) > 16:
            self.cache.popitem(last=False)
        return sample

    def values(self, x, transient=False):
        """(g, c) at one scaled point, every corner, every solution row if transient."""
        rows = range(self.dc_rows, len(self.rules)) if transient else ()
        sample = self.point(x, rows)
        return sample.g, sample.c

    def jacobian(self, sample, corners=()):
        """Forward differences of sample at the named corners, added to it.

        Steps stay inside the box and are one-sided away from its edge; a
        problem may turn a step back from a model bin edge. Only corners not
        yet differenced are simulated. Returns the vectors spent.
        """
        if self.corner_names:
            missing = sorted(set(corners) - sample.corners)
            if not missing:
                return 0
        elif sample.whole:
            return 0
        else:
            missing = None

        step = self.settings.step or self.problem.step
        x = sample.x
        steps = np.where(x + step <= 1.0, step, -step)
        steps = np.asarray(self.problem.steps(self.problem.unscale(x), steps), dtype=float)
        before = self.vectors
        g, c = self.run(self.problem.unscale(x[None, :] + np.diag(steps)), missing,
                        sorted(sample.transient))
        dg = np.moveaxis((g - sample.g[None]) / steps[:, None, None], 0, -1)
        dc = ((c - sample.c[None]) / steps[:, None]).T
        if missing is None:
            sample.dg, sample.dc, sample.whole = dg, dc, True
        else:
            scenarios = np.isin(self.scenario_corner, missing)
            rows = np.isin(self.row_corner, missing)
            rows[:self.dc_rows] |= self.row_corner[:self.dc_rows] == -1
            sample.dg[scenarios] = dg[scenarios]
            sample.dc[rows] = dc[rows]
            sample.corners |= set(missing)
        return self.vectors - before

    def own(self, g):
        """Objectives in their own units and sense."""
        return np.asarray(g) * self.objective_scale * self.sign

    def violations(self, c):
        """Rows below their tolerance, by index."""
        finite = np.isfinite(c)
        return np.flatnonzero(finite & (np.where(finite, c, 0.0) < -self.rule_tolerance))

    def corner_list(self, corners):
        return [self.corner_names[index] for index in sorted(corners)]


def children_cpu():
    """CPU seconds of every simulator run that has ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
