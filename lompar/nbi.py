# ----------------------------------------------------------------------------
# nbi.py      Individual minima and normal-boundary intersection
# ----------------------------------------------------------------------------

import itertools
import resource
import time
from collections import OrderedDict
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

from lompar.problem import EvaluationError, checked


class FrontError(RuntimeError):
    pass


class ConflictError(FrontError):
    """The individual minima give no front to normalise."""


class BudgetError(RuntimeError):
    pass


@dataclass
class Settings:
    k:           int   = 6        # points per dimension, equation (16)
    starts:      int   = 8        # Latin hypercube starts per individual minimum
    seed:        int   = 1
    step:        float = None     # forward difference; None takes the problem's
    maxiter:     int   = 100      # SLSQP iterations per solve
    max_batches: int   = 400      # evaluated batches per solve
    ftol:        float = 1e-6     # SLSQP accuracy; rows are judged at 10 ftol
    hold:        float = 1e-8     # lexicographic step, scaled objective units
    slack:       float = 1e-5     # normalised slack that marks a weak point
    check_step:  float = 1e-3     # perturbation of a rule when its sensitivity is checked
    rounds:      int   = 3        # all-corner checks that may add corners to a solve
    margin:      float = 0.1      # kept corners lie within this many row scales of the worst
    kept:        bool  = True     # False simulates every corner at every step
    inside:      float = 0.05     # phase one stops this many row scales inside the rules
    trust:       float = None     # largest step of one SLSQP solve, scaled; None for none
    phase_maxiter: int = 100      # SLSQP iterations of a phase-one solve
    baselines:   bool  = True     # weighted-sum and constraint-method fronts as well

    @property
    def tolerance(self):
        return 10 * self.ftol


SETTING_NAMES = tuple(Settings.__dataclass_fields__)


@dataclass
class Point:
    index:   int
    kind:    str                  # minimum, nbi, weighted_sum or constraint
    weights: np.ndarray
    status:  str                  # pareto, weak, unconverged, infeasible or failed
    message: str = ""
    t:       float = float("nan")
    x:       np.ndarray = None    # scaled parameters
    g:       np.ndarray = None    # worst case of each objective, minimised and scaled
    nit:     int = 0
    nfev:    int = 0              # batches
    npoints: int = 0              # parameter vectors simulated
    vectors: int = 0              # vector-corners simulated, every bench
    extra:   dict = field(default_factory=dict)

    @property
    def solved(self):
        return self.status in ("pareto", "weak", "unconverged")


# ============================================================================
# Kept corners
# ============================================================================

@dataclass(frozen=True)
class Kept:
    """Rule rows and objective scenarios that SLSQP sees in one solve.

    rows index the model's rules (the problem's rules, then its solution
    rules), and scenarios holds for each objective the scenario indices
    kept for it.
    """
    rows:      tuple
    scenarios: tuple

    def __or__(self, other):
        return Kept(tuple(sorted(set(self.rows) | set(other.rows))),
                    tuple(tuple(sorted(set(mine) | set(theirs)))
                          for mine, theirs in zip(self.scenarios, other.scenarios)))


# ============================================================================
# Scaled model with batched forward differences
# ============================================================================

@dataclass
class Sample:
    x:  np.ndarray
    g:  np.ndarray     # (scenarios, n) minimised objectives over their scales
    c:  np.ndarray     # (rows,) rules over their scales, nan where not simulated
    dg: np.ndarray     # (scenarios, n, m)
    dc: np.ndarray     # (rows, m)


