# ----------------------------------------------------------------------------
# test_problem.py      Problem form, case files, rules and front distance
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from conftest import CASES
from lompar import analytic
from lompar.problem import (Objective, Parameter, Problem, ProblemError, Rule,
                            row_name, saturation, saturation_margin)

NBI = CASES / "nbi"
REFUSED = NBI / "refused"


# ============================================================================
# Refused case files
# ============================================================================

CASE_ERRORS = [
    ("not_toml.toml",        ["not valid TOML"]),
    ("absent.toml",          ["no such case file"]),
    ("no_parameter.toml",    ["[[parameter]] is missing"]),
    ("lo_string.toml",       ["parameter p1", "lo = 'zero'"]),
    ("empty_box.toml",       ["parameter p1", "box [0.0, 0.0]"]),
    ("formula_syntax.toml",  ["objective f2", "'p2 +'", "does not parse"]),
    ("formula_unknown.toml", ["objective f2", "'p3'"]),
    ("formula_import.toml",  ["objective f2", "'__import__'"]),
    ("bad_sense.toml",       ["objective f1", "'largest'"]),
    ("one_objective.toml",   ["at least two objectives"]),
    ("no_rule.toml",         ["[[rule]] is missing"]),
    ("twice_named.toml",     ["parameter p1 is named twice"]),
    ("corner_missing.toml",  ["rule circle", "do not match"]),
    ("unknown_key.toml",     ["unknown key 'titel'"]),
    ("no_expr.toml",         ["objective f1", "expr is missing"]),
    ("front_reversed.toml",  ["[front]", "not below"]),
    ("log_word.toml",        ["parameter p1", "log = 'yes'"]),
    ("log_zero.toml",        ["parameter p1", "log-scaled box must lie above zero"]),
]


@pytest.mark.parametrize("name, words", CASE_ERRORS, ids=[item[0] for item in CASE_ERRORS])
def test_refused_case(name, words):
    with pytest.raises(analytic.CaseError) as error:
        analytic.load(REFUSED / name)
    for word in words:
        assert word in str(error.value)


def test_case_corners_and_rows():
    problem = analytic.load(NBI / "two_corner.toml")
    assert problem.corners == ["a", "b"]
    assert [rule.name for rule in problem.rules] == ["circle@a", "circle@b"]
    evaluation = problem.evaluate(np.array([[1.0, 0.2], [1.2, 0.0]]))
    assert evaluation.objectives.shape == (2, 2, 2)
    assert np.allclose(evaluation.rules, [[0.0, 1 - 0.04 - 0.64], [1 - 0.04 - 1.44, 0.0]])


# ============================================================================
# Problem form
# ============================================================================

def parts():
    return ([Parameter("w", 0.42, 20.0, "um"), Parameter("l", 0.15, 4.0, "um")],
            [Objective("mismatch", "min", 1.0, "%"), Objective("window", "max", 0.1, "V")],
            [Rule("saturation(M1)@tt", 0.1, "V")])


def test_problem_scaling_round_trip():
    problem = Problem(*parts())
    p = np.array([[0.42, 4.0], [10.21, 2.075]])
    assert np.allclose(problem.scale(p), [[0.0, 1.0], [0.5, 0.5]])
    assert np.allclose(problem.unscale(problem.scale(p)), p)


def test_log_scaling_hand_calculation():
    """A box of 1 um to 100 um puts 10 um at 0.5, and dp/dx there is 10 ln 100."""
    problem = Problem([Parameter("w", 1.0, 100.0, "um", log=True),
                       Parameter("v", 0.3, 0.9, "V")],
                      [Objective("f1"), Objective("f2")], [])
    assert np.allclose(problem.scale(np.array([10.0, 0.6])), [0.5, 0.5])
    assert np.allclose(problem.unscale(np.array([[0.0, 0.0], [1.0, 1.0]])),
                       [[1.0, 0.3], [100.0, 0.9]])
    assert np.allclose(problem.spans(np.array([0.5, 0.5])), [10.0 * math.log(100.0), 0.6])
    x = np.array([0.37, 0.81])
    assert np.allclose(problem.scale(problem.unscale(x)), x, atol=1e-15)


def test_log_scaled_case_keeps_its_front():
    """The convex case with log-scaled parameters: points on the circle within 1e-4."""
    from lompar import nbi
    problem = analytic.load(NBI / "convex_log.toml")
    assert problem.logarithmic.tolist() == [True, True]
    model = nbi.Model(problem, nbi.Settings())
    result = nbi.compute(problem, model=model)
    for point in result.points:
        assert point.status == "pareto", point.message
        own = model.own(point.g)
        assert abs(1 - (own[0] - 1) ** 2 - (own[1] - 1) ** 2) < 1e-4


