# ----------------------------------------------------------------------------
# test_solve.py      Trust-region steps, corners, phase one, resume
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from lompar import analytic, cli, nbi, sensitivity, solve
from lompar.problem import EvaluationError, Rule
from lompar.solve import Rows, State

NBI = CASES / "nbi"


def settings_of(problem, **changes):
    return nbi.Settings(**{**problem.settings, **changes})


def solved(problem, **changes):
    settings = settings_of(problem, **changes)
    model = nbi.Model(problem, settings)
    lines = []
    model.journal = lines.append
    return model, nbi.compute(problem, settings, model=model), lines


@pytest.fixture(scope="module")
def eight():
    problem = analytic.load(NBI / "eight_corner.toml")
    return problem, solved(problem), solved(problem, every_corner=True)


# ============================================================================
# Jacobian corners against every corner
# ============================================================================

def test_near_corners_give_the_all_corner_front(eight, capsys):
    problem, (near_model, near, _), (all_model, every, _) = eight
    span = every.f_max - every.f_min
    for a, b in zip(near.points, every.points):
        assert a.status == b.status == "pareto"
        assert np.max(np.abs((a.g - b.g) / span)) < 1e-4, a.index
    with capsys.disabled():
        print(f"\neight-corner front: {near_model.vectors} vector-corners with Jacobians at "
              f"the near corners, {all_model.vectors} with Jacobians at every corner")
    assert near_model.vectors < all_model.vectors


def test_worst_corner_moves_along_the_front(eight):
    """f1 is worst at k1 at one end of the front and at k0 at the other.

    k5 holds the rule at every NBI point, and each minimum lies where k5
    meets k6 or k4.
    """
    problem, (model, result, _), _ = eight
    worst_f1, held = [], []
    for point in result.points:
        g, c = model.values(point.x)
        worst_f1.append(problem.corners[int(np.argmax(g[:, 0]))])
        held.append({problem.corners[index] for index in np.flatnonzero(c < 1e-4)})
    assert worst_f1[1] != worst_f1[-2] and {worst_f1[1], worst_f1[-2]} == {"k0", "k1"}
    assert all(corners == {"k5"} for corners in held[1:-1])
    assert sorted([sorted(held[0] - {"k5"}), sorted(held[-1] - {"k5"})]) == [["k4"], ["k6"]]


def test_nbi_points_take_jacobians_at_fewer_corners(eight):
    _, (model, result, _), _ = eight
    inner = [point for point in result.points if point.kind == "nbi"]
    assert all(max(point.extra["solve"].spread) < 8 for point in inner)


def test_a_corner_off_the_jacobian_still_binds(eight):
    """With a margin of nothing, only rows at or past their limits take Jacobians.

    The trial points are simulated at every corner, so the binding corner
    joins where a step reaches it, and the front is the same.
    """
    problem, _, (_, every, _) = eight
    model, result, lines = solved(problem, margin=0.0)
    span = every.f_max - every.f_min
    for a, b in zip(result.points, every.points):
        assert a.status == "pareto", a.message
        assert np.max(np.abs((a.g - b.g) / span)) < 1e-4, a.index


def rows_of(values, corners, anywhere=None):
    count = len(values)
    return Rows(np.asarray(values, dtype=float), np.zeros((count, 2)), np.zeros((count, 1)),
                np.full(count, 1e-5), np.asarray(corners), np.zeros(count, bool),
                [("rule", index) for index in range(count)],
                np.zeros(count, bool) if anywhere is None else np.asarray(anywhere))


def eight_model(**changes):
    problem = analytic.load(NBI / "eight_corner.toml")
    return problem, nbi.Model(problem, nbi.Settings(**changes))


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_near_corners_take_rows_within_the_margin(order):
    """One row at 0.1 less a hair and one at 0.1 plus a hair, in both orders."""
    _, model = eight_model()
    inside, outside = order
    values = np.full(8, 0.9)
    values[inside] = 0.1 - 1e-9
    values[outside] = 0.1 + 1e-6
    assert solve.near_corners(model, rows_of(values, range(8)), np.zeros(1)) == {inside}


def test_near_corners_take_every_violated_row():
    _, model = eight_model()
    values = np.full(8, 0.9)
    values[0], values[4] = -2.0, -0.5
    assert solve.near_corners(model, rows_of(values, range(8)), np.zeros(1)) == {0, 4}