class Model:
    def __init__(self, problem, settings):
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
        noise = np.array([item.noise for item in self.rules]) / self.rule_scale
        self.rule_tolerance = np.maximum(settings.tolerance, noise)
        self.rule_margin = np.maximum(settings.margin, noise)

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
        self.families = {}
        for index, item in enumerate(self.rules[:self.dc_rows]):
            self.families.setdefault(item.name.partition("@")[0], []).append(index)
        self.families = {name: np.array(rows) for name, rows in self.families.items()}

        self.cache = OrderedDict()
        self.view = None
        self.limit = None
        self.batches = 0
        self.points = 0
        self.vectors = 0
        self.journal = lambda text: None
        self.progress = lambda sample: None
        self.label = ""
        self.checkpoints = {}     # solve label: scaled parameters to resume it from

    def begin(self, limit):
        self.limit = limit
        self.batches = 0
        self.points = 0

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def everything(self, transient=False):
        """Every rule row and scenario; the solution rules too if transient."""
        rows = range(len(self.rules) if transient else self.dc_rows)
        return Kept(tuple(rows), tuple(tuple(range(self.scenarios)) for _ in range(self.n)))

    def benches(self, kept):
        """Corners for the problem's own bench and for its solution benches."""
        if kept is None:
            kept = self.everything()
        if not self.corner_names:
            return None, bool(set(kept.rows) - set(range(self.dc_rows)))
        rows = np.array(kept.rows, dtype=int)
        dc = set(self.row_corner[rows[rows < self.dc_rows]]) - {-1}
        for scenarios in kept.scenarios:
            dc |= set(self.scenario_corner[list(scenarios)])
        solution = set(self.row_corner[rows[rows >= self.dc_rows]]) - {-1}
        return tuple(sorted(dc)) or (0,), tuple(sorted(solution))

    def run(self, points, kept):
        """(g, c) of a batch in scaled units, nan where a view simulates nothing."""
        dc, solution = self.benches(kept)
        problem = self.problem
        if dc is None:
            evaluation = checked(problem, points, problem.evaluate(points))
            g = evaluation.objectives
            c = np.full((len(points), len(self.rules)), np.nan)
            c[:, :self.dc_rows] = evaluation.rules
            self.vectors += len(points)
            if solution:
                c[:, self.dc_rows:] = problem.evaluate_solution(points)
                self.vectors += len(points)
        else:
            names = None if len(dc) == len(self.corner_names) else [self.corner_names[index]
                                                                    for index in dc]
            evaluation = (problem.evaluate(points) if names is None
                          else problem.evaluate(points, corners=names))
            simulated = np.isin(self.row_corner[:self.dc_rows], list(dc) + [-1])
            scenarios = np.isin(self.scenario_corner, list(dc))
            evaluation = checked(problem, points, evaluation, simulated, scenarios)
            g = np.where(scenarios[None, :, None], evaluation.objectives, np.nan)
            c = np.full((len(points), len(self.rules)), np.nan)
            c[:, :self.dc_rows] = np.where(simulated[None, :], evaluation.rules, np.nan)
            self.vectors += len(points) * len(dc)
            if solution:
                names = [self.corner_names[index] for index in solution]
                values = np.asarray(problem.evaluate_solution(points, corners=names), dtype=float)
                wanted = np.isin(self.row_corner[self.dc_rows:], list(solution))
                if values.shape != (len(points), len(self.rules) - self.dc_rows) or \
                        not np.all(np.isfinite(values[:, wanted])):
                    raise EvaluationError("a solution bench left a figure out at "
                                          + ", ".join(names))
                c[:, self.dc_rows:] = np.where(wanted[None, :], values, np.nan)
                self.vectors += len(points) * len(solution)
        return (g * (self.sign / self.objective_scale)[None, None, :],
                c / self.rule_scale[None, :])

    def values(self, x, kept=None):
        """(g, c) at one scaled point without differences, every corner by default."""
        x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
        g, c = self.run(self.problem.unscale(x[None, :]), kept or self.everything())
        return g[0], c[0]

    def sample(self, x):
        x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
        key = (x.tobytes(), self.view)
        if key in self.cache:
            self.cache.move_to_end(key)
            return self.cache[key]
        if self.limit is not None and self.batches >= self.limit:
            raise BudgetError(f"batch limit of {self.limit} reached")

        # Steps stay inside the box, one-sided away from its edge
        step = self.settings.step or self.problem.step
        steps = np.where(x + step <= 1.0, step, -step)
        steps = np.asarray(self.problem.steps(self.problem.unscale(x), steps), dtype=float)
        scaled = np.vstack([x, x + np.diag(steps)])
        g, c = self.run(self.problem.unscale(scaled), self.view)
        self.batches += 1
        self.points += len(scaled)

        dg = np.moveaxis((g[1:] - g[0]) / steps[:, None, None], 0, -1)
        dc = ((c[1:] - c[0]) / steps[:, None]).T
        sample = Sample(x, g[0], c[0], dg, dc)
        self.progress(sample)
        self.cache[key] = sample
        if len(self.cache) > 8:
            self.cache.popitem(last=False)
        return sample

    def own(self, g):
        """Objectives in their own units and sense."""
        return np.asarray(g) * self.objective_scale * self.sign

    # ------------------------------------------------------------------------
    # Kept sets
    # ------------------------------------------------------------------------

    def initial(self, g, c, previous=None):
        """Rows and scenarios at their worst corner and within the margin of it.

        A row that is violated is kept wherever it is violated. An objective
        with the same value at every corner keeps one scenario, at a corner
        that is simulated anyway.
        """
        rows = set()
        for family in self.families.values():
            values = c[family]
            worst = np.min(values)
            rows |= set(family[(values <= worst + self.rule_margin[family])
                               | (values < -self.rule_tolerance[family])].tolist())
        for index in range(self.dc_rows, len(self.rules)):
            if np.isfinite(c[index]) and c[index] < -self.rule_tolerance[index]:
                rows.add(index)
        scenarios = []
        for objective in range(self.n):
            if not self.per_corner[objective]:
                scenarios.append(())
                continue
            values = g[:, objective]
            worst = np.max(values)
            scenarios.append(tuple(np.flatnonzero(values >= worst - self.settings.margin)))
        kept = Kept(tuple(sorted(rows)), tuple(scenarios))
        if previous is not None:
            kept = kept | previous
        return self.settle(kept)

    def settle(self, kept):
        """Every row and scenario at each corner that the kept set simulates.

        A corner is simulated whole for any one of its rows, so SLSQP is
        given all of that corner's rows and objective pieces, which cost
        nothing more. An objective that no corner changes keeps one
        scenario, at the first corner simulated.
        """
        if not self.corner_names:
            rows = sorted(set(kept.rows) | set(range(self.dc_rows)))
            return Kept(tuple(rows), tuple(item if item else (0,) for item in kept.scenarios))
        dc, _ = self.benches(kept)
        chosen = list(dc)
        rows = {index for index in range(self.dc_rows) if self.row_corner[index] in chosen + [-1]}
        rows |= {index for index in kept.rows if index >= self.dc_rows}
        at = tuple(np.flatnonzero(np.isin(self.scenario_corner, chosen)))
        scenarios = tuple(at if self.per_corner[objective] else
                          (kept.scenarios[objective] or (chosen[0] * self.pieces,))[:1]
                          for objective in range(self.n))
        return Kept(tuple(sorted(rows)), scenarios)

    def frozen(self, corners, transient):
        """Every row and scenario at the named corners, and named solution rows."""
        chosen = [self.corner_names.index(name) for name in corners]
        rows = [index for index in range(self.dc_rows) if self.row_corner[index] in chosen]
        rows += [index for index in range(self.dc_rows, len(self.rules))
                 if self.rules[index].name in transient]
        return self.settle(Kept(tuple(rows), tuple(() for _ in range(self.n))))

    def describe(self, kept):
        """Kept corners by name, and the kept solution rows."""
        dc, _ = self.benches(kept)
        corners = [self.corner_names[index] for index in dc] if self.corner_names else []
        transient = [self.rules[index].name for index in kept.rows if index >= self.dc_rows]
        return corners, transient

    def violations(self, c):
        """Rows below their tolerance, by index."""
        finite = np.isfinite(c)
        return np.flatnonzero(finite & (np.where(finite, c, 0.0) < -self.rule_tolerance))