def test_maximised_objective_sign():
    _, objectives, _ = parts()
    assert [item.sign for item in objectives] == [1.0, -1.0]


@pytest.mark.parametrize("change, words", [
    (lambda p, o, r: (p + [Parameter("w", 0, 1)], o, r), "parameter w is named twice"),
    (lambda p, o, r: ([Parameter("w", 1.0, 1.0)], o, r), "is empty"),
    (lambda p, o, r: ([Parameter("w", 0.0, math.inf)], o, r), "not finite"),
    (lambda p, o, r: (p, [Objective("a", "most")] + o, r), "neither min nor max"),
    (lambda p, o, r: (p, o[:1], r), "at least two objectives"),
    (lambda p, o, r: (p, o, [Rule("x", 0.0)]), "scale 0.0 is not positive"),
    (lambda p, o, r: (p, [Objective("a", "min", -1.0)] + o[1:], r), "not positive"),
])
def test_problem_refused(change, words):
    with pytest.raises(ProblemError, match=words):
        Problem(*change(*parts()))


# ============================================================================
# Saturation rule
# ============================================================================

def test_row_names():
    assert row_name("saturation", "MC1", "ss_1v62_m40") == "saturation(MC1)@ss_1v62_m40"
    assert saturation("MS2", "tt") == Rule("saturation(MS2)@tt", 0.1, "V")


def test_saturation_above_threshold_is_reference_form():
    """vds - (vgs - Vth) - 0.1 V: 0.3 - (0.75 - 0.6) - 0.1 = 0.05 V."""
    assert saturation_margin(0.3, 0.75, 0.6) == pytest.approx(0.05)


def test_saturation_just_past_limit_above_threshold():
    assert saturation_margin(0.2501, 0.75, 0.6) > 0
    assert saturation_margin(0.2499, 0.75, 0.6) < 0


def test_saturation_below_threshold_fails_under_vsat():
    """vgs - Vth = -60 mV and vds = 99 mV passes the plain form but not this one."""
    vds, vgs, vth = 0.099, 0.54, 0.6
    assert vds - (vgs - vth) - 0.1 > 0
    assert saturation_margin(vds, vgs, vth) == pytest.approx(-0.001)
    assert saturation_margin(0.101, vgs, vth) > 0


def test_saturation_vectorised():
    margins = saturation_margin([0.2, 0.05], [0.8, 0.5], [0.6, 0.6])
    assert np.allclose(margins, [-0.1, -0.05])


# ============================================================================
# Distance from a known front
# ============================================================================

def test_front_distance_hand_calculation():
    """(0.5, 0.5) lies 1 - sqrt(0.5) = 0.2929 inside the unit circle about (1, 1)."""
    problem = analytic.load(NBI / "convex.toml")
    distance = analytic.front_distance(problem.front, [0.5, 0.5], [0.0, 0.0], [1.0, 1.0])
    assert distance == pytest.approx(1 - math.sqrt(0.5), abs=1e-9)


def test_front_distance_normalised():
    """Halving the range of f2 doubles a vertical gap at the front's end."""
    problem = analytic.load(NBI / "convex.toml")
    whole = analytic.front_distance(problem.front, [1.0, -0.01], [0.0, 0.0], [1.0, 1.0])
    half = analytic.front_distance(problem.front, [1.0, -0.01], [0.0, 0.0], [1.0, 0.5])
    assert whole == pytest.approx(0.01, rel=1e-6)
    assert half == pytest.approx(0.02, rel=1e-6)


def test_front_distance_on_front_is_zero():
    problem = analytic.load(NBI / "nonconvex.toml")
    f1 = 0.3
    f2 = float(problem.front(f1)[0])
    assert analytic.front_distance(problem.front, [f1, f2], [0, 0], [1, 1]) < 1e-10


@pytest.mark.parametrize("point, f_max", [([math.nan, 0.5], [1, 1]), ([0.5, 0.5], [0, 1]),
                                          ([0.5], [1, 1])])
def test_front_distance_refuses(point, f_max):
    problem = analytic.load(NBI / "convex.toml")
    with pytest.raises(analytic.CaseError):
        analytic.front_distance(problem.front, point, [0, 0], f_max)