def test_near_corners_leave_out_a_row_that_no_corner_changes():
    """A window width is the same at every corner, so it picks none, and the
    least row's corner stands in when nothing else is near."""
    _, model = eight_model()
    values = np.array([0.0, 0.5, 0.3, 0.9, 0.9, 0.9, 0.9, 0.9])
    anywhere = np.array([True] + [False] * 7)
    assert solve.near_corners(model, rows_of(values, range(8), anywhere), np.zeros(1)) == {2}


def test_every_corner_setting_takes_them_all():
    _, model = eight_model(every_corner=True)
    values = np.full(8, 0.9)
    assert solve.near_corners(model, rows_of(values, range(8)), np.zeros(1)) == set(range(8))


class Holed:
    """Leaves one figure out at a corner that was asked for."""

    def __init__(self, problem, row):
        self.inner = problem
        self.row = row

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def evaluate(self, points, corners=None):
        evaluation = self.inner.evaluate(points, corners)
        evaluation.rules[:, self.row] = np.nan
        return evaluation


def test_a_figure_missing_at_a_corner_asked_for_is_an_error():
    problem = analytic.load(NBI / "eight_corner.toml")
    model = nbi.Model(Holed(problem, 5), nbi.Settings())
    with pytest.raises(EvaluationError, match="not finite"):
        model.values(np.full(2, 0.2))


def test_a_figure_missing_at_a_corner_not_asked_for_is_no_error():
    problem = analytic.load(NBI / "eight_corner.toml")
    model = nbi.Model(Holed(problem, 5), nbi.Settings())
    _, c = model.run(problem.unscale(np.full((1, 2), 0.2)), corners=[4])
    assert np.isnan(c[0, 5]) and np.isfinite(c[0, 4])


def test_all_corner_run_through_the_command_line(tmp_path, capsys):
    code = cli.main(["front", str(NBI / "eight_corner.toml"), "--out", str(tmp_path),
                     "--all-corners"])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "vector-corners for the front and its sensitivities" in out
    log = (tmp_path / "log.txt").read_text()
    assert "every_corner=True" in log


def test_complete_resume_solves_nothing(tmp_path, capsys):
    case = str(NBI / "eight_corner.toml")
    assert cli.main(["front", case, "--out", str(tmp_path)]) == 0
    tables = [(tmp_path / name).read_text() for name in ("active.csv", "sensitivity.csv")]
    capsys.readouterr()
    assert cli.main(["front", case, "--out", str(tmp_path), "--resume"]) == 0
    out = capsys.readouterr().out
    assert "simulated 0 vector-corners for the front and its sensitivities" in out
    assert tables == [(tmp_path / name).read_text() for name in ("active.csv",
                                                                 "sensitivity.csv")]


def test_resume_analyses_only_the_points_left(tmp_path, capsys):
    case = str(NBI / "eight_corner.toml")
    assert cli.main(["front", case, "--out", str(tmp_path)]) == 0
    whole = (tmp_path / "sensitivity.csv").read_text().splitlines()
    lines = (tmp_path / "front.csv").read_text().splitlines()
    (tmp_path / "front.csv").write_text("\n".join(lines[:5]) + "\n")
    kept = [line for line in (tmp_path / "activities.csv").read_text().splitlines()
            if line.split(",")[0] in ("point", "1", "2")]
    (tmp_path / "activities.csv").write_text("\n".join(kept) + "\n")
    (tmp_path / "sensitivity.csv").write_text("\n".join(
        line for line in whole if line.split(",")[0] in ("point", "1", "2")) + "\n")
    assert cli.main(["front", case, "--out", str(tmp_path), "--resume"]) == 0
    again = (tmp_path / "sensitivity.csv").read_text().splitlines()
    assert len(again) == len(whole)
    assert [line.split(",")[:3] for line in again] == [line.split(",")[:3] for line in whole]


