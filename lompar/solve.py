# ----------------------------------------------------------------------------
# solve.py      Trust-region steps on linearised rows
# ----------------------------------------------------------------------------

import time
from dataclasses import dataclass, field

import numpy as np
from scipy import sparse
from scipy.optimize import linprog, minimize

from lompar.model import children_cpu
from lompar.problem import EvaluationError

ACCEPT = 0.1            # least ratio of actual to predicted merit decrease
EXPAND = 0.75           # ratio above which a step to the box's edge doubles r
PHASE_PROGRESS = 0.9    # phase one ends infeasible above this violation ratio


@dataclass
class Rows:
    """Rows of one solve at a sample, linear in the extra variables.

    A row's value is base + jac_e @ e, and its slope in the scaled
    parameters jac_x (nan where the sample has no Jacobian at its corner).
    ids name each row for the multipliers and the quasi-Newton update.
    """
    base:     np.ndarray
    jac_x:    np.ndarray
    jac_e:    np.ndarray
    tol:      np.ndarray
    corner:   np.ndarray
    equality: np.ndarray
    ids:      list
    anywhere: np.ndarray = None   # same at every corner, so it picks no corner

    def values(self, e):
        return self.base + self.jac_e @ e

    @property
    def known(self):
        return np.all(np.isfinite(self.jac_x), axis=1)


@dataclass
class Program:
    """One solve: minimise cost @ e over (x, e) with rows(sample, transient) >= 0."""
    label:        str
    extra:        int
    cost:         np.ndarray
    rows:         object
    extra_bounds: list = None
    lower:        np.ndarray = None
    upper:        np.ndarray = None
    transient:    set = field(default_factory=set)
    jacobians:    int = None
    phase:        bool = False
    late:         object = None   # (sample, e) -> solution rows that fail there


@dataclass
class State:
    """Where a solve stands: its warm start for the next."""
    x:       np.ndarray
    e:       np.ndarray
    radius:  float = None
    B:       np.ndarray = None
    corners: tuple = ()


@dataclass
class Solve:
    ok:          bool
    message:     str
    x:           np.ndarray = None
    e:           np.ndarray = None
    state:       State = None
    jacobians:   int = 0
    trials:      int = 0
    vectors:     int = 0
    infeasible:  bool = False
    multipliers: np.ndarray = None     # of the last model's rows, SciPy's sign
    ids:         list = None
    gradients:   np.ndarray = None     # of those rows over (x, e)
    values:      np.ndarray = None
    cost:        np.ndarray = None
    edges:       dict = None           # parameter: (side, edge in own units, scaled bound)
    reached:     tuple = None          # phase one: least scaled margin and its row
    spread:      list = None           # corners of each Jacobian
    transient:   set = None            # solution rows that joined


# ============================================================================
# Model step
# ============================================================================

def linear(rows, keep, d, e):
    return rows.base[keep] + rows.jac_x[keep] @ d + rows.jac_e[keep] @ e


