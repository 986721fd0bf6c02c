# ----------------------------------------------------------------------------
# test_sensitivity.py      Active rules, sensitivities, baselines, spacing
# ----------------------------------------------------------------------------

import hashlib
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES
from lompar import analytic, baselines, cli, front, nbi, sensitivity, spacing

NBI = CASES / "nbi"
CASES_WITH_RULES = ["convex", "nonconvex", "two_corner", "knee", "bound"]


class Noisy:
    """A case with uniform noise on every rule, the same at the same point.

    The rules declare the noise as measured, and the forward step is that of
    a circuit problem, so that the noise does not swamp the gradients.
    """

    def __init__(self, problem, level, step=1e-3):
        self.inner = problem
        self.level = level
        self.rules = [replace(rule, noise=level) for rule in problem.rules]
        self.step = step

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def evaluate(self, points, corners=None):
        evaluation = self.inner.evaluate(points, corners)
        for row, point in enumerate(points):
            digest = hashlib.sha256(np.asarray(point, dtype=float).tobytes()).digest()
            rng = np.random.default_rng(int.from_bytes(digest[:8], "little"))
            evaluation.rules[row] += self.level * (2 * rng.random(evaluation.rules.shape[1]) - 1)
        return evaluation


def solved(problem):
    model = nbi.Model(problem, nbi.Settings())
    result = nbi.compute(problem)
    activities, checks = sensitivity.analyse(model, result)
    return model, result, activities, checks


@pytest.fixture(scope="module")
def analysed():
    return {name: (analytic.load(NBI / f"{name}.toml"),)
            + solved(analytic.load(NBI / f"{name}.toml")) for name in CASES_WITH_RULES}


def known_agreement(problem, model, result, activities, tolerance):
    """Each NBI point holds its known rule, with the known sensitivity."""
    ranges = model.own(result.f_max) - model.own(result.f_min)
    for point in result.points:
        if point.kind != "nbi":
            continue
        own = model.own(point.g)
        expected = problem.front.sensitivity(own[0])
        found = {item.name: item for item in activities
                 if item.point == point.index and item.state == "active"}
        assert expected, f"the case states no rule at f1 = {own[0]}"
        for known in expected:
            if known.rule not in found:
                near_edge = min(abs(own[0] - known.lo), abs(own[0] - known.hi)) < 1e-3
                assert near_edge, f"point {point.index}: {known.rule} not found active"
                continue
            value = known(own, ranges)
            got = found[known.rule].sensitivity
            assert np.all(np.sign(got) == np.sign(value))
            assert np.allclose(got, value, rtol=tolerance), (point.index, known.rule, got, value)


# ============================================================================
# Sensitivities against the re-solve and the analytic values
# ============================================================================

@pytest.mark.parametrize("name", CASES_WITH_RULES)
def test_resolve_agrees(analysed, name):
    _, _, _, _, checks = analysed[name]
    assert checks
    for item in checks:
        assert item.passed, (item.point, item.name, item.objective, item.message)


@pytest.mark.parametrize("name", CASES_WITH_RULES)
def test_known_rule_and_sensitivity(analysed, name):
    problem, model, result, activities, _ = analysed[name]
    known_agreement(problem, model, result, activities, 1e-3)


def test_convex_with_noise():
    """Design review finding 5: 1e-5 of noise on the circle rule."""
    problem = Noisy(analytic.load(NBI / "convex.toml"), 1e-5)
    model, result, activities, checks = solved(problem)
    assert all(point.status == "pareto" for point in result.points)
    known_agreement(problem, model, result, activities, 0.05)
    for point in (point for point in result.points if point.kind == "nbi"):
        assert [item.name for item in activities
                if item.point == point.index and item.state == "active"] == ["circle"]
    assert checks and all(item.passed for item in checks)


def test_bound_multiplier_and_sensitivity(analysed):
    problem, model, result, activities, checks = analysed["bound"]
    bound = [item for item in activities if item.name == "upper_bound(p3)"]
    assert [item.point for item in bound] == [1, 2, 3, 4, 5]
    assert all(item.state == "active" and item.multiplier > 0 for item in bound)
    assert {item.point for item in checks if item.name == "upper_bound(p3)"} == {1, 2, 3, 4, 5}


