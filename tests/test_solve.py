# ----------------------------------------------------------------------------
# test_kept.py      Kept corners, phase one, lexicographic step, late rows
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES
from lompar import analytic, cli, nbi, sensitivity
from lompar.problem import EvaluationError, Rule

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
    return problem, solved(problem), solved(problem, kept=False)


# ============================================================================
# Kept corners against every corner
# ============================================================================

def test_kept_corners_give_the_all_corner_front(eight, capsys):
    problem, (kept_model, kept, _), (all_model, every, _) = eight
    span = every.f_max - every.f_min
    for a, b in zip(kept.points, every.points):
        assert a.status == b.status == "pareto"
        assert np.max(np.abs((a.g - b.g) / span)) < 1e-4, a.index
    with capsys.disabled():
        print(f"\neight-corner front: {kept_model.vectors} vector-corners on kept corners, "
              f"{all_model.vectors} on every corner")
    assert kept_model.vectors < all_model.vectors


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


def test_nbi_points_simulate_fewer_corners(eight):
    _, (model, result, _), _ = eight
    inner = [point for point in result.points if point.kind == "nbi"]
    assert all(len(model.describe(point.extra["kept"])[0]) < 8 for point in inner)


def test_a_violated_corner_joins_and_the_solve_resumes(eight):
    _, (_, _, lines), _ = eight
    assert any(", adds circle@" in line and "round 0" in line for line in lines)
    assert any("round 1: ok" in line for line in lines)


def kept_model(margin=0.1):
    problem = analytic.load(NBI / "eight_corner.toml")
    return problem, nbi.Model(problem, nbi.Settings(margin=margin))


@pytest.mark.parametrize("order", [(2, 5), (5, 2)])
def test_initial_keeps_the_worst_and_those_within_the_margin(order):
    """Worst at either of two corners, the next 0.1 above it, then just past.

    Each corner kept for a row or an objective is simulated whole, so SLSQP
    sees every row and objective there.
    """
    problem, model = kept_model()
    worst, near = order
    c = np.full(8, 0.9)
    c[worst] = 0.2
    c[near] = 0.2 + 0.1 - 1e-9
    c[7] = 0.2 + 0.1 + 1e-6
    g = np.zeros((8, 2))
    g[3, 0], g[1, 1] = 1.0, 1.0
    kept = model.initial(g, c)
    corners = sorted({1, 3, worst, near})
    assert set(kept.rows) == set(corners)
    assert kept.scenarios == (tuple(corners), tuple(corners))
    assert model.describe(kept)[0] == [problem.corners[index] for index in corners]


def test_initial_keeps_every_violated_row():
    _, model = kept_model()
    c = np.full(8, 0.9)
    c[0], c[4] = -2.0, -0.5
    kept = model.initial(np.zeros((8, 2)), c)
    assert {0, 4} <= set(kept.rows)


def test_rounds_exhausted_name_the_corner(eight):
    """A solve frozen off the binding corner fails with that corner's row."""
    problem, (model, result, _), _ = eight
    point = next(item for item in result.points if item.kind == "nbi")
    frozen = nbi.Kept(tuple(index for index in range(8) if index not in (4, 5, 6)),
                      ((0, 1), (2, 3)))
    moved = nbi.nbi_point(model, point.weights, result.F, result.normal, result.f_min,
                          result.f_max, point.x, point.t, frozen=frozen)
    assert moved.status == "failed"
    assert "after 0 rounds of kept corners" in moved.message
    assert "circle@k" in moved.message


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


def test_a_figure_missing_at_a_kept_corner_is_an_error():
    problem = analytic.load(NBI / "eight_corner.toml")
    model = nbi.Model(Holed(problem, 5), nbi.Settings())
    with pytest.raises(EvaluationError, match="not finite"):
        model.values(np.full(2, 0.2))


def test_a_figure_missing_at_a_corner_not_asked_for_is_no_error():
    problem = analytic.load(NBI / "eight_corner.toml")
    model = nbi.Model(Holed(problem, 5), nbi.Settings())
    model.view = nbi.Kept((4,), ((0,), (2,)))
    sample = model.sample(np.full(2, 0.2))
    assert np.isnan(sample.c[5]) and np.isfinite(sample.c[4])