def test_report_of_a_front_in_progress(tmp_path, capsys):
    case = str(NBI / "eight_corner.toml")
    assert cli.main(["front", case, "--out", str(tmp_path)]) == 0
    lines = (tmp_path / "front.csv").read_text().splitlines()
    (tmp_path / "front.csv").write_text("\n".join(lines[:5]) + "\n")
    (tmp_path / "front.png").unlink()
    capsys.readouterr()
    assert cli.main(["front", case, "--out", str(tmp_path), "--report"]) == 0
    out = capsys.readouterr().out
    assert "points not computed yet: 4, 5, 6" in out
    assert (tmp_path / "front.png").exists()
    assert "point 1" in (tmp_path / "active.txt").read_text()


def test_report_without_a_front_fails(tmp_path, capsys):
    assert cli.main(["front", str(NBI / "eight_corner.toml"), "--out", str(tmp_path),
                     "--report"]) == 1
    assert "no such front file" in capsys.readouterr().err


@pytest.mark.parametrize("damage, words", [
    (lambda lines: ["point,rule"] + lines[1:], "header"),
    (lambda lines: lines[:1] + [lines[1].replace(",active,", ",active,x,")] + lines[2:],
     "fields"),
    (lambda lines: lines[:1] + [",".join(["x"] + lines[1].split(",")[1:])] + lines[2:],
     "does not parse"),
])
def test_garbled_analysis_file_fails(tmp_path, capsys, damage, words):
    case = str(NBI / "eight_corner.toml")
    assert cli.main(["front", case, "--out", str(tmp_path)]) == 0
    path = tmp_path / "activities.csv"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    capsys.readouterr()
    assert cli.main(["front", case, "--out", str(tmp_path), "--resume"]) == 1
    assert words in capsys.readouterr().err


# ============================================================================
# Phase one
# ============================================================================

def test_phase_one_moves_an_infeasible_start_to_the_front():
    problem = analytic.load(NBI / "infeasible_start.toml")
    model, result, lines = solved(problem)
    assert sum(line.startswith("phase one of ") and ": ended after" in line
               for line in lines) == 2
    for point in result.points:
        assert point.status == "pareto", point.message
        distance = analytic.front_distance(problem.front, model.own(point.g),
                                           model.own(result.f_min), model.own(result.f_max))
        assert distance < 1e-4


@pytest.mark.parametrize("radius, phase", [(0.999, False), (1.001, True)])
def test_phase_one_runs_only_from_outside(radius, phase):
    """A start with the circle rule at +1e-3 is kept, one at -1e-3 is moved."""
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings())
    lines = []
    model.journal = lines.append
    offset = np.sqrt(radius / 2)
    start = problem.scale(np.array([1 + offset, 1 + offset]))
    x, reason, reached = nbi.feasible_start(model, "start", start)
    assert x is not None, reason
    assert bool(lines) == phase
    if phase:
        assert reached[0] >= -model.settings.tolerance
    else:
        assert np.array_equal(x, start)


# ============================================================================
# Lexicographic step
# ============================================================================

@pytest.fixture(scope="module")
def sphere():
    problem = analytic.load(NBI / "sphere.toml")
    return problem, solved(problem)


def test_three_objective_points_lie_on_the_sphere(sphere):
    problem, (model, result, _) = sphere
    assert len(result.points) == 15
    for point in result.points:
        assert point.status == "pareto", point.message
        assert abs(np.linalg.norm(model.own(point.g)) - 1.0) < 1e-4, point.index


def test_minima_are_three_vertices(sphere):
    problem, (model, result, _) = sphere
    minima = sorted(tuple(np.round(model.own(point.g), 3)) for point in result.points
                    if point.kind == "minimum")
    assert minima == [(0.0, 0.0, 1.0), (0.0, 1.0, 0.0), (1.0, 0.0, 0.0)]


def failing_steps(monkeypatch, fails):
    """Make the first `fails` lexicographic steps of a run fail."""
    inner = nbi.minimise
    count = {"held": 0}

    def patched(model, objective, held, start, label=None, transient=()):
        if held:
            count["held"] += 1
            if count["held"] <= fails:
                return nbi.Solve(False, "held bound leaves no room")
        return inner(model, objective, held, start, label, transient)

    monkeypatch.setattr(nbi, "minimise", patched)


