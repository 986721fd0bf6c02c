# ----------------------------------------------------------------------------
# baselines.py      Weighted-sum and constraint-method fronts
# ----------------------------------------------------------------------------

import itertools

import numpy as np

from lompar.nbi import (BudgetError, Point, Solve, least, order, run_slsqp, weights,
                        worst)
from lompar.problem import EvaluationError


def scalarised(model, weight, ceiling, f_min, f_max, x0):
    """Minimise sum w_i z_i over (x, z), z_i above every corner of f^_i.

    ceiling maps an objective index to the largest normalised value it may
    take. Both baselines are this one subproblem: the weighted sum of
    equation (6) has no ceiling, and the constraint method of equation (7)
    puts all weight on the first objective.
    """
    n, m = model.n, model.m
    scenarios = model.problem.scenarios
    span = f_max - f_min

    def goal(sample, extra):
        return float(weight @ extra), np.zeros(m), np.asarray(weight, dtype=float)

    def rows(sample, extra):
        value = (sample.g - f_min) / span
        slope = sample.dg / span[None, :, None]
        values = [(extra[None, :] - value).ravel(), sample.c]
        jac_x = [-slope.reshape(-1, m), sample.dc]
        jac_z = [np.tile(np.eye(n), (scenarios, 1)), np.zeros((len(sample.c), n))]
        for index, bound in ceiling.items():
            values.append(bound - value[:, index])
            jac_x.append(-slope[:, index, :])
            jac_z.append(np.zeros((scenarios, n)))
        return np.concatenate(values), np.vstack(jac_x), np.vstack(jac_z)

    model.begin(model.settings.max_batches)
    try:
        z0 = worst((model.sample(x0).g - f_min) / span)
    except (BudgetError, EvaluationError) as error:
        return Solve(False, str(error), None, 0, model.batches, model.points)
    tolerance = np.concatenate([np.full(scenarios * n, model.settings.tolerance),
                                model.rule_tolerance,
                                np.full(scenarios * len(ceiling), model.settings.tolerance)])
    return run_slsqp(model, np.append(x0, z0), goal, rows, tolerance, extra=n)


def to_point(model, kind, index, weight, solve):
    point = Point(index, kind, np.asarray(weight, dtype=float),
                  "pareto" if solve.ok else ("infeasible" if solve.infeasible else "failed"),
                  solve.message, nit=solve.nit, nfev=solve.nfev, npoints=solve.npoints)
    if solve.v is not None:
        point.x = solve.v[:model.m]
    if solve.ok:
        point.g = worst(model.sample(point.x).g)
    return point


def weighted_sum(model, front):
    """Equation (6) on the normalised objectives, with NBI's weights."""
    vectors = weights(model.n, model.settings.k)
    minima = [point for point in front.points if point.kind == "minimum"]
    points = list(minima)
    for index in order(vectors):
        good = [point for point in points if point.status == "pareto"]
        start = good[least([float(np.linalg.norm(point.weights - vectors[index]))
                            for point in good])]
        solve = scalarised(model, vectors[index], {}, front.f_min, front.f_max, start.x)
        points.append(to_point(model, "weighted_sum", index, vectors[index], solve))
    points.sort(key=lambda point: point.index)
    return points


def constraint_method(model, front):
    """Equation (7): f1 minimised, the others held below k - 1 even bounds each.

    The weight columns carry the bound of each held objective as a fraction
    of its range, and none for the first objective.
    """
    k = model.settings.k
    minima = [point for point in front.points if point.kind == "minimum"]
    places = {id(point): (point.g - front.f_min) / (front.f_max - front.f_min)
              for point in minima}
    grid = list(itertools.product(range(k - 1, 0, -1), repeat=model.n - 1))
    points, solved = list(minima), list(minima)
    first = len(weights(model.n, k))
    for number, steps in enumerate(grid):
        fractions = np.array(steps, dtype=float) / k
        start = solved[least([float(np.linalg.norm(places[id(point)][1:] - fractions))
                              for point in solved])]
        ceiling = {index + 1: fraction for index, fraction in enumerate(fractions)}
        weight = np.zeros(model.n)
        weight[0] = 1.0
        solve = scalarised(model, weight, ceiling, front.f_min, front.f_max, start.x)
        point = to_point(model, "constraint", first + number,
                         np.concatenate([[np.nan], fractions]), solve)
        if point.status == "infeasible":
            point.message = (f"bound {', '.join(f'{value:.3f}' for value in fractions)} of the "
                             f"range is infeasible ({solve.message})")
        points.append(point)
        if point.status == "pareto":
            places[id(point)] = (point.g - front.f_min) / (front.f_max - front.f_min)
            solved.append(point)
    return points