def test_all_corner_run_through_the_command_line(tmp_path, capsys):
    code = cli.main(["front", str(NBI / "eight_corner.toml"), "--out", str(tmp_path),
                     "--all-corners"])
    out = capsys.readouterr().out
    assert code == 0, out
    assert "vector-corners for the front and its sensitivities" in out
    log = (tmp_path / "log.txt").read_text()
    assert "kept=False" in log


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
    assert sum(line.startswith("phase one of ") and "round 0: ok" in line for line in lines) == 2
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

    def patched(model, objective, held, x0, previous=None, label=None):
        if held:
            count["held"] += 1
            if count["held"] <= fails:
                return nbi.Solve(False, "held bound leaves no room")
        return inner(model, objective, held, x0, previous, label)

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
    assert model.describe(middle.extra["kept"])[1] == ["late(sum)"]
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
    free = sum(point.npoints for point in result.points
               if not model.describe(point.extra["kept"])[1])
    assert problem.vectors < model.vectors - free


# ============================================================================
# Trust box
# ============================================================================

@pytest.mark.parametrize("name", ["convex", "eight_corner"])
def test_trust_box_gives_the_same_front(name):
    problem = analytic.load(NBI / f"{name}.toml")
    _, free, _ = solved(problem)
    model, held, lines = solved(problem, trust=0.05)
    span = free.f_max - free.f_min
    for a, b in zip(free.points, held.points):
        assert b.status == "pareto", b.message
        assert np.max(np.abs((a.g - b.g) / span)) < 1e-4, b.index


def test_trust_box_moves_and_ends_inside():
    """From a far start, each step is held to the box, and the end is inside it."""
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings(trust=0.05))
    steps = []
    inner = nbi.slsqp_once

    def recorded(model, v0, **arguments):
        solve = inner(model, v0, **arguments)
        if solve.v is not None:
            steps.append(np.max(np.abs(solve.v[:2] - np.asarray(v0)[:2])))
        return solve

    original = nbi.slsqp_once
    nbi.slsqp_once = recorded
    try:
        solve = nbi.minimise(model, 0, {}, np.array([0.9, 0.5]))
    finally:
        nbi.slsqp_once = original
    assert solve.ok, solve.message
    assert len(steps) > 5 and max(steps) <= 0.05 + 1e-12
    assert solve.v[-1] == pytest.approx(0.0, abs=1e-4)


def test_trust_box_that_runs_out_of_iterations_fails():
    problem = analytic.load(NBI / "convex.toml")
    model = nbi.Model(problem, nbi.Settings(trust=0.01, maxiter=10))
    solve = nbi.minimise(model, 0, {}, np.array([0.9, 0.5]))
    assert not solve.ok and "trust box" in solve.message


# ============================================================================
# Checkpoint of the solve under way
# ============================================================================

def test_checkpoint_resumes_its_solve(tmp_path, capsys):
    problem = analytic.load(NBI / "eight_corner.toml")
    label = "minimum of f1, hypercube start 1"
    front = cli.front
    front.write_checkpoint(tmp_path / "checkpoint.csv", problem, label,
                           problem.scale(np.array([0.45, 0.81])))
    assert cli.main(["front", str(NBI / "eight_corner.toml"), "--out", str(tmp_path),
                     "--resume"]) == 0
    log = (tmp_path / "log.txt").read_text()
    assert f"{label}: resumed from its last iterate in checkpoint.csv" in log


def test_checkpoint_reads_back_and_refuses_another_problem(tmp_path):
    problem = analytic.load(NBI / "eight_corner.toml")
    path = tmp_path / "checkpoint.csv"
    x = np.array([0.2, 0.7])
    cli.front.write_checkpoint(path, problem, "some solve", x)
    back = cli.front.read_checkpoint(path, problem)
    assert list(back) == ["some solve"] and np.allclose(back["some solve"], x, atol=1e-15)
    other = analytic.load(NBI / "sphere.toml")
    with pytest.raises(nbi.FrontError, match="not a checkpoint of this problem"):
        cli.front.read_checkpoint(path, other)
    path.write_text(path.read_text().replace("some solve,", "some solve,x"))
    with pytest.raises(nbi.FrontError, match="not a number"):
        cli.front.read_checkpoint(path, problem)


def test_checkpoint_keeps_a_row_a_solve(tmp_path):
    problem = analytic.load(NBI / "eight_corner.toml")
    path = tmp_path / "checkpoint.csv"
    cli.front.write_checkpoint(path, problem, "first", np.array([0.1, 0.2]))
    cli.front.write_checkpoint(path, problem, "second", np.array([0.3, 0.4]))
    cli.front.write_checkpoint(path, problem, "first", np.array([0.5, 0.6]))
    back = cli.front.read_checkpoint(path, problem)
    assert list(back) == ["first", "second"]
    assert np.allclose(back["first"], [0.5, 0.6]) and np.allclose(back["second"], [0.3, 0.4])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(nbi.FrontError, match="appears twice"):
        cli.front.read_checkpoint(path, problem)