def model_step(rows, keep, e0, B, lower, upper, extra_bounds, cost, shift=None):
    """The step of the quadratic model inside the box lower <= d <= upper.

    Rows in keep are linearised. When they have no point inside the box,
    the least sum of violations is found first (a linear program), and the
    step takes the best objective with no row worse than there. Returns
    (d, e, multipliers, relaxed).
    """
    m, extra = len(lower), len(e0)
    base = rows.base[keep] + (0.0 if shift is None else shift)
    jac = np.hstack([rows.jac_x[keep], rows.jac_e[keep]])
    equality = rows.equality[keep]
    bounds = list(zip(lower, upper)) + list(extra_bounds)

    def solve(slack):
        def fun(v):
            d = v[:m]
            return float(cost @ v[m:] + 0.5 * d @ B @ d), np.concatenate([B @ d, cost])

        constraints = []
        if equality.any():
            constraints.append({"type": "eq",
                                "fun": lambda v: base[equality] + jac[equality] @ v,
                                "jac": lambda v: jac[equality]})
        if (~equality).any():
            constraints.append({"type": "ineq",
                                "fun": lambda v: base[~equality] + jac[~equality] @ v + slack,
                                "jac": lambda v: jac[~equality]})
        start = np.concatenate([np.clip(np.zeros(m), lower, upper), e0])
        return minimize(fun, start, jac=True, method="SLSQP", bounds=bounds,
                        constraints=constraints, options={"maxiter": 500, "ftol": 1e-12})

    def short(result, slack):
        value = base + jac @ result.x
        return max([0.0] + list(-(value[~equality] + slack)) + list(np.abs(value[equality])))

    # SLSQP can end without success at a point that holds every row, for
    # example on a flat objective, so the rows judge its step
    result = solve(0.0)
    if short(result, 0.0) <= 1e-9:
        return result.x[:m], result.x[m:], multipliers(result, len(base)), False

    # Least sum of violations, each row with its own slack; an equality row
    # bounds its slack from both sides
    count = len(base)
    unequal = np.flatnonzero(~equality)
    same = np.flatnonzero(equality)
    width = m + extra
    slacks = len(unequal) + len(same)
    objective = np.concatenate([np.zeros(width), np.ones(slacks)])
    both = np.repeat(same, 2)
    signs = np.tile([1.0, -1.0], len(same))
    lines = np.vstack([-jac[unequal], signs[:, None] * jac[both]])
    values = np.concatenate([base[unequal], -signs * base[both]])
    columns = np.concatenate([np.arange(len(unequal)), len(unequal) + np.repeat(
        np.arange(len(same)), 2)])
    selector = sparse.csr_matrix((-np.ones(len(columns)), (np.arange(len(columns)), columns)),
                                 shape=(len(columns), slacks))
    matrix = sparse.hstack([sparse.csr_matrix(lines), selector], format="csr")
    least = linprog(objective, A_ub=matrix, b_ub=values,
                    bounds=bounds + [(0.0, None)] * slacks, method="highs")
    if least.status != 0:
        return np.zeros(m), np.asarray(e0, dtype=float), None, True
    slack = np.zeros(count)
    slack[unequal] = least.x[width:width + len(unequal)] * (1 + 1e-9) + 1e-12
    if not equality.any():
        result = solve(slack[~equality])
        if short(result, slack[~equality]) <= 1e-9:
            return result.x[:m], result.x[m:], multipliers(result, count), True
    return least.x[:m], least.x[m:width], None, True


def multipliers(result, count):
    values = getattr(result, "multipliers", None)
    if values is None or len(values) != count:
        return None
    return np.asarray(values, dtype=float)


# ============================================================================
# Merit
# ============================================================================

def merit(rows, e, cost, weight):
    """Objective plus weight times every scaled row violation.

    Violations within a row's tolerance count as well, because a merit
    that ignored them would rate a step that mends such a row as no gain.
    """
    value = rows.values(e)
    excess = np.where(rows.equality, np.abs(value), -value)
    excess = np.where(np.isfinite(excess), excess, 0.0)
    return float(cost @ e + weight * np.sum(np.maximum(excess, 0.0)))


def phase_stalled(previous, now):
    """True when a Jacobian cut the largest violation by less than a tenth."""
    return previous is not None and now > PHASE_PROGRESS * previous


def merit_weight(multipliers):
    """Twice the model's largest multiplier, at least 1."""
    if multipliers is None or not len(multipliers):
        return 1.0
    return max(1.0, 2.0 * float(np.max(np.abs(multipliers))))


def model_merit(rows, keep, d, e, cost, weight, B):
    value = linear(rows, keep, d, e)
    equality = rows.equality[keep]
    excess = np.where(equality, np.abs(value), -value)
    return float(cost @ e + 0.5 * d @ B @ d + weight * np.sum(np.maximum(excess, 0.0)))


def beyond_tolerance(rows, e):
    """How far each row lies past its tolerance, nan where not simulated."""
    value = rows.values(e)
    return np.where(rows.equality, np.abs(value) - rows.tol, -value - rows.tol)


