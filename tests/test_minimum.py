# ----------------------------------------------------------------------------
# test_minimum.py      Individual minimum of one objective and its rows
# ----------------------------------------------------------------------------

import csv

import numpy as np
import pytest

from conftest import CASES
from lompar import analytic, cli, nbi, sensitivity

NBI = CASES / "nbi"
CASE = NBI / "minimum.toml"
SINGLE = NBI / "single"


def read_csv(path):
    with path.open() as handle:
        return list(csv.DictReader(handle))


def change(row):
    """The active.csv column of the objective's change, named after its unit."""
    names = [name for name in row if name.startswith("change_") and name.endswith("_per_unit")]
    assert len(names) == 1, list(row)
    return float(row[names[0]])


@pytest.fixture(scope="module")
def minimum(tmp_path_factory):
    out = tmp_path_factory.mktemp("minimum")
    code = cli.main(["minimum", str(CASE), "--objective", "f1", "--out", str(out)])
    return code, out


# ============================================================================
# Minimum of f1 held by the curve
# ============================================================================

def test_least_f1(minimum):
    code, out = minimum
    assert code == 0
    points = read_csv(out / "minimum.csv")
    assert len(points) == 1
    assert points[0]["status"] == "pareto"
    assert float(points[0]["f1"]) == pytest.approx(0.5, abs=1e-4)
    assert float(points[0]["p2"]) == pytest.approx(1.0, abs=1e-2)


def test_curve_active_with_its_sensitivity(minimum):
    _, out = minimum
    rows = {row["name"]: row for row in read_csv(out / "active.csv")}
    assert "curve" in rows
    assert rows["curve"]["kind"] == "rule" and rows["curve"]["state"] == "active"
    assert change(rows["curve"]) == pytest.approx(-0.5, rel=0.01)
    assert all(row["state"] != "active" for name, row in rows.items() if name != "curve")
    assert "curve" in (out / "active.txt").read_text()


def test_minimum_activities_from_own_solve():
    problem = analytic.load(CASE)
    model = nbi.Model(problem, nbi.Settings())
    point = nbi.individual_minimum(model, 0)
    assert point.extra["solve"] is not None and point.extra["own_solve"] is not None
    point.index = 0
    found = sensitivity.minimum_activities(model, point, 0)
    active = [item for item in found if item.state == "active"]
    assert [item.name for item in active] == ["curve"]
    assert active[0].sensitivity[0] == pytest.approx(-0.5, rel=0.01)
    assert active[0].sensitivity[1] == 0.0


# ============================================================================
# One-objective problem
# ============================================================================

def test_single_problem_has_its_minimum(tmp_path):
    assert cli.main(["minimum", str(SINGLE), "--objective", "f1", "--out", str(tmp_path)]) == 0
    points = read_csv(tmp_path / "minimum.csv")
    assert float(points[0]["f1"]) == pytest.approx(0.5, abs=1e-4)
    rows = {row["name"]: row for row in read_csv(tmp_path / "active.csv")}
    assert change(rows["curve"]) == pytest.approx(-0.5, rel=0.01)


def test_front_refuses_one_objective(tmp_path, capsys):
    problem = cli.load_problem(SINGLE)
    assert len(problem.objectives) == 1
    with pytest.raises(nbi.FrontError, match="at least two objectives, got 1"):
        nbi.compute(problem)
    assert cli.main(["front", str(SINGLE), "--out", str(tmp_path)]) == 1
    assert "at least two objectives" in capsys.readouterr().err
    assert not (tmp_path / "front.csv").exists()


def test_front_refuses_one_objective_case(tmp_path, capsys):
    case = NBI / "refused" / "one_objective.toml"
    assert cli.main(["front", str(case), "--out", str(tmp_path)]) == 1
    assert "at least two objectives" in capsys.readouterr().err


# ============================================================================
# Refused commands
# ============================================================================

def test_unknown_objective_refused(tmp_path, capsys):
    out = tmp_path / "out"
    assert cli.main(["minimum", str(CASE), "--objective", "f3", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "no objective 'f3'" in error and "f1, f2" in error
    assert not out.exists()


def test_objective_is_required(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["minimum", str(CASE)])
    assert stop.value.code == 2
    assert "--objective" in capsys.readouterr().err


def test_minimum_settings_from_command_line(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["minimum", str(CASE), "--objective", "f1", "--starts", "2",
                     "--out", str(out)]) == 0
    log = (out / "log.txt").read_text()
    assert "starts=2" in log and "2 of 2 starts feasible" in log
    assert np.isfinite(float(read_csv(out / "minimum.csv")[0]["f1"]))


# ============================================================================
# Crossing a model bin edge
# ============================================================================

class EdgedSingle:
    """f1 alone, started at p1 = 1.5 above a model bin edge at p1 = 0.7."""

    edge_guard = 0.01
    start = np.array([1.5, 1.0])

    def __init__(self, problem):
        self.inner = problem

    def __getattr__(self, name):
        return getattr(self.inner, name)

    def interior_edges(self):
        return [(0.7,), ()]


def test_crossing_round_passes_the_edge_that_holds_the_minimum():
    """The first minimum stops 0.01 above the edge, and the size moved to
    0.01 below it reaches the free minimum, f1 = 0.5."""
    single = cli.load_problem(SINGLE)
    problem = EdgedSingle(single)
    model = nbi.Model(problem, nbi.Settings(starts=1))
    held = nbi.individual_minimum(model, 0)
    assert problem.unscale(held.x)[0] == pytest.approx(0.71, abs=1e-6)

    x, moved = nbi.crossed(model, held)
    assert moved == ["p1 past 0.7"]
    assert problem.unscale(x)[0] == pytest.approx(0.69, abs=1e-9)
    found = nbi.minimum_from(model, 0, x, "crossing round 1")
    assert found.solved, found.message
    assert model.own(found.g)[0] == pytest.approx(0.5, abs=1e-4)

    # Below the edge nothing holds the point any more
    _, moved = nbi.crossed(model, found)
    assert moved == []


def test_crossing_leaves_an_edge_that_costs_nothing():
    """Started below the edge, the minimum never meets it, so no size moves."""
    single = cli.load_problem(SINGLE)
    problem = EdgedSingle(single)
    problem.start = np.array([0.6, 1.0])
    model = nbi.Model(problem, nbi.Settings(starts=1))
    point = nbi.individual_minimum(model, 0)
    assert model.own(point.g)[0] == pytest.approx(0.5, abs=1e-4)
    assert nbi.crossed(model, point)[1] == []


def test_crossing_rounds_end_where_no_edge_holds(tmp_path):
    assert cli.main(["minimum", str(SINGLE), "--objective", "f1", "--out", str(tmp_path),
                     "--crossings", "2"]) == 0
    log = (tmp_path / "log.txt").read_text()
    assert "crossing round 1: no edge holds the minimum at a cost" in log
    assert "crossing round 2" not in log
