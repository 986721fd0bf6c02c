# ----------------------------------------------------------------------------
# nbi.py      Individual minima and normal-boundary intersection
# ----------------------------------------------------------------------------

import itertools
from collections import OrderedDict
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import minimize

from lompar.problem import EvaluationError, checked


class FrontError(RuntimeError):
    pass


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

    @property
    def tolerance(self):
        return 10 * self.ftol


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
    extra:   dict = field(default_factory=dict)

    @property
    def solved(self):
        return self.status in ("pareto", "weak", "unconverged")


# ============================================================================
# Scaled model with batched forward differences
# ============================================================================

@dataclass
class Sample:
    x:  np.ndarray
    g:  np.ndarray     # (corners, n) minimised objectives over their scales
    c:  np.ndarray     # (rows,) rules over their scales
    dg: np.ndarray     # (corners, n, m)
    dc: np.ndarray     # (rows, m)


class Model:
    def __init__(self, problem, settings):
        self.problem = problem
        self.settings = settings
        self.m = len(problem.parameters)
        self.n = len(problem.objectives)
        self.sign = np.array([item.sign for item in problem.objectives])
        self.objective_scale = np.array([item.scale for item in problem.objectives])
        self.rule_scale = np.array([item.scale for item in problem.rules])
        noise = np.array([item.noise for item in problem.rules]) / self.rule_scale
        self.rule_tolerance = np.maximum(settings.tolerance, noise)
        self.cache = OrderedDict()
        self.limit = None
        self.batches = 0
        self.points = 0

    def begin(self, limit):
        self.limit = limit
        self.batches = 0
        self.points = 0

    def sample(self, x):
        x = np.clip(np.asarray(x, dtype=float), 0.0, 1.0)
        key = x.tobytes()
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
        points = self.problem.unscale(scaled)
        evaluation = checked(self.problem, points, self.problem.evaluate(points))
        self.batches += 1
        self.points += len(points)

        g = evaluation.objectives * (self.sign / self.objective_scale)
        c = evaluation.rules / self.rule_scale
        dg = np.moveaxis((g[1:] - g[0]) / steps[:, None, None], 0, -1)
        dc = ((c[1:] - c[0]) / steps[:, None]).T
        sample = Sample(x, g[0], c[0], dg, dc)
        self.cache[key] = sample
        if len(self.cache) > 8:
            self.cache.popitem(last=False)
        return sample

    def own(self, g):
        """Objectives in their own units and sense."""
        return np.asarray(g) * self.objective_scale * self.sign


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


def run_slsqp(model, v0, objective, inequality, tolerance, equality=None, extra=0,
              lower=None, upper=None):
    """Minimise objective(v) over v = (x, extra variables) by SLSQP.

    objective, inequality and equality take (sample, extra values) and return
    (value, jac_x, jac_extra). Rows of inequality must end >= -tolerance.
    lower and upper narrow the box of the scaled parameters. The caller
    starts the batch count with model.begin().
    """
    settings = model.settings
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
    bounds = list(zip(lower, upper)) + [(None, None)] * extra

    try:
        result = minimize(fun, v0, jac=True, method="SLSQP", bounds=bounds,
                          constraints=constraints,
                          options={"maxiter": settings.maxiter, "ftol": settings.ftol})
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error), None, settings.maxiter, model.batches, model.points)

    counts = dict(nit=int(result.nit), nfev=model.batches, npoints=model.points,
                  multipliers=getattr(result, "multipliers", None))
    v = np.asarray(result.x, dtype=float)
    v[:m] = np.clip(v[:m], lower, upper)
    if result.status == 9:
        return Solve(False, f"iteration limit of {settings.maxiter} reached", v, **counts)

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
    return np.max(np.asarray(g), axis=0)


def least(values):
    """Index of the least value, the first among equals; None if empty."""
    best = None
    for index, value in enumerate(values):
        if best is None or value < values[best]:
            best = index
    return best


def minimise(model, objective, held, x0):
    """Minimise the worst case of one objective with others held.

    held maps an objective index to the largest value it may take. The
    epigraph variable z carries the worst case over corners, so that every
    corner is a smooth row of its own.
    """
    scenarios = model.problem.scenarios

    def goal(sample, extra):
        return extra[0], np.zeros(model.m), np.ones(1)

    def rows(sample, extra):
        values = [extra[0] - sample.g[:, objective], sample.c]
        jac_x = [-sample.dg[:, objective, :], sample.dc]
        jac_z = [np.ones(scenarios), np.zeros(len(sample.c))]
        for index, bound in held.items():
            values.append(bound - sample.g[:, index])
            jac_x.append(-sample.dg[:, index, :])
            jac_z.append(np.zeros(scenarios))
        return np.concatenate(values), np.vstack(jac_x), np.concatenate(jac_z)[:, None]

    model.begin(model.settings.max_batches)
    try:
        z0 = float(np.max(model.sample(x0).g[:, objective]))
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error), None, 0, model.batches, model.points)
    tolerance = np.concatenate([np.full(scenarios, model.settings.tolerance),
                                model.rule_tolerance,
                                np.full(scenarios * len(held), model.settings.tolerance)])
    return run_slsqp(model, np.append(x0, z0), goal, rows, tolerance, extra=1)