def largest_violation(rows, e):
    excess = beyond_tolerance(rows, e)
    excess = excess[np.isfinite(excess)]
    return float(max(0.0, np.max(excess))) if len(excess) else 0.0


def worst_row(rows, e):
    excess = beyond_tolerance(rows, e)
    return int(np.argmax(np.where(np.isfinite(excess), excess, -np.inf)))


# ============================================================================
# Corners of a Jacobian
# ============================================================================

def near_corners(model, rows, e):
    """Corners of every row within the margin of its limit, at least one.

    A row that is the same at every corner picks none. Without a near row
    the least row's corner stands in.
    """
    if not model.corner_names:
        return set()
    if model.settings.every_corner:
        return set(range(model.corner_count))
    value = rows.values(e)
    chooses = rows.corner >= 0
    if rows.anywhere is not None:
        chooses &= ~rows.anywhere
    limit = np.where(rows.equality, np.inf, model.settings.margin)
    corners = set(rows.corner[chooses & (value <= limit)].tolist())
    if not corners:
        finite = np.where(chooses & np.isfinite(value), value, np.inf)
        corners = {int(rows.corner[int(np.argmin(finite))])} if np.isfinite(
            np.min(finite, initial=np.inf)) else {0}
    return corners


# ============================================================================
# Edges
# ============================================================================

def scaled_edges(problem):
    """(edge, scaled low guard, scaled high guard) of each parameter's interior edges."""
    guard = float(getattr(problem, "edge_guard", 0.0))
    middle = problem.unscale(np.full(len(problem.parameters), 0.5))
    found = []
    for index, edges in enumerate(problem.interior_edges()):
        items = []
        for edge in edges:
            below, above = middle.copy(), middle.copy()
            below[index], above[index] = edge - guard, edge + guard
            items.append((float(edge), float(problem.scale(below)[index]),
                          float(problem.scale(above)[index])))
        found.append(items)
    return found


def edge_bounds(edges, x, radius, lower, upper, sides=None):
    """The box of a step, kept on its own side of every edge within reach.

    sides remembers the side of each edge that has held the solve, so that
    an iterate that stops on the edge itself stays on the side it came from.
    """
    lower, upper = lower.copy(), upper.copy()
    sides = {} if sides is None else sides
    held = {}
    for index, items in enumerate(edges):
        for edge, below, above in items:
            if below - radius <= x[index] <= above + radius:
                middle = 0.5 * (below + above)
                side = sides.setdefault((index, edge),
                                        "below" if x[index] <= middle else "above")
                if side == "below":
                    bound = max(below, x[index])
                    if bound < upper[index]:
                        upper[index] = bound
                        held[index] = ("upper", edge, bound)
                else:
                    bound = min(above, x[index])
                    if bound > lower[index]:
                        lower[index] = bound
                        held[index] = ("lower", edge, bound)
    return lower, upper, held


# ============================================================================
# Quasi-Newton term
# ============================================================================

def bfgs(B, s, y):
    """Damped BFGS update of B from step s and slope change y."""
    sy = float(s @ y)
    if not np.any(B):
        if sy <= 1e-12 * max(1e-300, float(s @ s)):
            return B
        B = (float(y @ y) / sy) * np.eye(len(s))
    Bs = B @ s
    sBs = float(s @ Bs)
    if sBs <= 0:
        return B
    if sy < 0.2 * sBs:
        theta = 0.8 * sBs / (sBs - sy)
        y = theta * y + (1 - theta) * Bs
        sy = float(s @ y)
    return B + np.outer(y, y) / sy - np.outer(Bs, Bs) / sBs


# ============================================================================
# One solve
# ============================================================================