def test_sensitivity_hand_calculation(analysed):
    """Convex case, centre point: 1 / (2 (2 - 2 (1 - 1/sqrt(2)))) = 0.35355."""
    _, _, result, activities, _ = analysed["convex"]
    centre = next(item for item in activities if item.point == 3)
    assert centre.name == "circle"
    assert np.allclose(centre.sensitivity, 1 / (2 * np.sqrt(2)), rtol=1e-3)


@pytest.mark.xfail(strict=False, reason="listed miss: with 1e-5 of noise the knee case's flat "
                   "tail makes the knee rule and the bound p2 >= 0 nearly parallel at point 1, "
                   "and whether the bound's re-solve agrees depends on the rounding of the "
                   "least-squares fit; it passes with one BLAS thread, as make test runs, and "
                   "failed with eight")
def test_knee_with_noise():
    problem = Noisy(analytic.load(NBI / "knee.toml"), 1e-5)
    _, _, _, checks = solved(problem)
    assert all(item.passed for item in checks)


# ============================================================================
# Classification, picking the largest multiplier
# ============================================================================

def test_states_just_past_limits():
    values = [0.0, 0.0, 2e-5, 0.0, 1.1e-5, 0.9e-5]
    tolerances = [1e-5] * 6
    multipliers = [1.0, 1.01e-3, 0.5, 0.99e-3, 0.0, 0.0]
    assert sensitivity.states(values, tolerances, multipliers) == [
        "active", "active", "unconverged", "weak", None, "weak"]


def test_states_largest_both_orders():
    assert sensitivity.states([0, 0], [1e-5, 1e-5], [2.0, 1.5e-3]) == ["active", "weak"]
    assert sensitivity.states([0, 0], [1e-5, 1e-5], [1.5e-3, 2.0]) == ["weak", "active"]


def test_states_no_multiplier():
    assert sensitivity.states([0.0], [1e-5], [0.0]) == ["weak"]
    assert sensitivity.states([], [], []) == []


def test_missing_multipliers_refused(analysed):
    problem, model, result, _, _ = analysed["convex"]
    point = next(item for item in result.points if item.kind == "nbi")
    solve = replace(point.extra["solve"], multipliers=point.extra["solve"].multipliers[:-1])
    broken = replace(point, extra=dict(point.extra, solve=solve))
    with pytest.raises(nbi.FrontError, match="2 multipliers for 3 rows"):
        sensitivity.classify(model, broken, result.F, result.normal, result.f_min, result.f_max)
    solve = replace(point.extra["solve"], multipliers=None)
    broken = replace(point, extra=dict(point.extra, solve=solve))
    with pytest.raises(nbi.FrontError, match="left no multipliers"):
        sensitivity.classify(model, broken, result.F, result.normal, result.f_min, result.f_max)


# ============================================================================
# Baselines
# ============================================================================

