# ----------------------------------------------------------------------------
# nbi.py      Individual minima and normal-boundary intersection
# ----------------------------------------------------------------------------

import itertools
from dataclasses import dataclass, field

import numpy as np

from lompar.model import Model, Settings, SETTING_NAMES  # noqa: F401
from lompar.problem import EvaluationError
from lompar.solve import Program, Rows, Solve, State, solve


class FrontError(RuntimeError):
    pass


class ConflictError(FrontError):
    """The individual minima give no front to normalise."""


@dataclass
class Point:
    index:     int
    kind:      str                  # minimum, nbi, weighted_sum or constraint
    weights:   np.ndarray
    status:    str                  # pareto, weak, unconverged, infeasible or failed
    message:   str = ""
    t:         float = float("nan")
    x:         np.ndarray = None    # scaled parameters
    g:         np.ndarray = None    # worst case of each objective, minimised and scaled
    jacobians: int = 0
    trials:    int = 0
    vectors:   int = 0              # vector-corners simulated, every bench
    extra:     dict = field(default_factory=dict)

    @property
    def solved(self):
        return self.status in ("pareto", "weak", "unconverged")


# ============================================================================
# Rows of a solve
# ============================================================================

def stack(parts, m, extra):
    """Rows from (base, jac_x, jac_e, tol, corner, equality, ids, anywhere) parts."""
    if not parts:
        empty = np.zeros(0)
        return Rows(empty, np.zeros((0, m)), np.zeros((0, extra)), empty,
                    np.zeros(0, dtype=int), np.zeros(0, dtype=bool), [], np.zeros(0, dtype=bool))
    columns = list(zip(*parts))
    return Rows(np.concatenate(columns[0]), np.vstack(columns[1]), np.vstack(columns[2]),
                np.concatenate(columns[3]), np.concatenate(columns[4]).astype(int),
                np.concatenate(columns[5]).astype(bool),
                [item for ids in columns[6] for item in ids],
                np.concatenate(columns[7]).astype(bool))


def rule_rows(model, sample, transient, extra, shift=None, slope_e=None):
    """Every DC rule row and the solution rows that have joined.

    slope_e gives every row the same slope in the extra variables, none by
    default.
    """
    chosen = np.array(list(range(model.dc_rows)) + sorted(transient), dtype=int)
    base = sample.c[chosen] - (0.0 if shift is None else shift[chosen])
    count = len(chosen)
    jac_e = np.zeros((count, extra)) if slope_e is None else np.tile(slope_e, (count, 1))
    return (base, sample.dc[chosen], jac_e,
            model.rule_tolerance[chosen], model.row_corner[chosen], np.zeros(count, bool),
            [("rule", int(index)) for index in chosen], np.zeros(count, bool))


def scenarios_of(model, sample, objective):
    """Scenarios of an objective that enter a solve.

    An objective that no corner changes takes the pieces of one corner,
    the first with a Jacobian.
    """
    if model.per_corner[objective] or not model.corner_names:
        return np.arange(model.scenarios)
    corner = min(sample.corners) if sample.corners else 0
    return np.flatnonzero(model.scenario_corner == corner)


def objective_rows(model, sample, objective, offset, slope_e, kind, scale=1.0,
                   equality=False):
    """offset + slope_e @ e - g_k / scale >= 0 over the objective's scenarios.

    An epigraph row, a held bound or a quasi-normal row.
    """
    places = scenarios_of(model, sample, objective)
    count = len(places)
    base = offset - sample.g[places, objective] / scale
    anywhere = not model.per_corner[objective] and bool(model.corner_names)
    ids = [(kind, objective, int(place % model.pieces) if anywhere else int(place))
           for place in places]
    return (base, -sample.dg[places, objective, :] / scale, np.tile(slope_e, (count, 1)),
            np.full(count, model.settings.tolerance), model.scenario_corner[places],
            np.full(count, equality), ids, np.full(count, anywhere))


def late_rows(model):
    """A check of the solution rows at every corner, or None without them."""
    if len(model.rules) == model.dc_rows:
        return None

    def late(sample, e):
        _, c = model.values(sample.x, transient=True)
        return [int(index) for index in model.violations(c) if index >= model.dc_rows]
    return late