def test_failed_step_is_tried_from_the_next_start(monkeypatch):
    problem = analytic.load(NBI / "sphere.toml")
    failing_steps(monkeypatch, 1)
    model = nbi.Model(problem, settings_of(problem))
    point = nbi.individual_minimum(model, 0)
    assert point.status == "pareto"
    assert "failed (held bound leaves no room)" in point.message
    assert np.allclose(model.own(point.g), [0.0, 0.0, 1.0], atol=1e-3)


def test_step_failing_from_every_start_is_weak(monkeypatch):
    problem = analytic.load(NBI / "sphere.toml")
    failing_steps(monkeypatch, 10 ** 6)
    settings = settings_of(problem)
    result = nbi.compute(problem, settings)
    minima = [point for point in result.points if point.kind == "minimum"]
    assert all(point.status == "weak" for point in minima)
    assert all("f_max may be wrong" in point.message for point in minima)
    assert len(result.warnings) == 3 and "f_max may be wrong" in result.warnings[0]


def test_cyclic_order_of_the_step():
    assert nbi.lexicographic_order(0, 3) == [1, 2]
    assert nbi.lexicographic_order(1, 3) == [2, 0]
    assert nbi.lexicographic_order(2, 3) == [0, 1]


# ============================================================================
# Rows checked at solutions only
# ============================================================================

class Late:
    """The convex case with a costly row p1 + p2 >= 0.7, known at solutions only.

    The row cuts the middle of the quarter circle, where p1 + p2 falls to
    2 - sqrt(2), so the middle NBI points hold it and the outer ones do not.
    """

    def __init__(self, problem):
        self.inner = problem
        self.solution_rules = [Rule("late(sum)", 1.0)]
        self.vectors = 0

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def evaluate(self, points, corners=None):
        return self.inner.evaluate(points, corners)

    def evaluate_solution(self, points, corners=None):
        self.vectors += len(points)
        points = np.asarray(points)
        return (points[:, 0] + points[:, 1] - 0.7)[:, None]


def test_late_row_joins_where_a_solution_violates_it():
    problem = Late(analytic.load(NBI / "convex.toml"))
    model = nbi.Model(problem, nbi.Settings())
    result = nbi.compute(problem, model=model)
    for point in result.points:
        assert point.status == "pareto", point.message
        assert sum(model.own(point.g)) >= 0.7 - 1e-5
    middle = next(point for point in result.points if point.weights[0] == 0.5)
    assert [model.rules[index].name for index in middle.extra["transient"]] == ["late(sum)"]
    assert sum(model.own(middle.g)) == pytest.approx(0.7, abs=1e-4)
    outer = [point for point in result.points if point.kind == "minimum"]
    assert all(sum(model.own(point.g)) > 0.8 for point in outer)


def test_late_row_sensitivity_checks_pass():
    problem = Late(analytic.load(NBI / "convex.toml"))
    model = nbi.Model(problem, nbi.Settings())
    result = nbi.compute(problem, model=model)
    activities, checks = sensitivity.analyse(model, result)
    late = [item for item in checks if item.name == "late(sum)"]
    assert late and all(item.passed for item in late)


def test_late_row_is_not_simulated_in_gradients_where_it_holds():
    problem = Late(analytic.load(NBI / "convex.toml"))
    model = nbi.Model(problem, nbi.Settings())
    result = nbi.compute(problem, model=model)
    free = sum(point.vectors for point in result.points if not point.extra["transient"])
    assert free > 0
    assert problem.vectors < model.vectors - free


# ============================================================================
# Trust region
# ============================================================================

def journal_of(case, objective=0, start=(0.9, 0.5), **changes):
    problem = analytic.load(NBI / f"{case}.toml")
    model = nbi.Model(problem, nbi.Settings(**changes))
    lines, steps = [], []
    model.journal = lines.append
    inner = solve.model_step

    def recorded(rows, keep, e0, B, lower, upper, *rest, **named):
        steps.append(float(max(np.max(-lower), np.max(upper))))
        return inner(rows, keep, e0, B, lower, upper, *rest, **named)

    solve.model_step = recorded
    try:
        result = nbi.minimise(model, objective, {}, State(np.array(start), np.zeros(0)))
    finally:
        solve.model_step = inner
    return result, lines, steps


