# ----------------------------------------------------------------------------
# test_nbi.py      Optimiser core on the analytic fronts
# ----------------------------------------------------------------------------

import csv
import numpy as np
import pytest

from conftest import CASES
from lompar import analytic, cli, front, nbi
from lompar.problem import EvaluationError

NBI = CASES / "nbi"
FRONTS = ["convex", "nonconvex", "two_corner"]


@pytest.fixture(scope="module")
def fronts():
    """Each analytic case solved once with the default settings."""
    results = {}
    for name in FRONTS:
        problem = analytic.load(NBI / f"{name}.toml")
        results[name] = (problem, nbi.compute(problem))
    return results


# ============================================================================
# Known fronts
# ============================================================================

@pytest.mark.parametrize("name", FRONTS)
def test_points_on_known_front(fronts, name):
    problem, result = fronts[name]
    model = nbi.Model(problem, nbi.Settings())
    assert len(result.points) == 7
    for point in result.points:
        assert point.status == "pareto", point.message
        distance = analytic.front_distance(problem.front, model.own(point.g),
                                           model.own(result.f_min), model.own(result.f_max))
        assert distance < 1e-4, f"point {point.index} is {distance:.2e} from the front"


@pytest.mark.parametrize("name", FRONTS)
def test_quasi_normal_two_objectives(fronts, name):
    _, result = fronts[name]
    assert np.allclose(result.normal, [-1.0, -1.0], atol=1e-12)
    assert np.allclose(np.diag(result.F), 0.0, atol=1e-12)


@pytest.mark.parametrize("name", FRONTS)
def test_points_spread_along_front(fronts, name):
    """Inner points run from the minimum of f2 to that of f1 in weight order."""
    _, result = fronts[name]
    f1 = [point.g[0] for point in result.points]
    assert all(a > b for a, b in zip(f1, f1[1:]))


def test_nonconvex_points_beyond_hull(fronts):
    """NBI reaches the bulge, where the front lies beyond the hull (t < 0)."""
    _, result = fronts["nonconvex"]
    bulge = [point for point in result.points if point.kind == "nbi" and point.g[0] < 0.45]
    assert bulge and all(point.t < -0.01 for point in bulge)


def test_two_corner_active_corners(fronts):
    """circle@b holds the front below f1 = 0.4 and circle@a above."""
    problem, result = fronts["two_corner"]
    for point in result.points:
        sample = problem.evaluate(problem.unscale(point.x[None, :]))
        rows = dict(zip([rule.name for rule in problem.rules], sample.rules[0]))
        active = "circle@b" if point.g[0] < 0.4 - 1e-6 else "circle@a"
        if abs(point.g[0] - 0.4) > 1e-6:
            assert abs(rows[active]) < 1e-6, (point.index, rows)


# ============================================================================
# Weights, hull and quasi-normal
# ============================================================================

def test_weights_three_objectives():
    expected = [(a, b, 4 - a - b) for a in range(5) for b in range(5 - a)]
    got = [tuple(np.round(weight * 4).astype(int)) for weight in nbi.weights(3, 4)]
    assert len(got) == 15
    assert sorted(got) == sorted(expected)
    assert all(abs(weight.sum() - 1.0) < 1e-12 for weight in nbi.weights(3, 4))


def test_weights_two_objectives():
    got = nbi.weights(2, 6)
    assert np.allclose(got, [(j / 6, 1 - j / 6) for j in range(7)], rtol=0, atol=1e-15)


def test_quasi_normal_three_objectives():
    F = np.array([[0.0, 1.0, 0.5], [0.8, 0.0, 1.0], [1.0, 0.3, 0.0]])
    assert np.allclose(nbi.quasi_normal(F), [-1.5, -1.8, -1.3])


def test_quasi_normal_refuses_nonnegative_entry():
    F = np.array([[0.0, 0.0], [1.0, 0.0]])
    with pytest.raises(nbi.FrontError, match="not negative"):
        nbi.quasi_normal(F)


def test_order_runs_inward():
    vectors = nbi.weights(2, 6)
    assert nbi.order(vectors) == [1, 5, 2, 4, 3]


# ============================================================================
# Pickers of a least, worst or greatest value, both orders
# ============================================================================