def solve_point(model, program, start):
    try:
        return solve(model, program, start)
    except EvaluationError as error:
        return Solve(False, str(error))


# ============================================================================
# Phase one: a start moved to feasibility
# ============================================================================

def phase_one(model, x0, label="phase one"):
    """Minimise the largest scaled violation over every corner from x0.

    s bounds every row from below, c + s >= 0, and aims settings.inside
    row scales inside the rules.
    """
    settings = model.settings

    def rows(sample, transient):
        return stack([rule_rows(model, sample, transient, 1, slope_e=np.ones(1))], model.m, 1)

    _, c = model.values(x0)
    s0 = max(0.0, float(-np.nanmin(c[:model.dc_rows])))
    program = Program(label, 1, np.ones(1), rows, [(-settings.inside, None)],
                      jacobians=settings.phase_jacobians, phase=True)
    result = solve_point(model, program, State(x0, np.array([s0])))
    if result.x is not None:
        _, c = model.values(result.x)
        finite = np.where(np.isfinite(c), c, np.inf)
        index = least(list(finite[:model.dc_rows]))
        result.reached = (float(c[index]), model.rules[index].name)
        if not result.ok:
            result.message = (f"phase one ends with {model.rules[index].name} at "
                              f"{c[index] * model.rule_scale[index]:.4g} "
                              f"{model.rules[index].unit}".rstrip()
                              + f" ({result.message})")
    return result


# ============================================================================
# Individual minima, equation (8), with the lexicographic step
# ============================================================================

def latin_hypercube(count, dimension, seed):
    """Fixed-seed Latin hypercube in the unit box, one row a start."""
    rng = np.random.default_rng(seed)
    strata = np.array([rng.permutation(count) for _ in range(dimension)]).T
    return (strata + rng.random((count, dimension))) / count


def perturbed(x0, count, seed):
    """Fixed-seed moves of x0 by 1% to 3% of the box in every parameter."""
    rng = np.random.default_rng(seed)
    found = []
    for _ in range(count):
        move = rng.uniform(0.01, 0.03, len(x0)) * rng.choice([-1.0, 1.0], len(x0))
        x = x0 + move
        outside = (x < 0.0) | (x > 1.0)
        x[outside] = x0[outside] - move[outside]
        found.append(np.clip(x, 0.0, 1.0))
    return found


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


def minimise(model, objective, held, start, label=None, transient=()):
    """Minimise the worst case of one objective with others held.

    held maps an objective index to the largest value it may take. The
    epigraph variable z carries the worst case over the scenarios, so that
    every corner is a smooth row of its own. start is a State whose e may
    be empty, in which case z starts at the worst case.
    """
    name = model.problem.objectives[objective].name
    label = label or f"minimum of {name}"

    def rows(sample, transient):
        parts = [objective_rows(model, sample, objective, 0.0, np.ones(1), "objective")]
        for index, bound in held.items():
            parts.append(objective_rows(model, sample, index, bound, np.zeros(1), "held"))
        parts.append(rule_rows(model, sample, transient, 1))
        return stack(parts, model.m, 1)

    try:
        g, _ = model.values(start.x)
    except EvaluationError as error:
        return Solve(False, str(error))
    z0 = float(np.max(g[:, objective]))
    e0 = np.array([max(z0, start.e[0]) if start.e is not None and len(start.e) else z0])
    program = Program(label, 1, np.ones(1), rows, transient=set(transient),
                      late=late_rows(model))
    return solve_point(model, program, State(start.x, e0, start.radius, start.B, start.corners))


def starts(model, objective):
    """The problem's own start and its perturbations, or the hypercube's."""
    problem = model.problem
    settings = model.settings
    own = getattr(problem, "start", None)
    if own is not None:
        x0 = problem.scale(own)
        found = [("the problem's start", x0)]
        for number, x in enumerate(perturbed(x0, settings.starts - 1,
                                             settings.seed + objective), 1):
            found.append((f"perturbed start {number}", x))
        return found
    return [(f"hypercube start {number}", x0) for number, x0 in enumerate(
        latin_hypercube(settings.starts, model.m, settings.seed + objective), 1)]


