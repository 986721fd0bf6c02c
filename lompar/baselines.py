# ----------------------------------------------------------------------------
# baselines.py      Weighted-sum and constraint-method fronts
# ----------------------------------------------------------------------------

import itertools

import numpy as np

from lompar.nbi import (Point, least, objective_rows, order, rule_rows, solve_point, stack,
                        weights, worst)
from lompar.problem import EvaluationError
from lompar.solve import Program, Solve, State


def scalarised(model, weight, ceiling, f_min, f_max, x0):
    """Minimise sum w_i z_i over (x, z), z_i above every corner of f^_i.

    ceiling maps an objective index to the largest normalised value it may
    take. Both baselines are this one subproblem: the weighted sum of
    equation (6) has no ceiling, and the constraint method of equation (7)
    puts all weight on the first objective.
    """
    n = model.n
    span = f_max - f_min

    def rows(sample, transient):
        parts = []
        for index in range(n):
            slope = np.zeros(n)
            slope[index] = 1.0
            parts.append(objective_rows(model, sample, index, f_min[index] / span[index],
                                        slope, "objective", span[index]))
        for index, bound in ceiling.items():
            parts.append(objective_rows(model, sample, index,
                                        bound + f_min[index] / span[index], np.zeros(n),
                                        "held", span[index]))
        parts.append(rule_rows(model, sample, transient, n))
        return stack(parts, model.m, n)

    try:
        g, _ = model.values(x0)
    except EvaluationError as error:
        return Solve(False, str(error))
    z0 = worst((g - f_min) / span)
    label = "weighted sum" if not ceiling else "constraint method"
    program = Program(f"{label} w = {np.round(weight, 4)}", n, np.asarray(weight, dtype=float),
                      rows)
    return solve_point(model, program, State(x0, z0))


def to_point(model, kind, index, weight, solve):
    point = Point(index, kind, np.asarray(weight, dtype=float),
                  "pareto" if solve.ok else ("infeasible" if solve.infeasible else "failed"),
                  solve.message, jacobians=solve.jacobians, trials=solve.trials,
                  vectors=solve.vectors)
    if solve.x is not None:
        point.x = solve.x
    if solve.ok:
        point.g = worst(model.values(point.x)[0])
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