def test_steps_start_at_the_first_radius_and_double_after_good_ones():
    result, lines, steps = journal_of("convex")
    assert result.ok, result.message
    assert result.e[0] == pytest.approx(0.0, abs=1e-6)
    assert steps[0] == pytest.approx(0.05)
    radii = [float(line.split("radius ")[1].split(",")[0]) for line in lines
             if ": Jacobian " in line]
    assert radii[:3] == pytest.approx([0.05, 0.1, 0.2])
    assert max(radii) <= nbi.Settings().radius_cap


def test_rejected_step_gets_a_second_order_correction():
    """From a start near the circle with a wide radius the first steps
    overshoot the curved row, and each rejection is corrected once."""
    result, lines, _ = journal_of("convex", start=(0.2, 0.8), radius=0.4)
    assert result.ok, result.message
    rejected = [line for line in lines if "rejected" in line]
    corrected = [line for line in lines if "second-order correction" in line]
    assert rejected and corrected
    assert result.e[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("values, weight", [(None, 1.0), ([], 1.0), ([0.01, -0.2], 1.0),
                                            ([3.0, -7.0], 14.0), ([-7.0, 3.0], 14.0),
                                            ([0.5000001], 1.0000002)])
def test_merit_weight_is_twice_the_largest_multiplier_at_least_one(values, weight):
    assert solve.merit_weight(None if values is None else np.array(values)) == \
        pytest.approx(weight)


def test_merit_counts_violations_within_the_tolerance():
    rows = rows_of([-5e-6, 0.2], [0, 1])
    assert solve.merit(rows, np.zeros(1), np.zeros(1), 2.0) == pytest.approx(1e-5)
    rows = rows_of([0.0, 0.2], [0, 1])
    assert solve.merit(rows, np.zeros(1), np.zeros(1), 2.0) == 0.0


def test_model_step_with_no_point_in_the_box_takes_the_least_violation():
    """Rows p >= 0.3 and p <= 0.1 in one parameter cannot both hold."""
    rows = Rows(np.array([-0.3, 0.1]), np.array([[1.0], [-1.0]]), np.zeros((2, 0)),
                np.full(2, 1e-5), np.array([-1, -1]), np.zeros(2, bool),
                [("rule", 0), ("rule", 1)], np.zeros(2, bool))
    d, e, lam, relaxed = solve.model_step(rows, np.ones(2, bool), np.zeros(0), np.zeros((1, 1)),
                                          np.array([-0.5]), np.array([0.5]), [], np.zeros(0))
    assert relaxed
    assert 0.1 - 1e-9 <= d[0] <= 0.3 + 1e-9


def test_damped_update_stays_positive_definite():
    """A step whose slope change points against it is damped, not taken."""
    B = np.eye(2)
    s = np.array([1.0, 0.0])
    y = np.array([-1.0, 0.5])
    updated = solve.bfgs(B, s, y)
    assert np.all(np.linalg.eigvalsh(updated) > 0)
    assert np.allclose(updated, updated.T)
    first = solve.bfgs(np.zeros((2, 2)), np.array([0.1, 0.0]), np.array([0.2, 0.0]))
    assert np.allclose(first @ np.array([0.1, 0.0]), [0.2, 0.0])


def test_edge_bound_keeps_the_step_on_its_own_side():
    """An edge at 0.5 scaled with a guard of 0.01: an iterate below it within
    reach is held below, one above is held above, one out of reach is free."""
    edges = [[(2.0, 0.49, 0.51)], []]
    lower, upper = np.zeros(2), np.ones(2)
    low, high, held = solve.edge_bounds(edges, np.array([0.45, 0.5]), 0.1, lower, upper)
    assert high[0] == pytest.approx(0.49) and held == {0: ("upper", 2.0, 0.49)}
    low, high, held = solve.edge_bounds(edges, np.array([0.55, 0.5]), 0.1, lower, upper)
    assert low[0] == pytest.approx(0.51) and held == {0: ("lower", 2.0, 0.51)}
    low, high, held = solve.edge_bounds(edges, np.array([0.3, 0.5]), 0.1, lower, upper)
    assert held == {} and high[0] == 1.0


def test_iterate_on_an_edge_keeps_the_side_it_came_from():
    """With no guard an iterate can stop on the edge itself, and the side
    that first held it still holds, from above and from below."""
    edges = [[(2.0, 0.5, 0.5)], []]
    lower, upper = np.zeros(2), np.ones(2)
    sides = {}
    solve.edge_bounds(edges, np.array([0.55, 0.5]), 0.1, lower, upper, sides)
    low, high, held = solve.edge_bounds(edges, np.array([0.5, 0.5]), 0.1, lower, upper, sides)
    assert low[0] == pytest.approx(0.5) and held[0][0] == "lower"
    sides = {}
    solve.edge_bounds(edges, np.array([0.45, 0.5]), 0.1, lower, upper, sides)
    low, high, held = solve.edge_bounds(edges, np.array([0.5, 0.5]), 0.1, lower, upper, sides)
    assert high[0] == pytest.approx(0.5) and held[0][0] == "upper"


def test_phase_one_ends_within_five_jacobians():
    """W3: an infeasible case's phase one gives up in at most 5 Jacobians."""
    problem = analytic.load(NBI / "infeasible.toml")
    model = nbi.Model(problem, nbi.Settings(starts=2))
    lines = []
    model.journal = lines.append
    with pytest.raises(nbi.FrontError, match="phase one"):
        nbi.compute(problem, model.settings, model=model)
    ends = [line for line in lines if line.startswith("phase one of ") and "failed after" in line]
    assert ends
    for line in ends:
        assert int(line.split("failed after ")[1].split(" ")[0]) <= 5


@pytest.mark.parametrize("previous, now, stalls", [(1.0, 0.89, False), (1.0, 0.91, True),
                                                  (0.91, 1.0, True), (None, 5.0, False)])
def test_phase_one_progress_just_past_a_tenth(previous, now, stalls):
    """A Jacobian that cuts the violation to 0.89 of the last goes on, 0.91 stops."""
    assert solve.phase_stalled(previous, now) == stalls


def test_starts_of_a_problem_with_its_own_are_small_moves():
    """W3: the further starts move the own start by 1% to 3% of the box."""
    problem = analytic.load(NBI / "infeasible_start.toml")
    model = nbi.Model(problem, nbi.Settings(starts=4))
    found = nbi.starts(model, 0)
    assert [label for label, _ in found] == ["the problem's start", "perturbed start 1",
                                             "perturbed start 2", "perturbed start 3"]
    own = found[0][1]
    for _, x in found[1:]:
        moved = np.abs(x - own)
        assert np.all(moved >= 0.01 - 1e-12) and np.all(moved <= 0.03 + 1e-12)
    again = nbi.starts(model, 0)
    assert all(np.array_equal(a[1], b[1]) for a, b in zip(found, again))


# ============================================================================
# Checkpoint and resume
# ============================================================================

def test_checkpoint_resumes_its_solve(tmp_path, capsys):
    problem = analytic.load(NBI / "eight_corner.toml")
    label = "minimum of f1, hypercube start 1"
    checkpoint = cli.front.Checkpoint(tmp_path / "checkpoint.json", problem)
    checkpoint.solve(label, State(problem.scale(np.array([0.45, 0.81])), np.array([0.5]),
                                  0.02, np.eye(2), (4, 5)))
    assert cli.main(["front", str(NBI / "eight_corner.toml"), "--out", str(tmp_path),
                     "--resume"]) == 0
    log = (tmp_path / "log.txt").read_text()
    assert f"{label}: resumed from its last iterate in the checkpoint" in log
    assert f"{label}: Jacobian 1 at" in log and "radius 0.02," in log


def test_checkpoint_reads_back_and_refuses_another_problem(tmp_path):
    problem = analytic.load(NBI / "eight_corner.toml")
    path = tmp_path / "checkpoint.json"
    checkpoint = cli.front.Checkpoint(path, problem)
    state = State(np.array([0.2, 0.7]), np.array([0.3]), 0.1, np.array([[2.0, 0.1], [0.1, 1.0]]),
                  (0, 5))
    checkpoint.solve("some solve", state)
    checkpoint.point(3, state)
    back = cli.front.Checkpoint(path, problem).read()
    assert list(back.solves) == ["some solve"] and list(back.points) == [3]
    for item in (back.solves["some solve"], back.points[3]):
        assert np.array_equal(item.x, state.x) and np.array_equal(item.B, state.B)
        assert item.radius == 0.1 and item.corners == (0, 5)
    other = analytic.load(NBI / "sphere.toml")
    with pytest.raises(nbi.FrontError, match="not a checkpoint of this problem"):
        cli.front.Checkpoint(path, other).read()


@pytest.mark.parametrize("damage, words", [
    (lambda text: text.replace('"radius": 0.1', '"radius": -0.1', 1), "not positive"),
    (lambda text: text.replace('"x": [', '"x": ["a", ', 1), "missing or garbled"),
    (lambda text: text.replace('"k5"', '"nokit_corner"', 1), "missing or garbled"),
    (lambda text: text[:-20], "not a checkpoint"),
    (lambda text: text.replace('"points": {', '"points": {"3": {}, ', 1), "appears twice"),
])
def test_garbled_checkpoint_fails(tmp_path, damage, words):
    problem = analytic.load(NBI / "eight_corner.toml")
    path = tmp_path / "checkpoint.json"
    checkpoint = cli.front.Checkpoint(path, problem)
    state = State(np.array([0.2, 0.7]), np.array([0.3]), 0.1, np.eye(2), (0, 5))
    checkpoint.point(3, state)
    path.write_text(damage(path.read_text()))
    with pytest.raises(nbi.FrontError, match=words):
        cli.front.Checkpoint(path, problem).read()


class Stop(Exception):
    pass


def test_front_stopped_after_its_third_point_resumes_as_if_uninterrupted(tmp_path,
                                                                         monkeypatch):
    """W5: the resumed front equals an uninterrupted one within 1e-6."""
    case = str(NBI / "two_corner.toml")
    whole, parted = tmp_path / "whole", tmp_path / "parted"
    assert cli.main(["front", case, "--out", str(whole)]) == 0
    original = cli.front.Checkpoint.point
    count = {"points": 0}

    def stopping(self, index, state):
        original(self, index, state)
        count["points"] += 1
        if count["points"] == 3:
            raise Stop()

    monkeypatch.setattr(cli.front.Checkpoint, "point", stopping)
    with pytest.raises(Stop):
        cli.main(["front", case, "--out", str(parted)])
    monkeypatch.setattr(cli.front.Checkpoint, "point", original)
    assert len((parted / "front.csv").read_text().splitlines()) == 4
    assert cli.main(["front", case, "--out", str(parted), "--resume"]) == 0

    problem = analytic.load(NBI / "two_corner.toml")
    model = nbi.Model(problem)
    first = {point.index: point for point in cli.front.read(whole / "front.csv", problem, model)}
    second = {point.index: point for point in cli.front.read(parted / "front.csv", problem,
                                                             model)}
    assert sorted(first) == sorted(second)
    for index, point in first.items():
        assert np.max(np.abs(point.g - second[index].g)) < 1e-6, index
        assert np.max(np.abs(point.x - second[index].x)) < 1e-6, index


# ============================================================================
# Interior bin edges
# ============================================================================

class Edged:
    """The convex case with a model bin edge at p1 = 0.4 inside its box."""

    edge_guard = 0.0

    def __init__(self, problem):
        self.inner = problem

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def interior_edges(self):
        return [(0.4,), ()]


def test_edge_holds_a_point_on_its_own_side_and_is_listed():
    """From a neighbour at p1 = 0.48 the point whose free solution lies at
    p1 = 0.29 stops on the edge, and the active table lists the edge."""
    problem = Edged(analytic.load(NBI / "convex.toml"))
    free = nbi.compute(problem.inner)
    start = next(item for item in free.points if item.index == 2)
    target = next(item for item in free.points if item.index == 3)
    assert problem.unscale(start.x)[0] > 0.4 > problem.unscale(target.x)[0]
    model = nbi.Model(problem, nbi.Settings())
    point = nbi.nbi_point(model, target.weights, free.F, free.normal, free.f_min, free.f_max,
                          nbi.warm_start(start))
    point.index = 3
    assert point.solved, point.message
    assert problem.unscale(point.x)[0] == pytest.approx(0.4, abs=1e-9)
    found = sensitivity.classify(model, point, free.F, free.normal, free.f_min, free.f_max)
    edge = [item for item in found if item.kind == "edge_lower"]
    assert [item.name for item in edge] == ["edge_lower(p1 at 0.4)"]
    assert edge[0].state == "active"
    assert sensitivity.check(model, point, edge[0], free) == []