# ============================================================================
# One SLSQP solve
# ============================================================================

@dataclass
class Solve:
    ok:          bool
    message:     str
    v:           np.ndarray = None
    nit:         int = 0
    nfev:        int = 0
    npoints:     int = 0
    multipliers: np.ndarray = None
    infeasible:  bool = False
    kept:        Kept = None
    vectors:     int = 0
    g:           np.ndarray = None     # every scenario at the solution
    c:           np.ndarray = None     # every row at the solution
    reached:     tuple = None          # phase one: least scaled margin and its row


def run_slsqp(model, v0, objective, inequality, tolerance, equality=None, extra=0,
              lower=None, upper=None, extra_bounds=None, maxiter=None):
    """SLSQP inside a box of settings.trust about its start, moved until it holds.

    SLSQP has no trust region, and its first steps on a circuit cross the
    box wherever an objective falls by several of its scales across it. With
    settings.trust each solve is held within that distance of its start in
    the scaled parameters and started again from its end while a parameter
    ends on the edge of that box, until it ends inside, within the
    iteration count of one solve. Without it this is one plain solve.
    """
    settings = model.settings
    maxiter = maxiter or settings.maxiter
    m = model.m
    lower = np.zeros(m) if lower is None else np.asarray(lower, dtype=float)
    upper = np.ones(m) if upper is None else np.asarray(upper, dtype=float)
    arguments = dict(objective=objective, inequality=inequality, tolerance=tolerance,
                     equality=equality, extra=extra, extra_bounds=extra_bounds)
    if not settings.trust:
        return slsqp_once(model, v0, lower=lower, upper=upper, maxiter=maxiter, **arguments)

    v = np.asarray(v0, dtype=float).copy()
    v[:m] = np.clip(v[:m], lower, upper)
    spent = 0
    edge = 1e-9
    while True:
        near_lo = np.maximum(lower, v[:m] - settings.trust)
        near_hi = np.minimum(upper, v[:m] + settings.trust)
        solve = slsqp_once(model, v, lower=near_lo, upper=near_hi, maxiter=maxiter - spent,
                           **arguments)
        spent += solve.nit
        solve.nit = spent
        if solve.message.startswith("iteration limit"):
            solve.message = f"iteration limit of {maxiter} reached"
        if solve.v is None:
            return solve
        x = solve.v[:m]
        pinned = (((x <= near_lo + edge) & (near_lo > lower + edge))
                  | ((x >= near_hi - edge) & (near_hi < upper - edge)))
        if not pinned.any():
            return solve
        if spent >= maxiter:
            solve.ok = False
            solve.message = (f"iteration limit of {maxiter} reached with the trust box "
                             "still holding the step")
            return solve
        v = solve.v