@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 1), ([1.0, 3.0, 2.0], 0),
                                           ([2.0, 3.0, 1.0], 2), ([1.0, 1.0], 0)])
def test_least(values, index):
    assert nbi.least(values) == index


def test_least_of_nothing():
    assert nbi.least([]) is None


def test_worst_over_corners_both_orders():
    assert list(nbi.worst([[1.0, 5.0], [2.0, 4.0]])) == [2.0, 5.0]
    assert list(nbi.worst([[2.0, 4.0], [1.0, 5.0]])) == [2.0, 5.0]


def minimum(g):
    return nbi.Point(0, "minimum", None, "pareto", g=np.array(g))


def test_normalisation_greatest_both_orders():
    f_min, f_max = nbi.normalisation([minimum([0.0, 3.0]), minimum([2.0, 1.0])], ["a", "b"])
    assert list(f_min) == [0.0, 1.0] and list(f_max) == [2.0, 3.0]
    f_min, f_max = nbi.normalisation([minimum([1.0, 5.0]), minimum([4.0, 2.0])], ["a", "b"])
    assert list(f_min) == [1.0, 2.0] and list(f_max) == [4.0, 5.0]


def test_normalisation_just_past_degenerate_limit():
    nbi.normalisation([minimum([1.0, 2.0 + 3e-9]), minimum([1.0 + 2e-9, 2.0])], ["a", "b"])
    with pytest.raises(nbi.FrontError, match="a and b do not conflict"):
        nbi.normalisation([minimum([1.0, 2.0 + 3e-9]), minimum([1.0 + 0.5e-9, 2.0])], ["a", "b"])


def test_nearest_both_orders():
    near = nbi.Point(1, "nbi", np.array([0.5, 0.5]), "pareto")
    far = nbi.Point(2, "nbi", np.array([1.0, 0.0]), "pareto")
    weight = np.array([0.6, 0.4])
    assert nbi.nearest(weight, [near, far]) is near
    assert nbi.nearest(weight, [far, near]) is near
    assert nbi.nearest(weight, []) is None


# ============================================================================
# Failure paths
# ============================================================================

def test_degenerate_stops_and_writes_nothing(tmp_path, capsys):
    code = cli.main(["front", str(NBI / "degenerate.toml"), "--out", str(tmp_path)])
    assert code == 1
    message = capsys.readouterr().err
    assert "f1 and f2 do not conflict" in message or "f2 and f1 do not conflict" in message
    assert not (tmp_path / "front.csv").exists()
    assert not (tmp_path / "front.png").exists()


def test_all_starts_infeasible():
    problem = analytic.load(NBI / "infeasible.toml")
    with pytest.raises(nbi.FrontError) as error:
        nbi.compute(problem, nbi.Settings(starts=3))
    text = str(error.value)
    assert "no start of the individual minimum of f1" in text
    assert "start 1:" in text and "start 3:" in text
    assert "phase one ends with" in text
    assert "the least violation reached is" in text


class Failing:
    """Wraps a problem so that evaluation fails on chosen calls or points."""

    def __init__(self, problem, calls=(), window=None):
        self.inner = problem
        self.calls = set(calls)
        self.window = window
        self.count = 0
        self.vectors = 0

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def evaluate(self, points, corners=None):
        self.count += 1
        self.vectors += len(points)
        if self.count in self.calls:
            raise EvaluationError(f"simulator failed on call {self.count}")
        if self.window is not None:
            lo, hi = self.window
            if np.any((points[:, 0] > lo) & (points[:, 0] < hi)):
                raise EvaluationError("no convergence inside the window")
        return self.inner.evaluate(points)


def test_failed_start_retried_from_next():
    problem = Failing(analytic.load(NBI / "convex.toml"), calls=[1])
    model = nbi.Model(problem, nbi.Settings())
    point = nbi.individual_minimum(model, 0)
    assert point.status == "pareto"
    assert "7 of 8 starts feasible" in point.message
    assert "start 1: simulator failed on call 1" in point.message
    assert abs(point.g[0]) < 1e-6