def feasible_start(model, label, x0):
    """x0 or its phase-one result, with the least margin reached; x None if infeasible."""
    try:
        _, c = model.values(x0)
    except EvaluationError as error:
        return None, f"{label}: {error}", None
    broken = model.violations(c)
    if not len(broken):
        return x0, "", None
    model.journal(f"{label}: {len(broken)} rows violated, first "
                  f"{model.rules[broken[0]].name}; phase one")
    result = phase_one(model, x0, f"phase one of {label}")
    if not result.ok:
        return None, f"{label}: {result.message}", result.reached
    return result.x, "", result.reached


def individual_minimum(model, objective):
    name = model.problem.objectives[objective].name
    solves, reasons, reached = [], [], []
    total = dict(jacobians=0, trials=0, vectors=0)

    def count(result, before):
        total["jacobians"] += result.jacobians
        total["trials"] += result.trials
        total["vectors"] += model.vectors - before

    for label, x0 in starts(model, objective):
        before = model.vectors
        x0, reason, least_margin = feasible_start(model, f"{name}, {label}", x0)
        if least_margin is not None:
            reached.append(least_margin)
        if x0 is None:
            reasons.append(reason)
            total["vectors"] += model.vectors - before
            continue
        result = minimise(model, objective, {}, State(x0, np.zeros(0)),
                          label=f"minimum of {name}, {label}")
        count(result, before)
        if result.ok:
            solves.append((label, result))
        else:
            reasons.append(f"{label}: {result.message}")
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
    ranked = sorted(solves, key=lambda item: item[1].e[0])
    best_value = ranked[0][1].e[0]
    messages = [f"{len(solves)} of {len(solves) + len(reasons)} starts feasible"] + reasons
    chosen, status = None, "weak"
    for label, result in ranked:
        state, transient, last = result.state, result.transient, result
        held = {objective: hold_bound(model, best_value)}
        failed = None
        for other in lexicographic_order(objective, model.n):
            before = model.vectors
            begin = State(state.x, np.zeros(0), state.radius, state.B, state.corners)
            step = minimise(model, other, held, begin,
                            f"lexicographic step of {name} on "
                            f"{model.problem.objectives[other].name}, from {label}", transient)
            count(step, before)
            if not step.ok:
                failed = (f"lexicographic step on {model.problem.objectives[other].name} "
                          f"from {label} failed ({step.message})")
                break
            state, transient, last = step.state, step.transient, step
            held[other] = hold_bound(model, step.e[0])
        if failed is None:
            chosen, status = (state, transient, last, result), "pareto"
            break
        messages.append(failed)
    if chosen is None:
        label, result = ranked[0]
        chosen = (result.state, result.transient, result, result)
        messages.append("the lexicographic step failed from every feasible start, so this "
                        "minimum is weak and f_max may be wrong")

    before = model.vectors
    g, _ = model.values(chosen[0].x)
    total["vectors"] += model.vectors - before
    weights = np.zeros(model.n)
    weights[objective] = 1.0
    point = Point(-1, "minimum", weights, status, "; ".join(messages), 0.0, chosen[0].x,
                  worst(g), total["jacobians"], total["trials"], total["vectors"])
    point.extra["state"] = chosen[0]
    point.extra["transient"] = set(chosen[1] or ())
    point.extra["solve"] = chosen[2]
    point.extra["own_solve"] = chosen[3]
    return point


def crossed(model, point):
    """The point moved across every interior edge that holds it at a cost.

    An edge bound keeps an iterate on its own side, because a difference
    across a model bin edge means nothing. Where the edge's multiplier says
    the objective would fall past it, the size is set just beyond the edge
    (by the problem's edge guard) for a new solve. Returns x and the names
    of the sizes moved.
    """
    from lompar import sensitivity
    point = sensitivity.at_own_solve(point)
    _, lower_values, upper_values, _ = sensitivity.multipliers(model, point)
    x = np.array(point.x, dtype=float)
    moved = []
    for index, (side, edge, _) in sorted((point.extra["solve"].edges or {}).items()):
        multiplier = lower_values[index] if side == "lower" else upper_values[index]
        if multiplier <= 0:
            continue
        below, above = next(item[1:] for item in model.edges[index] if item[0] == edge)
        x[index] = below if side == "lower" else above
        moved.append(f"{model.problem.parameters[index].name} past {edge:g}")
    return x, moved