def slsqp_once(model, v0, objective, inequality, tolerance, equality=None, extra=0,
               lower=None, upper=None, extra_bounds=None, maxiter=None):
    """Minimise objective(v) over v = (x, extra variables) by SLSQP.

    objective, inequality and equality take (sample, extra values) and return
    (value, jac_x, jac_extra). Rows of inequality must end >= -tolerance.
    lower and upper narrow the box of the scaled parameters. The caller
    starts the batch count with model.begin() and sets model.view.
    """
    settings = model.settings
    maxiter = maxiter or settings.maxiter
    m = model.m
    lower = np.zeros(m) if lower is None else np.asarray(lower, dtype=float)
    upper = np.ones(m) if upper is None else np.asarray(upper, dtype=float)

    def split(v):
        return model.sample(v[:m]), v[m:]

    def joined(jac_x, jac_extra):
        return np.hstack([jac_x, jac_extra])

    def fun(v):
        value, jac_x, jac_extra = objective(*split(v))
        return value, joined(jac_x, jac_extra)

    constraints = []
    if equality is not None:
        constraints.append({"type": "eq",
                            "fun": lambda v: equality(*split(v))[0],
                            "jac": lambda v: joined(*equality(*split(v))[1:])})
    constraints.append({"type": "ineq",
                        "fun": lambda v: inequality(*split(v))[0],
                        "jac": lambda v: joined(*inequality(*split(v))[1:])})
    bounds = list(zip(lower, upper)) + list(extra_bounds or [(None, None)] * extra)

    try:
        result = minimize(fun, v0, jac=True, method="SLSQP", bounds=bounds,
                          constraints=constraints,
                          options={"maxiter": maxiter, "ftol": settings.ftol})
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error), None, maxiter, model.batches, model.points)

    counts = dict(nit=int(result.nit), nfev=model.batches, npoints=model.points,
                  multipliers=getattr(result, "multipliers", None))
    v = np.asarray(result.x, dtype=float)
    v[:m] = np.clip(v[:m], lower, upper)
    if result.status == 9:
        return Solve(False, f"iteration limit of {maxiter} reached", v, **counts)

    # Feasibility at the solution itself, never taken from the solver's word
    try:
        sample, tail = split(v)
        rows = inequality(sample, tail)[0]
        residual = equality(sample, tail)[0] if equality is not None else np.zeros(0)
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error), v, **counts)
    counts.update(nfev=model.batches, npoints=model.points)
    if not result.success:
        outside = (len(rows) and np.min(rows + tolerance) < 0) or (
            len(residual) and np.max(np.abs(residual)) > settings.tolerance)
        return Solve(False, f"SLSQP: {result.message}" + (", ending outside the feasible set"
                                                         if outside else ""),
                     v, infeasible=bool(outside), **counts)
    short = rows + tolerance
    if len(short) and np.min(short) < 0:
        worst = int(np.argmin(short))
        return Solve(False, f"infeasible: row {worst} is {rows[worst]:.3g}, "
                     f"below its tolerance {tolerance[worst]:.3g}", v, infeasible=True, **counts)
    if len(residual) and np.max(np.abs(residual)) > settings.tolerance:
        return Solve(False, f"infeasible: an equality is off by {np.max(np.abs(residual)):.3g}",
                     v, infeasible=True, **counts)
    return Solve(True, "", v, **counts)


def in_rounds(model, label, kept, v0, once, excess, rounds=None):
    """A solve on kept corners, checked at every corner and resumed.

    once(kept, v0) runs one SLSQP solve. excess(v, g, c) lists the rows and
    the scenarios of each objective that fail at the solution when every
    corner is simulated. Those join the kept set and the solve resumes from
    its solution, at most rounds times, after which it has failed with the
    corner named. Without kept corners every corner is kept from the start.
    """
    settings = model.settings
    rounds = settings.rounds if rounds is None else rounds
    transient = len(model.rules) > model.dc_rows
    if not settings.kept:
        kept = kept | model.everything()
    model.label = label
    if label in model.checkpoints:
        v0 = np.array(v0, dtype=float)
        v0[:model.m] = model.checkpoints.pop(label)
        model.journal(f"{label}: resumed from its last iterate in checkpoint.csv")
    totals = dict(nit=0, nfev=0, npoints=0)
    begun = model.vectors
    for number in range(rounds + 1):
        clock, cpu = time.monotonic(), children_cpu()
        before = model.vectors
        model.view = kept
        solve = once(kept, v0)
        model.view = None
        for key in totals:
            totals[key] += getattr(solve, key)
        corners, rows = model.describe(kept)
        found = ""
        if solve.ok:
            try:
                g, c = model.values(solve.v[:model.m], model.everything(transient))
            except EvaluationError as error:
                solve = Solve(False, f"all-corner check: {error}", solve.v, infeasible=False)
                g = c = None
            if g is not None:
                new_rows, new_scenarios = excess(solve.v, g, c)
                new_rows = [index for index in new_rows if index not in kept.rows]
                new_scenarios = [tuple(index for index in scenarios if index not in mine)
                                 if model.per_corner[objective] else ()
                                 for objective, (scenarios, mine) in enumerate(
                                     zip(new_scenarios, kept.scenarios))]
                solve.g, solve.c = g, c
                if new_rows or any(new_scenarios):
                    found = describe_excess(model, new_rows, new_scenarios)
        model.journal(f"{label} round {number}: {'ok' if solve.ok else 'failed'}"
                      f"{', adds ' + found if found else ''}; nit {solve.nit}, "
                      f"batches {solve.nfev}, vectors {model.vectors - before}, "
                      f"kept corners {' '.join(corners) or 'all'}"
                      f"{', transient ' + ' '.join(rows) if rows else ''}, "
                      f"{time.monotonic() - clock:.1f} s, {children_cpu() - cpu:.0f} s of "
                      f"simulator CPU" + (f"; {solve.message}" if solve.message else ""))
        solve.kept = kept
        for key, value in totals.items():
            setattr(solve, key, value)
        solve.vectors = model.vectors - begun
        if not solve.ok or not found:
            return solve
        if number == rounds:
            solve.ok = False
            solve.infeasible = True
            solve.message = f"after {rounds} rounds of kept corners, {found} still fails"
            return solve
        kept = model.settle(kept | Kept(tuple(new_rows), tuple(new_scenarios)))
        v0 = solve.v
    return solve