def test_weighted_sum_clusters_at_knee(tmp_path):
    assert cli.main(["front", str(NBI / "knee.toml"), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "spacing.txt").read_text().splitlines()
    nbi_line = next(line for line in text if line.startswith("NBI"))
    sum_line = next(line for line in text if line.startswith("weighted sum"))
    assert "none clustered" in nbi_line
    assert "clustered (points" in sum_line


def test_weighted_sum_misses_nonconvex_stretch(analysed):
    problem, model, result, _, _ = analysed["nonconvex"]
    points = baselines.weighted_sum(model, result)
    assert all(point.kind in ("minimum", "weighted_sum") for point in points)
    reached = [model.own(point.g)[0] for point in points if point.solved]
    assert not [f1 for f1 in reached if 0.02 < f1 < 0.70]
    stretch = [model.own(point.g)[0] for point in result.points
               if point.kind == "nbi" and 0.02 < model.own(point.g)[0] < 0.70]
    assert len(stretch) >= 3


def test_constraint_method_points_meet_bounds(analysed):
    problem, model, result, _, _ = analysed["convex"]
    points = [point for point in baselines.constraint_method(model, result)
              if point.kind == "constraint"]
    assert len(points) == 5
    for point in points:
        assert point.status == "pareto"
        value = (point.g - result.f_min) / (result.f_max - result.f_min)
        assert value[1] <= point.weights[1] + 1e-5
        assert analytic.front_distance(problem.front, model.own(point.g),
                                       model.own(result.f_min), model.own(result.f_max)) < 1e-4


def test_constraint_method_infeasible_bound(analysed):
    _, model, result, _, _ = analysed["convex"]
    start = result.points[0].x
    weight = np.array([1.0, 0.0])
    solve = baselines.scalarised(model, weight, {1: -0.2}, result.f_min, result.f_max, start)
    point = baselines.to_point(model, "constraint", 99, np.array([np.nan, -0.2]), solve)
    assert point.status == "infeasible"
    assert point.g is None and not point.solved


# ============================================================================
# Spacing report
# ============================================================================

def line(gaps):
    x = np.concatenate([[0.0], np.cumsum(gaps)])
    return np.column_stack([x, -x])


def test_spacing_hand_calculation():
    result = spacing.spacing("front", [0, 1, 2, 3], line([1.0, 2.0, 3.0]) / np.sqrt(2))
    assert np.allclose(result.gaps, [1.0, 2.0, 3.0])
    assert result.mean == pytest.approx(2.0)
    assert result.ratio == pytest.approx(3.0)
    assert result.clustered == []


def test_spacing_just_past_quarter():
    """Gaps 1, 1, 1, g: the mean is (3 + g) / 4, and g is clustered below a quarter of it."""
    limit = 3 / 15                                      # g = (3 + g) / 16
    near = spacing.spacing("f", [0, 1, 2, 3, 4], line([1, 1, 1, limit * 1.001]))
    past = spacing.spacing("f", [0, 1, 2, 3, 4], line([1, 1, 1, limit * 0.999]))
    assert near.clustered == []
    assert past.clustered == [3, 4]


def test_spacing_unequal_gaps_both_orders():
    forward = spacing.spacing("f", [10, 11, 12, 13], line([0.1, 1.0, 1.0]))
    backward = spacing.spacing("f", [13, 12, 11, 10], line([1.0, 1.0, 0.1]))
    assert forward.ratio == pytest.approx(10.0) and backward.ratio == pytest.approx(10.0)
    assert forward.clustered == [10, 11]
    assert backward.clustered == [10, 11]


def test_spacing_unsorted_points():
    values = line([0.1, 1.0, 1.0])[[2, 0, 3, 1]]
    result = spacing.spacing("f", ["c", "a", "d", "b"], values)
    assert result.clustered == ["a", "b"]


def test_spacing_duplicate_points():
    result = spacing.spacing("f", [0, 1, 2], np.array([[0.0, 1.0], [0.0, 1.0], [1.0, 0.0]]))
    assert result.ratio == float("inf")
    assert result.clustered == [0, 1]


def test_spacing_three_objectives():
    values = np.array([[0, 0, 0], [1, 0, 0], [0, 2, 0], [0, 2, 0.1]], dtype=float)
    result = spacing.spacing("f", [0, 1, 2, 3], values)
    assert np.allclose(result.gaps, [1.0, 1.0, 0.1, 0.1])
    assert result.clustered == [2, 3]


@pytest.mark.parametrize("values", [np.zeros((2, 2)), np.array([[0, 1], [np.nan, 0], [1, 0]])])
def test_spacing_refuses(values):
    with pytest.raises(nbi.FrontError):
        spacing.spacing("f", list(range(len(values))), values)


def test_spacing_report_garbled_file(tmp_path):
    assert cli.main(["front", "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "weighted_sum.csv").read_text().splitlines()
    lines[2] = lines[2].replace("pareto", "fine")
    (tmp_path / "weighted_sum.csv").write_text("\n".join(lines) + "\n")
    problem = analytic.load(NBI / "convex.toml")
    with pytest.raises(nbi.FrontError, match="status 'fine'"):
        cli.spacing_report(tmp_path, problem, nbi.Model(problem, nbi.Settings()))


def test_cli_writes_every_view(tmp_path, capsys):
    assert cli.main(["front", "--out", str(tmp_path)]) == 0
    for name in ("front.csv", "front.png", "active.csv", "active.txt", "sensitivity.csv",
                 "weighted_sum.csv", "constraint.csv", "spacing.txt", "compare.png"):
        assert (tmp_path / name).stat().st_size > 0, name
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings())
    for name in ("front.csv", "weighted_sum.csv", "constraint.csv"):
        assert len(front.read(tmp_path / name, problem, model)) == 7
    table = (tmp_path / "active.csv").read_text().splitlines()
    assert table[0] == "rule,objective,unit,point_1,point_2,point_3,point_4,point_5"
    assert [row.split(",")[:2] for row in table[1:]] == [["circle", "f1"], ["circle", "f2"]]
    assert "10 of 10 within 20%" in capsys.readouterr().out