def individual_minimum(model, objective):
    settings = model.settings
    starts = latin_hypercube(settings.starts, model.m, settings.seed + objective)
    solves, reasons = [], []
    for number, x0 in enumerate(starts, 1):
        solve = minimise(model, objective, {}, x0)
        if solve.ok:
            solves.append(solve)
        else:
            reasons.append(f"start {number}: {solve.message}")
    name = model.problem.objectives[objective].name
    if not solves:
        raise FrontError(f"no start of the individual minimum of {name} is feasible: "
                         + "; ".join(reasons))
    best = solves[least([solve.v[-1] for solve in solves])]
    total_batches = sum(solve.nfev for solve in solves)
    total_points = sum(solve.npoints for solve in solves)
    x = best.v[:model.m]

    # Lexicographic step: the others in turn, this one held at its minimum
    held = {objective: hold_bound(model, best.v[-1])}
    messages = [f"{len(solves)} of {len(starts)} starts feasible"] + reasons
    for other in range(model.n):
        if other == objective:
            continue
        step = minimise(model, other, held, x)
        total_batches += step.nfev
        total_points += step.npoints
        if not step.ok:
            messages.append(f"lexicographic step on {model.problem.objectives[other].name} "
                            f"failed ({step.message}); the plain minimum is kept")
            break
        x = step.v[:model.m]
        held[other] = hold_bound(model, step.v[-1])

    model.begin(None)
    sample = model.sample(x)
    total_batches += model.batches
    total_points += model.points
    weights = np.zeros(model.n)
    weights[objective] = 1.0
    return Point(-1, "minimum", weights, "pareto", "; ".join(messages), 0.0, x,
                 worst(sample.g), best.nit, total_batches, total_points)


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
            raise FrontError(f"objectives {name} and {', '.join(others) or 'the rest'} do not "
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
        raise FrontError(f"the quasi-normal {normal} has an entry that is not negative")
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

def nbi_point(model, weight, F, normal, f_min, f_max, start, t0, perturb=None):
    """Maximise t along the quasi-normal from F w.

    Without corners the equality of equation (15) is used. With corners every
    corner's normalised value is bounded by the point on the quasi-normal.
    perturb = (kind, index, eps) asks rule row index (kind "rule") or the
    lower or upper bound of scaled parameter index to hold eps more.
    """
    span = f_max - f_min
    base = F @ weight
    corners = model.problem.corners
    shift = np.zeros(len(model.problem.rules))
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

    def normalised(sample):
        return (sample.g - f_min) / span, sample.dg / span[None, :, None]

    def line(sample, extra):
        value, slope = normalised(sample)
        gap = (base + extra[0] * normal)[None, :] - value
        return gap, -slope

    if corners:
        def rows(sample, extra):
            gap, jac = line(sample, extra)
            jac_t = np.tile(normal, len(corners))
            return (np.concatenate([gap.ravel(), sample.c - shift]),
                    np.vstack([jac.reshape(-1, model.m), sample.dc]),
                    np.concatenate([jac_t, np.zeros(len(sample.c))])[:, None])
        equality = None
        tolerance = np.concatenate([np.full(model.n * len(corners), model.settings.tolerance),
                                    model.rule_tolerance])
    else:
        def rows(sample, extra):
            return sample.c - shift, sample.dc, np.zeros((len(sample.c), 1))

        def equality(sample, extra):
            gap, jac = line(sample, extra)
            return gap[0], jac[0], normal[:, None]
        tolerance = model.rule_tolerance

    model.begin(model.settings.max_batches)
    x0 = np.clip(start, lower, upper)
    solve = run_slsqp(model, np.append(x0, t0), goal, rows, tolerance, equality, extra=1,
                      lower=lower, upper=upper)
    point = Point(-1, "nbi", weight, "pareto" if solve.ok else "failed", solve.message,
                  nit=solve.nit, nfev=solve.nfev, npoints=solve.npoints)
    point.extra["start"] = (np.array(start), float(t0))
    if solve.v is not None:
        point.x = solve.v[:model.m]
    if not solve.ok:
        return point
    point.t = float(solve.v[-1])
    point.extra["multipliers"] = solve.multipliers
    sample = model.sample(point.x)
    point.g = worst(sample.g)
    if corners:
        gap, _ = line(sample, solve.v[model.m:])
        loose = [model.problem.objectives[index].name
                 for index in range(model.n) if np.min(gap[:, index]) > model.settings.slack]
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
    points: list
    f_min:  np.ndarray
    f_max:  np.ndarray
    F:      np.ndarray
    normal: np.ndarray


def compute(problem, settings=None, done=None, record=None):
    """The individual minima and the NBI points of a problem.

    done holds points already in a front file, which are kept and not solved
    again. record(point) is called as soon as each point is known.
    """
    settings = settings or Settings()
    model = Model(problem, settings)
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
    f_min, f_max = normalisation(minima, names)
    F = hull(minima, f_min, f_max)
    normal = quasi_normal(F)
    for point in minima:
        if point.index not in done:
            record(point)

    points = list(minima)
    for index in order(vectors):
        if index in done:
            points.append(done[index])
            continue
        good = [point for point in points if point.solved and point.x is not None]
        neighbour = nearest(vectors[index], good)
        point = nbi_point(model, vectors[index], F, normal, f_min, f_max,
                          neighbour.x, neighbour.t)
        point.index = index
        points.append(point)
        record(point)
    points.sort(key=lambda point: point.index)
    return Front(points, f_min, f_max, F, normal)