def minimum_from(model, objective, x0, label, transient=()):
    """A minimum of one objective from x0, with phase one first where needed."""
    before = model.vectors
    start, reason, _ = feasible_start(model, label, x0)
    if start is None:
        point = Point(-1, "minimum", np.eye(model.n)[objective], "infeasible", reason)
        point.vectors = model.vectors - before
        return point
    result = minimise(model, objective, {}, State(start, np.zeros(0)), label=label,
                      transient=transient)
    point = Point(-1, "minimum", np.eye(model.n)[objective], "failed", result.message)
    point.jacobians, point.trials = result.jacobians, result.trials
    if result.ok:
        g, _ = model.values(result.x)
        point.status, point.x, point.g = "pareto", result.x, worst(g)
    point.vectors = model.vectors - before
    point.extra.update(state=result.state, transient=set(result.transient or ()),
                       solve=result, own_solve=result)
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

def nbi_point(model, weight, F, normal, f_min, f_max, start, perturb=None, transient=(),
              label=None):
    """Maximise t along the quasi-normal from F w.

    start is a State holding x and t. Without corners the equality of
    equation (15) is used. With corners every scenario's normalised value
    is bounded by the point on the quasi-normal. perturb = (kind, index,
    eps) asks rule row index (kind "rule") or the lower or upper bound of
    scaled parameter index to hold eps more.
    """
    settings = model.settings
    corners = bool(model.problem.corners)
    base = F @ weight
    span = f_max - f_min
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

    def rows(sample, transient):
        parts = [objective_rows(model, sample, objective,
                                base[objective] + f_min[objective] / span[objective],
                                np.array([normal[objective]]), "line", span[objective],
                                equality=not corners)
                 for objective in range(model.n)]
        parts.append(rule_rows(model, sample, transient, 1, shift))
        return stack(parts, model.m, 1)

    label = label or (f"NBI point w = {np.round(weight, 4)}"
                      + (f", {perturb[0]} {perturb[1]} held {perturb[2]:g}" if perturb else ""))
    program = Program(label, 1, -np.ones(1), rows, lower=lower, upper=upper,
                      transient=set(transient), late=late_rows(model))
    before = model.vectors
    point = Point(-1, "nbi", weight, "failed")
    x0 = np.clip(start.x, lower, upper)
    result = solve_point(model, program, State(x0, np.atleast_1d(start.e).astype(float),
                                               start.radius, start.B, start.corners))
    point.jacobians, point.trials = result.jacobians, result.trials
    point.vectors = model.vectors - before
    point.message = result.message
    if result.x is not None:
        point.x = result.x
    point.extra["state"] = result.state
    point.extra["transient"] = set(result.transient or ())
    point.extra["solve"] = result
    if not result.ok:
        return point
    point.status = "pareto"
    point.t = float(result.e[0])
    g, _ = model.values(result.x)
    point.g = worst(g)
    if corners:
        bound = base + point.t * normal
        value = (g - f_min[None, :]) / span[None, :]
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


def warm_start(point, settings=None):
    """x, t, trust radius, quasi-Newton matrix and Jacobian corners of a solved point.

    A radius that shrank at the end of the neighbour's solve is raised to
    the first radius, because the next point lies a weight step away.
    """
    state = point.extra.get("state")
    t = np.array([point.t if np.isfinite(point.t) else 0.0])
    if state is None:
        return State(point.x, t)
    radius = state.radius
    if settings is not None and radius is not None:
        radius = max(radius, settings.radius)
    return State(point.x, t, radius, state.B, state.corners)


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
    if len(problem.objectives) < 2:
        raise FrontError(f"a front needs at least two objectives, got "
                         f"{len(problem.objectives)}; `lompar minimum` solves one")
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
                          warm_start(neighbour, settings),
                          transient=neighbour.extra.get("transient", ()))
        point.index = index
        points.append(point)
        if analyse is not None and point.solved:
            analyse(point, Front(points, f_min, f_max, F, normal))
        record(point)
    points.sort(key=lambda point: point.index)
    return Front(points, f_min, f_max, F, normal, warnings)
