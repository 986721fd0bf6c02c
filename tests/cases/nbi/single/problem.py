# ----------------------------------------------------------------------------
# problem.py      Minimum case with f1 as its only objective
# ----------------------------------------------------------------------------

from pathlib import Path

from lompar import analytic

CASE = Path(__file__).resolve().parents[1] / "minimum.toml"


class Single(analytic.FormulaProblem):
    single = True


def problem(**settings):
    case = analytic.load(CASE)
    return Single(f"{case.title}, f1 alone", case.parameters, case.objectives[:1], case.rules,
                  case.corners, case.objective_formulas[:1], case.rule_formulas,
                  step=case.step, settings=settings)