def test_failed_point_recorded_and_sweep_goes_on():
    """A point whose solution cannot be simulated is recorded, and the rest are solved."""
    convex = analytic.load(NBI / "convex.toml")
    minima = [point for point in nbi.compute(convex).points if point.kind == "minimum"]
    problem = Failing(convex, window=(0.25, 0.33))
    written = []
    result = nbi.compute(problem, nbi.Settings(), done=minima, record=written.append)
    statuses = {point.index: point.status for point in result.points}
    assert statuses[3] == "failed"
    assert [statuses[index] for index in (1, 2, 4, 5)] == ["pareto"] * 4
    failed = next(point for point in result.points if point.index == 3)
    assert failed.message
    assert sorted(point.index for point in written) == [1, 2, 3, 4, 5]


def test_trial_point_that_fails_to_simulate_is_a_rejected_step():
    """W4: a failing trial point halves the radius, and the point is still solved.

    The third evaluation from a warm start is the first trial point, after
    the start and its Jacobian.
    """
    convex = analytic.load(NBI / "convex.toml")
    result = nbi.compute(convex)
    point = next(item for item in result.points if item.index == 3)
    start = next(item for item in result.points if item.index == 2)
    problem = Failing(convex, calls=[3])
    model = nbi.Model(problem, nbi.Settings())
    lines = []
    model.journal = lines.append
    again = nbi.nbi_point(model, point.weights, result.F, result.normal, result.f_min,
                          result.f_max, nbi.warm_start(start))
    assert any("trial point 1 fails to simulate, so the step is rejected" in line
               for line in lines)
    assert again.status == "pareto", again.message
    assert np.allclose(again.g, point.g, atol=1e-6)


def test_start_that_fails_to_simulate_fails_the_point():
    convex = analytic.load(NBI / "convex.toml")
    result = nbi.compute(convex)
    start = next(item for item in result.points if item.index == 2)
    f1 = start.g[0]
    problem = Failing(convex, window=(f1 - 0.01, f1 + 0.01))
    again = nbi.nbi_point(nbi.Model(problem, nbi.Settings()), start.weights, result.F,
                          result.normal, result.f_min, result.f_max, nbi.warm_start(start))
    assert again.status == "failed"
    assert "the start fails to simulate: no convergence inside the window" in again.message


def test_jacobian_limit_recorded():
    convex = analytic.load(NBI / "convex.toml")
    minima = [point for point in nbi.compute(convex).points if point.kind == "minimum"]
    result = nbi.compute(convex, nbi.Settings(jacobians=1), done=minima)
    inner = [point for point in result.points if point.kind == "nbi"]
    assert len(inner) == 5
    assert all(point.status == "failed" for point in inner)
    assert all(point.message == "Jacobian limit of 1 reached" for point in inner)
    assert all(point.jacobians == 1 for point in inner)


def test_trial_limit_recorded():
    convex = analytic.load(NBI / "convex.toml")
    minima = [point for point in nbi.compute(convex).points if point.kind == "minimum"]
    result = nbi.compute(convex, nbi.Settings(trials=1), done=minima)
    inner = [point for point in result.points if point.kind == "nbi"]
    assert all(point.status == "failed" for point in inner)
    assert all(point.message == "trial point limit of 1 reached" for point in inner)
    assert all(point.trials == 1 for point in inner)


def test_lone_point_jacobian_limit_just_past():
    """A solve that needs N Jacobians passes with a limit of N and fails with N - 1."""
    convex = analytic.load(NBI / "convex.toml")
    result = nbi.compute(convex)
    point = next(point for point in result.points if point.index == 3)
    start = nbi.warm_start(next(item for item in result.points if item.index == 2))
    free = nbi.nbi_point(nbi.Model(convex, nbi.Settings()), point.weights, result.F,
                         result.normal, result.f_min, result.f_max, start)
    needed = free.jacobians
    assert needed >= 2
    settings = nbi.Settings(jacobians=needed)
    again = nbi.nbi_point(nbi.Model(convex, settings), point.weights, result.F, result.normal,
                          result.f_min, result.f_max, start)
    assert again.status == "pareto" and again.jacobians == needed
    settings = nbi.Settings(jacobians=needed - 1)
    short = nbi.nbi_point(nbi.Model(convex, settings), point.weights, result.F, result.normal,
                          result.f_min, result.f_max, start)
    assert short.status == "failed" and "Jacobian limit" in short.message