def children_cpu():
    """CPU seconds of every simulator run that has ended."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def describe_excess(model, rows, scenarios):
    names = [model.rules[index].name for index in rows[:4]]
    if len(rows) > 4:
        names.append(f"{len(rows) - 4} more rows")
    for objective, items in enumerate(scenarios):
        corners = sorted({model.corner_names[model.scenario_corner[index]]
                          for index in items} if model.corner_names else set())
        if items:
            names.append(f"{model.problem.objectives[objective].name}@{'/'.join(corners)}")
    return ", ".join(names)


# ============================================================================
# Phase one: a start moved to feasibility
# ============================================================================

def phase_one(model, x0, g, c, label="phase one"):
    """Minimise the largest scaled violation over every corner from x0.

    The epigraph variable s bounds every kept row from below, c + s >= 0,
    and stops at settings.inside row scales inside the rules, so that the
    solve that follows starts clear of them.
    """
    settings = model.settings

    def once(kept, v0):
        rows = np.array(kept.rows, dtype=int)

        def goal(sample, extra):
            return extra[0], np.zeros(model.m), np.ones(1)

        def inequality(sample, extra):
            return (sample.c[rows] + extra[0], sample.dc[rows],
                    np.ones((len(rows), 1)))

        model.begin(settings.max_batches)
        s0 = max(0.0, float(-np.min(model.sample(v0[:model.m]).c[rows])))
        return run_slsqp(model, np.append(v0[:model.m], s0), goal, inequality,
                         model.rule_tolerance[rows], extra=1,
                         extra_bounds=[(-settings.inside, None)],
                         maxiter=settings.phase_maxiter)

    def excess(v, g_all, c_all):
        return model.violations(c_all + max(0.0, v[-1])), [() for _ in range(model.n)]

    kept = model.initial(g, c)
    try:
        solve = in_rounds(model, label, kept, np.append(x0, 0.0), once, excess)
        if solve.v is None:
            return solve
        c_all = solve.c
        if c_all is None:
            _, c_all = model.values(solve.v[:model.m], model.everything())
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error))

    # Feasible at every corner is success, whatever SLSQP's own status
    worst_row = least(list(np.where(np.isfinite(c_all), c_all, np.inf)))
    solve.reached = (float(c_all[worst_row]), model.rules[worst_row].name)
    solve.ok = bool(c_all[worst_row] >= -model.rule_tolerance[worst_row])
    if not solve.ok:
        solve.message = (f"phase one ends with {model.rules[worst_row].name} at "
                         f"{c_all[worst_row] * model.rule_scale[worst_row]:.4g} "
                         f"{model.rules[worst_row].unit}".rstrip()
                         + (f" ({solve.message})" if solve.message else ""))
    return solve


# ============================================================================
# Individual minima, equation (8), with the lexicographic step
# ============================================================================

def latin_hypercube(count, dimension, seed):
    """Fixed-seed Latin hypercube in the unit box, one row a start."""
    rng = np.random.default_rng(seed)
    strata = np.array([rng.permutation(count) for _ in range(dimension)]).T
    return (strata + rng.random((count, dimension))) / count


def worst(g):
    """Worst case over corners of each minimised objective."""
    return np.nanmax(np.asarray(g), axis=0)


def least(values):
    """Index of the least value, the first among equals; None if empty."""
    best = None
    for index, value in enumerate(values):
        if best is None or value < values[best]:
            best = index
    return best


def minimise(model, objective, held, x0, previous=None, label=None):
    """Minimise the worst case of one objective with others held.

    held maps an objective index to the largest value it may take. The
    epigraph variable z carries the worst case over kept scenarios, so that
    every corner is a smooth row of its own.
    """
    settings = model.settings
    name = model.problem.objectives[objective].name
    label = label or f"minimum of {name}"
    try:
        g, c = model.values(x0)
    except EvaluationError as error:
        return Solve(False, str(error))
    kept = model.initial(g, c, previous)

    def once(kept, v0):
        chosen = kept.scenarios[objective]

        def goal(sample, extra):
            return extra[0], np.zeros(model.m), np.ones(1)

        def rows(sample, extra):
            values = [extra[0] - sample.g[list(chosen), objective], sample.c[list(kept.rows)]]
            jac_x = [-sample.dg[list(chosen), objective, :], sample.dc[list(kept.rows)]]
            jac_z = [np.ones(len(chosen)), np.zeros(len(kept.rows))]
            for index, bound in held.items():
                places = list(kept.scenarios[index])
                values.append(bound - sample.g[places, index])
                jac_x.append(-sample.dg[places, index, :])
                jac_z.append(np.zeros(len(places)))
            return np.concatenate(values), np.vstack(jac_x), np.concatenate(jac_z)[:, None]

        model.begin(settings.max_batches)
        try:
            z0 = float(np.max(model.sample(v0[:model.m]).g[list(chosen), objective]))
        except (BudgetError, EvaluationError) as error:
            return Solve(False, str(error), None, 0, model.batches, model.points)
        tolerance = np.concatenate(
            [np.full(len(chosen), settings.tolerance), model.rule_tolerance[list(kept.rows)]]
            + [np.full(len(kept.scenarios[index]), settings.tolerance) for index in held])
        return run_slsqp(model, np.append(v0[:model.m], max(z0, v0[-1])), goal, rows,
                         tolerance, extra=1)

    def excess(v, g_all, c_all):
        scenarios = [() for _ in range(model.n)]
        scenarios[objective] = tuple(np.flatnonzero(g_all[:, objective]
                                                    > v[-1] + settings.tolerance))
        for index, bound in held.items():
            scenarios[index] = tuple(np.flatnonzero(g_all[:, index] > bound + settings.tolerance))
        return model.violations(c_all), scenarios

    try:
        return in_rounds(model, label, kept, np.append(x0, -np.inf), once, excess)
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error))


def starts(model, objective):
    """The problem's own start, if it has one, then the hypercube's."""
    problem = model.problem
    found = []
    own = getattr(problem, "start", None)
    if own is not None:
        found.append(("the problem's start", problem.scale(own)))
    for number, x0 in enumerate(latin_hypercube(model.settings.starts, model.m,
                                                model.settings.seed + objective), 1):
        found.append((f"hypercube start {number}", x0))
    return found


def feasible_start(model, label, x0):
    """x0 or its phase-one result, with the least margin reached; x None if infeasible."""
    try:
        g, c = model.values(x0)
    except EvaluationError as error:
        return None, f"{label}: {error}", None
    broken = model.violations(c)
    if not len(broken):
        return x0, "", None
    model.journal(f"{label}: {len(broken)} rows violated, first "
                  f"{model.rules[broken[0]].name}; phase one")
    solve = phase_one(model, x0, g, c, f"phase one of {label}")
    reached = solve.reached
    if not solve.ok:
        return None, f"{label}: {solve.message}", reached
    return solve.v[:model.m], "", reached


def individual_minimum(model, objective):
    settings = model.settings
    name = model.problem.objectives[objective].name
    solves, reasons, reached = [], [], []
    total = dict(nfev=0, npoints=0, vectors=0)
    for label, x0 in starts(model, objective):
        before = model.vectors
        x0, reason, least_margin = feasible_start(model, f"{name}, {label}", x0)
        if least_margin is not None:
            reached.append(least_margin)
        if x0 is None:
            reasons.append(reason)
            total["vectors"] += model.vectors - before
            continue
        solve = minimise(model, objective, {}, x0, label=f"minimum of {name}, {label}")
        total["nfev"] += solve.nfev
        total["npoints"] += solve.npoints
        total["vectors"] += model.vectors - before
        if solve.ok:
            solves.append((label, solve))
        else:
            reasons.append(f"{label}: {solve.message}")
    if not solves:
        detail = ""
        if reached:
            margin, row = min(reached)
            rule = model.rules[[item.name for item in model.rules].index(row)]
            detail = (f"; the least violation reached is {row} at "
                      f"{margin * rule.scale:.4g} {rule.unit}".rstrip())
        raise FrontError(f"no start of the individual minimum of {name} is feasible: "
                         + "; ".join(reasons) + detail)

    # Lexicographic step from each feasible start in turn, best first
    ranked = sorted(solves, key=lambda item: item[1].v[model.m])
    best_value = ranked[0][1].v[model.m]
    messages = [f"{len(solves)} of {len(solves) + len(reasons)} starts feasible"] + reasons
    chosen, status = None, "weak"
    for label, solve in ranked:
        x, kept = solve.v[:model.m], solve.kept
        held = {objective: hold_bound(model, best_value)}
        failed = None
        for other in lexicographic_order(objective, model.n):
            before = model.vectors
            step = minimise(model, other, held, x, kept,
                            label=f"lexicographic step of {name} on "
                                  f"{model.problem.objectives[other].name}, from {label}")
            total["nfev"] += step.nfev
            total["npoints"] += step.npoints
            total["vectors"] += model.vectors - before
            if not step.ok:
                failed = (f"lexicographic step on {model.problem.objectives[other].name} "
                          f"from {label} failed ({step.message})")
                break
            x, kept = step.v[:model.m], step.kept
            held[other] = hold_bound(model, step.v[model.m])
        if failed is None:
            chosen, status = (x, kept), "pareto"
            break
        messages.append(failed)
    if chosen is None:
        label, solve = ranked[0]
        chosen = (solve.v[:model.m], solve.kept)
        messages.append("the lexicographic step failed from every feasible start, so this "
                        "minimum is weak and f_max may be wrong")

    before = model.vectors
    g, c = model.values(chosen[0])
    total["vectors"] += model.vectors - before
    weights = np.zeros(model.n)
    weights[objective] = 1.0
    point = Point(-1, "minimum", weights, status, "; ".join(messages), 0.0, chosen[0],
                  worst(g), ranked[0][1].nit, total["nfev"], total["npoints"],
                  total["vectors"])
    point.extra["kept"] = chosen[1]
    return point


def lexicographic_order(objective, n):
    """The other objectives, from the next one round to the one before.

    Taking them cyclically gives each minimum of a problem whose minima are
    not unique a vertex of its own, where a fixed order would send two
    minima to the same point.
    """
    return [(objective + step) % n for step in range(1, n)]


def hold_bound(model, value):
    return value + model.settings.hold * max(1.0, abs(value))


# ============================================================================
# Normalisation and quasi-normal, equations (9) to (14)
# ============================================================================

def normalisation(minima, names):
    """f_min and f_max of equations (9) and (10), from the individual minima."""
    table = np.array([point.g for point in minima])
    f_min = np.array([table[index, index] for index in range(len(minima))])
    f_max = np.max(table, axis=0)
    for index, name in enumerate(names):
        span = f_max[index] - f_min[index]
        if span <= 1e-9 * max(abs(f_min[index]), abs(f_max[index])):
            others = [names[row] for row in range(len(minima))
                      if row != index and table[row, index] <= f_min[index] + abs(span)]
            raise ConflictError(f"objectives {name} and {', '.join(others) or 'the rest'} do not "
                             f"conflict: {name} spans {span:.3g} over the individual minima, "
                             "so no front is written")
    return f_min, f_max


def hull(minima, f_min, f_max):
    """F of equation (12), one normalised individual minimum a column."""
    return np.array([(point.g - f_min) / (f_max - f_min) for point in minima]).T


def quasi_normal(F):
    """n~ = -F 1 of equation (14)."""
    normal = -F @ np.ones(F.shape[1])
    if not np.all(normal < 0):
        raise ConflictError(f"the quasi-normal {normal} has an entry that is not negative")
    return normal


def weights(n, k):
    """Evenly spread weights of equation (16), k points per dimension."""
    vectors = []
    for head in itertools.product(range(k + 1), repeat=n - 1):
        if sum(head) <= k:
            vectors.append(np.array(list(head) + [k - sum(head)], dtype=float) / k)
    return vectors


# ============================================================================
# NBI subproblem, equation (15)
# ============================================================================

def line_rows(model, sample, kept, weight, t, F, normal, f_min, f_max):
    """Slack of the kept scenarios below the quasi-normal, with gradients.

    One row for each kept scenario of each objective, objective by objective:
    (F w + t n~)_i - f^_ik(p). Without corners these are the n equalities of
    equation (15).
    """
    span = f_max - f_min
    base = F @ weight
    values, jac_x, jac_t = [], [], []
    for objective in range(model.n):
        places = list(kept.scenarios[objective])
        values.append(base[objective] + t * normal[objective]
                      - (sample.g[places, objective] - f_min[objective]) / span[objective])
        jac_x.append(-sample.dg[places, objective, :] / span[objective])
        jac_t.append(np.full(len(places), normal[objective]))
    return np.concatenate(values), np.vstack(jac_x), np.concatenate(jac_t)


def nbi_point(model, weight, F, normal, f_min, f_max, start, t0, perturb=None,
              previous=None, frozen=None):
    """Maximise t along the quasi-normal from F w.

    Without corners the equality of equation (15) is used. With corners every
    kept scenario's normalised value is bounded by the point on the
    quasi-normal. perturb = (kind, index, eps) asks rule row index (kind
    "rule") or the lower or upper bound of scaled parameter index to hold eps
    more. frozen solves on that kept set alone, with one all-corner check at
    its end and no further round.
    """
    settings = model.settings
    corners = bool(model.problem.corners)
    base = F @ weight
    shift = np.zeros(len(model.rules))
    lower, upper = np.zeros(model.m), np.ones(model.m)
    if perturb is not None:
        kind, index, eps = perturb
        if kind == "rule":
            shift[index] = eps
        elif kind == "lower":
            lower[index] = eps
        elif kind == "upper":
            upper[index] = 1.0 - eps
        else:
            raise ValueError(f"unknown perturbation {kind!r}")

    def goal(sample, extra):
        return -extra[0], np.zeros(model.m), -np.ones(1)

    def once(kept, v0):
        rows_kept = list(kept.rows)

        def line(sample, extra):
            return line_rows(model, sample, kept, weight, extra[0], F, normal, f_min, f_max)

        if corners:
            def rows(sample, extra):
                gap, jac, jac_t = line(sample, extra)
                return (np.concatenate([gap, sample.c[rows_kept] - shift[rows_kept]]),
                        np.vstack([jac, sample.dc[rows_kept]]),
                        np.concatenate([jac_t, np.zeros(len(rows_kept))])[:, None])
            equality = None
            tolerance = np.concatenate([np.full(sum(len(item) for item in kept.scenarios),
                                                settings.tolerance),
                                        model.rule_tolerance[rows_kept]])
        else:
            def rows(sample, extra):
                return (sample.c[rows_kept] - shift[rows_kept], sample.dc[rows_kept],
                        np.zeros((len(rows_kept), 1)))

            def equality(sample, extra):
                gap, jac, jac_t = line(sample, extra)
                return gap, jac, jac_t[:, None]
            tolerance = model.rule_tolerance[rows_kept]

        model.begin(settings.max_batches)
        return run_slsqp(model, v0, goal, rows, tolerance, equality, extra=1,
                         lower=lower, upper=upper)

    def excess(v, g_all, c_all):
        bound = base + v[-1] * normal
        value = (g_all - f_min[None, :]) / (f_max - f_min)[None, :]
        scenarios = [tuple(np.flatnonzero(value[:, objective]
                                          > bound[objective] + settings.tolerance))
                     if corners else () for objective in range(model.n)]
        return model.violations(c_all - shift), scenarios

    x0 = np.clip(start, lower, upper)
    before = model.vectors
    point = Point(-1, "nbi", weight, "failed")
    try:
        if frozen is not None:
            kept = frozen
        else:
            g, c = model.values(x0)
            kept = model.initial(g, c - shift, previous)
        solve = in_rounds(model, f"NBI point w = {np.round(weight, 4)}"
                          + (f", {perturb[0]} {perturb[1]} held {perturb[2]:g}"
                             if perturb else ""),
                          kept, np.append(x0, t0), once, excess,
                          rounds=0 if frozen is not None else None)
    except (BudgetError, EvaluationError) as error:
        point.message = str(error)
        point.vectors = model.vectors - before
        return point
    point.nit, point.nfev, point.npoints = solve.nit, solve.nfev, solve.npoints
    point.vectors = model.vectors - before
    point.message = solve.message
    if solve.v is not None:
        point.x = solve.v[:model.m]
    point.extra["kept"] = solve.kept
    if not solve.ok:
        return point
    point.status = "pareto"
    point.t = float(solve.v[-1])
    point.extra["multipliers"] = solve.multipliers
    point.g = worst(solve.g)
    if corners:
        bound = base + point.t * normal
        value = (solve.g - f_min[None, :]) / (f_max - f_min)[None, :]
        loose = [model.problem.objectives[index].name for index in range(model.n)
                 if np.nanmin(bound[index] - value[:, index]) > settings.slack]
        if loose:
            point.status = "weak"
            point.message = ("weakly Pareto: no corner of " + ", ".join(loose)
                             + " meets the quasi-normal")
    return point


def order(vectors):
    """Solve order running inward from the individual minima."""
    inner = [index for index, weight in enumerate(vectors) if np.max(weight) < 1.0]
    return sorted(inner, key=lambda index: (-np.max(vectors[index]), index))


def nearest(weight, solved):
    """The solved point closest in weight, the first among equals."""
    distances = [float(np.linalg.norm(point.weights - weight)) for point in solved]
    index = least(distances)
    return None if index is None else solved[index]


# ============================================================================
# Whole front
# ============================================================================

@dataclass
class Front:
    points:   list
    f_min:    np.ndarray
    f_max:    np.ndarray
    F:        np.ndarray
    normal:   np.ndarray
    warnings: list = field(default_factory=list)


def compute(problem, settings=None, done=None, record=None, model=None, analyse=None):
    """The individual minima and the NBI points of a problem.

    done holds points already in a front file, which are kept and not solved
    again. record(point) is called as soon as each point is known, and
    analyse(point, front) first for each NBI point solved here, with the
    front known so far.
    """
    settings = settings or Settings()
    model = model or Model(problem, settings)
    names = [item.name for item in problem.objectives]
    vectors = weights(model.n, settings.k)
    vertex = {int(np.argmax(weight)): index
              for index, weight in enumerate(vectors) if np.max(weight) == 1.0}
    done = {point.index: point for point in (done or [])}
    record = record or (lambda point: None)

    minima = []
    for objective in range(model.n):
        index = vertex[objective]
        if index in done:
            minima.append(done[index])
            continue
        point = individual_minimum(model, objective)
        point.index = index
        minima.append(point)
        record(point)
    warnings = [f"the minimum of {names[int(np.argmax(point.weights))]} is weak, so f_max may "
                f"be wrong: {', '.join(f'{value:.6g}' for value in model.own(point.g))}"
                for point in minima if point.status == "weak"]
    f_min, f_max = normalisation(minima, names)
    F = hull(minima, f_min, f_max)
    normal = quasi_normal(F)

    points = list(minima)
    for index in order(vectors):
        if index in done:
            points.append(done[index])
            continue
        good = [point for point in points if point.solved and point.x is not None]
        neighbour = nearest(vectors[index], good)
        point = nbi_point(model, vectors[index], F, normal, f_min, f_max,
                          neighbour.x, neighbour.t, previous=neighbour.extra.get("kept"))
        point.index = index
        points.append(point)
        if analyse is not None and point.solved:
            analyse(point, Front(points, f_min, f_max, F, normal))
        record(point)
    points.sort(key=lambda point: point.index)
    return Front(points, f_min, f_max, F, normal, warnings)