def solve(model, program, start):
    """A trust-region solve of program from start (a State).

    Every iterate and trial point is simulated at every corner, and a
    Jacobian is formed at the corners whose rows lie near their limits.
    A trial point that fails to simulate is a rejected step, and only a
    start that fails to simulate fails the solve.
    """
    settings = model.settings
    m = model.m
    limit = program.jacobians or settings.jacobians
    lower = np.zeros(m) if program.lower is None else np.asarray(program.lower, dtype=float)
    upper = np.ones(m) if program.upper is None else np.asarray(program.upper, dtype=float)
    extra_bounds = program.extra_bounds or [(None, None)] * program.extra
    cost = np.asarray(program.cost, dtype=float)
    if model.edges is None:
        model.edges = scaled_edges(model.problem)
    transient = set(program.transient)

    resumed = model.checkpoints.pop(program.label, None)
    if resumed is not None:
        start = resumed
        model.journal(f"{program.label}: resumed from its last iterate in the checkpoint")
    x = np.clip(np.asarray(start.x, dtype=float), lower, upper)
    e = np.asarray(start.e, dtype=float).copy()
    radius = start.radius or settings.radius
    B = np.zeros((m, m)) if start.B is None else np.array(start.B, dtype=float)
    hint = set(start.corners or ())

    noise = float(np.max(model.row_noise, initial=0.0))
    clock, cpu, begun = time.monotonic(), children_cpu(), model.vectors
    result = Solve(False, "", spread=[])
    sample = None

    def finish(ok, message, infeasible=False):
        result.ok, result.message, result.infeasible = ok, message, infeasible
        result.x, result.e, result.transient = x, e, transient
        result.state = State(x.copy(), e.copy(), radius, B.copy(),
                             tuple(sorted(sample.corners)) if sample is not None else ())
        result.vectors = model.vectors - begun
        model.journal(f"{program.label}: {'ended' if ok else 'failed'} after "
                      f"{result.jacobians} Jacobians and {result.trials} trial points, "
                      f"{result.vectors} vector-corners, Jacobian corners "
                      f"{' '.join(str(item) for item in result.spread) or 'none'}, "
                      f"{time.monotonic() - clock:.1f} s, {children_cpu() - cpu:.0f} s of "
                      f"simulator CPU" + (f"; {message}" if message else ""))
        return result

    try:
        sample = model.point(x, transient)
    except EvaluationError as error:
        return finish(False, f"the start fails to simulate: {error}")
    rows = program.rows(sample, transient)
    e = np.where(np.isfinite(e), e, 0.0)
    previous = None           # x, multipliers and row slopes of the last iterate
    violation = None
    rounds = 0
    history = []              # objective at each feasible Jacobian
    sides = {}                # side of each interior edge that holds the solve

    def shortfall(rows, e):
        """Largest violation of the rows; phase one's own variable left out."""
        return largest_violation(rows, np.zeros_like(e) if program.phase else e)

    while True:
        # Jacobian at the iterate
        if result.jacobians >= limit:
            return finish(False, f"Jacobian limit of {limit} reached", shortfall(rows, e) > 0)
        model.jacobian(sample, near_corners(model, rows, e) | hint)
        hint = set()
        result.jacobians += 1
        result.spread.append(len(sample.corners) if model.corner_names else "all")
        rows = program.rows(sample, transient)
        keep = rows.known
        now = shortfall(rows, e)

        # Three Jacobians that gain less than the least decrease between them,
        # as at a kink of a row, end the solve once the rows hold
        history.append(float(cost @ e) if now <= 0 else np.inf)
        stalled = len(history) > 3 and history[-4] - history[-1] < settings.decrease
        where = (f"{len(sample.corners)} corners ({' '.join(model.corner_list(sample.corners))})"
                 if model.corner_names else "the point")
        model.journal(f"{program.label}: Jacobian {result.jacobians} at {where}, radius "
                      f"{radius:.4g}, objective {cost @ e:.6g}, largest violation {now:.4g}")

        # Phase one gives up when a Jacobian gains less than a tenth
        if program.phase:
            if now <= 0.0:
                return finish(True, "")
            if phase_stalled(violation, now):
                return finish(False, f"phase one stalled with {rows.ids[worst_row(rows, e)]} "
                              f"violated by {now:.4g}", True)
            violation = now

        # Quasi-Newton term from the last step
        if previous is not None:
            old_x, lam, old_slopes = previous
            positions = {key: index for index, key in enumerate(rows.ids)}
            now_slope, then_slope = np.zeros(m), np.zeros(m)
            for key, value in lam.items():
                index = positions.get(key)
                if value != 0.0 and index is not None and keep[index]:
                    now_slope -= value * rows.jac_x[index]
                    then_slope -= value * old_slopes[key]
            B = bfgs(B, x - old_x, now_slope - then_slope)

        # Steps at this Jacobian until one is accepted
        while True:
            step_lower, step_upper, held = edge_bounds(model.edges, x, radius,
                                                       np.maximum(lower, x - radius),
                                                       np.minimum(upper, x + radius), sides)
            box = (step_lower - x, step_upper - x)
            d, e_new, lam, relaxed = model_step(rows, keep, e, B, *box, extra_bounds, cost)
            weight = merit_weight(lam)
            predicted = (model_merit(rows, keep, np.zeros(m), e, cost, weight, B)
                         - model_merit(rows, keep, d, e_new, cost, weight, B))

            # A step that mends a row but predicts no decrease raises the weight
            mends = (model_merit(rows, keep, d, e_new, 0 * cost, 1.0, 0 * B)
                     < model_merit(rows, keep, np.zeros(m), e, 0 * cost, 1.0, 0 * B))
            while predicted <= 0 and weight < 1e6 and mends:
                weight *= 10.0
                predicted = (model_merit(rows, keep, np.zeros(m), e, cost, weight, B)
                             - model_merit(rows, keep, d, e_new, cost, weight, B))
            length = float(np.max(np.abs(d))) if m else 0.0
            result.multipliers = lam if lam is not None else np.zeros(int(np.sum(keep)))
            result.ids = [rows.ids[index] for index in np.flatnonzero(keep)]
            result.gradients = np.hstack([rows.jac_x[keep], rows.jac_e[keep]])
            result.values = rows.values(e)[keep]
            result.cost = np.concatenate([np.zeros(m), cost])
            result.edges = held

            # End of the solve, once every row holds; an iterate short of a
            # row keeps stepping while the model still offers a decrease
            short = shortfall(rows, e)
            still = length < 1e-9 and np.max(np.abs(e_new - e), initial=0.0) < 1e-12
            if short > 0 and (predicted <= 0 or still):
                return finish(False, f"the solve ends with {rows.ids[worst_row(rows, e)]} "
                              f"violated by {short:.4g}", True)
            # Below the rows' noise a decrease cannot be told from the noise, so
            # it ends the solve unless the step still moves a binding row by more
            # than its tolerance
            moves = np.abs(linear(rows, keep, d, e_new) - rows.values(e)[keep])
            binding = result.multipliers > 1e-3 * np.max(np.abs(result.multipliers), initial=0.0)
            steady = not np.any(binding & (moves > rows.tol[keep]))
            settled = length < settings.xtol or predicted < settings.decrease or (
                predicted < weight * noise and steady) or stalled
            if short <= 0 and settled and (lam is None or length >= 0.99 * radius):
                # Multipliers at the end from a model with the first radius, because
                # a shrunk box that holds the step leaves the rows' multipliers to
                # the box
                wide_lower, wide_upper, _ = edge_bounds(model.edges, x, settings.radius,
                                                        np.maximum(lower, x - settings.radius),
                                                        np.minimum(upper, x + settings.radius),
                                                        dict(sides))
                _, _, lam_end, _ = model_step(rows, keep, e, B, wide_lower - x, wide_upper - x,
                                              extra_bounds, cost)
                if lam_end is not None:
                    result.multipliers = lam_end
            if short <= 0 and settled:
                late = program.late(sample, e) if program.late is not None else []
                late = [index for index in late if index not in transient]
                if late and rounds < settings.rounds:
                    rounds += 1
                    transient |= set(late)
                    model.journal(f"{program.label}: solution rows join, "
                                  + ", ".join(model.rules[index].name for index in late[:4])
                                  + (f" and {len(late) - 4} more" if len(late) > 4 else ""))
                    sample = model.point(x, transient)
                    rows = program.rows(sample, transient)
                    previous = None
                    accepted = None
                    break
                if late:
                    return finish(False, f"after {rounds} rounds the solution row "
                                  f"{model.rules[late[0]].name} still fails", True)
                return finish(True, "")
            if result.trials >= settings.trials:
                return finish(False, f"trial point limit of {settings.trials} reached",
                              short > 0)

            # Trial point at every corner
            accepted, trial = trial_point(model, program, transient, rows, keep, x, e, d, e_new,
                                          cost, weight, B, predicted, box, extra_bounds, result)
            if accepted:
                break
            radius = 0.5 * min(radius, max(length, settings.xtol))
            joined = set()
            if trial is not None and model.corner_names:
                joined = near_corners(model, trial, e_new) - sample.corners
            if joined:
                model.jacobian(sample, joined)
                rows = program.rows(sample, transient)
                keep = rows.known
                model.journal(f"{program.label}: corners {' '.join(model.corner_list(joined))} "
                              "join the Jacobian")

        if accepted is None:
            continue

        # The accepted trial point is the next iterate. A good step that
        # stopped inside the box means the quadratic term holds the steps
        # back, so it is halved.
        new_sample, d_taken, e_taken, ratio = accepted
        if ratio > EXPAND and float(np.max(np.abs(d_taken))) >= 0.99 * radius:
            radius = min(2.0 * radius, settings.radius_cap)
        elif ratio > EXPAND and abs(ratio - 1.0) < 0.25 and np.any(B):
            B = 0.5 * B
            model.journal(f"{program.label}: a step inside the box with ratio {ratio:.3g}, "
                          "so the quadratic term halves")
        if np.any(result.multipliers):
            lam = dict(zip(result.ids, result.multipliers))
            slopes = {key: rows.jac_x[index] for index, key in enumerate(rows.ids)
                      if key in lam}
            previous = (x.copy(), lam, slopes)
        x, e, sample = new_sample.x.copy(), e_taken, new_sample
        rows = program.rows(sample, transient)
        model.saved(program.label, State(x.copy(), e.copy(), radius, B.copy(),
                                         tuple(sorted(sample.corners))))