# ============================================================================
# Front file and resume
# ============================================================================

def test_cli_writes_front_and_plot(tmp_path, capsys):
    assert cli.main(["front", "--out", str(tmp_path)]) == 0
    rows = list(csv.DictReader((tmp_path / "front.csv").open()))
    assert len(rows) == 7
    assert (tmp_path / "front.png").stat().st_size > 1000
    assert "largest distance from the known front" in capsys.readouterr().out


def test_resume_skips_points_in_file(tmp_path):
    problem = analytic.load(NBI / "convex.toml")
    out = tmp_path / "front.csv"
    model = nbi.Model(problem, nbi.Settings())
    full = nbi.compute(problem, record=front.Writer(out, problem, model))
    lines = out.read_text().splitlines()
    assert len(lines) == 8

    # Keep the header, both minima and the first two NBI points
    out.write_text("\n".join(lines[:5]) + "\n")
    kept = front.read(out, problem, model)
    counting = Failing(problem)
    resumed = nbi.compute(counting, done=kept,
                          record=front.Writer(out, problem, model, resume=True))
    assert len(out.read_text().splitlines()) == 8
    solved_again = sum(point.vectors for point in resumed.points
                       if point.index not in {item.index for item in kept})
    assert counting.vectors == solved_again
    for a, b in zip(full.points, resumed.points):
        assert a.index == b.index
        assert np.allclose(a.g, b.g, atol=1e-7)


def test_resume_through_cli(tmp_path, capsys):
    assert cli.main(["front", "--out", str(tmp_path)]) == 0
    first = (tmp_path / "front.csv").read_text()
    assert cli.main(["front", "--out", str(tmp_path), "--resume"]) == 0
    assert (tmp_path / "front.csv").read_text() == first


def field(index, value):
    """Change one field of the first point's line."""
    def change(lines):
        cells = lines[1].split(",")
        cells[index] = value
        return lines[:1] + [",".join(cells)] + lines[2:]
    return change


GARBLED = [
    ("header",  lambda lines: ["point,kind,w_f1"] + lines[1:], "header"),
    ("fields",  lambda lines: lines + ["9,nbi,0.5"], "fields"),
    ("number",  field(5, "x1"), "not a number"),
    ("kind",    field(1, "maximum"), "kind"),
    ("status",  field(9, "fine"), "status"),
    ("count",   field(10, "3.5"), "whole numbers"),
    ("twice",   lambda lines: lines + [lines[1]], "twice"),
    ("missing", field(5, ""), "lacks a value"),
]


@pytest.mark.parametrize("name, change, words", GARBLED, ids=[item[0] for item in GARBLED])
def test_garbled_front_file(tmp_path, fronts, name, change, words):
    problem, result = fronts["convex"]
    model = nbi.Model(problem, nbi.Settings())
    out = tmp_path / "front.csv"
    writer = front.Writer(out, problem, model)
    for point in result.points:
        writer(point)
    lines = out.read_text().splitlines()
    out.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(nbi.FrontError, match=words):
        front.read(out, problem, model)


def test_missing_front_file(tmp_path):
    problem = analytic.load(NBI / "convex.toml")
    with pytest.raises(nbi.FrontError, match="no such front file"):
        front.read(tmp_path / "front.csv", problem, nbi.Model(problem, nbi.Settings()))


# ============================================================================
# Evaluation errors are never read as values
# ============================================================================

def test_non_finite_value_is_an_error():
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings())
    problem.rule_formulas = [analytic.Formula("sqrt(p1 - 5)", ["p1", "p2"], "test")]
    with pytest.raises(EvaluationError, match="not finite"):
        model.point(np.array([0.5, 0.5]))


def test_wrong_shape_is_an_error():
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings())
    original = problem.evaluate

    def short(points):
        evaluation = original(points)
        evaluation.rules = evaluation.rules[:-1]
        return evaluation

    problem.evaluate = short
    with pytest.raises(EvaluationError, match="shape"):
        model.point(np.array([0.5, 0.5]))