def trial_point(model, program, transient, rows, keep, x, e, d, e_new, cost, weight, B,
                predicted, box, extra_bounds, result):
    """((sample, d, e, ratio) or None, trial rows), with one second-order correction."""
    before = merit(rows, e, cost, weight)
    trial_rows = None
    for attempt in range(2):
        if result.trials >= model.settings.trials:
            return None, trial_rows
        result.trials += 1
        try:
            sample = model.point(np.clip(x + d, 0.0, 1.0), transient)
        except EvaluationError as error:
            model.journal(f"{program.label}: trial point {result.trials} fails to simulate, "
                          f"so the step is rejected ({error})")
            return None, trial_rows
        trial_rows = program.rows(sample, transient)
        # Declared noise on the rows widens both sides of the ratio, so that a
        # step below the noise is judged by the model rather than by the noise
        slack = 2.0 * weight * float(np.max(model.row_noise, initial=0.0))
        actual = before - merit(trial_rows, e_new, cost, weight)
        ratio = (actual + slack) / (predicted + slack) if predicted + slack > 0 else -np.inf
        if ratio >= ACCEPT:
            return (sample, d, e_new, ratio), trial_rows
        model.journal(f"{program.label}: trial point {result.trials} rejected, ratio "
                      f"{ratio:.3g}")
        if attempt == 1:
            break

        # Second-order correction: each row shifted by its curvature along d
        shift = trial_rows.values(e_new)[keep] - linear(rows, keep, d, e_new)
        shift = np.where(np.isfinite(shift), shift, 0.0)
        d2, e2, _, _ = model_step(rows, keep, e, B, *box, extra_bounds, cost, shift)
        if np.max(np.abs(d2 - d), initial=0.0) < 1e-12:
            break
        model.journal(f"{program.label}: second-order correction of trial point "
                      f"{result.trials}")
        d, e_new = d2, e2
    return None, trial_rows
