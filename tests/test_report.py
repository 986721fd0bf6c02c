# ----------------------------------------------------------------------------
# test_report.py      Worst margin of each rule over its corners
# ----------------------------------------------------------------------------

import math

import pytest

from lompar import report
from lompar.problem import EvaluationError, Rule

RULES = [Rule("saturation(mrs)@tt", 0.1, "V"), Rule("saturation(mrs)@ss_1v62_m40", 0.1, "V"),
         Rule("supply_current(block)@tt", 1.0, "uA"),
         Rule("supply_current(block)@ss_1v62_m40", 1.0, "uA"), Rule("area(core)", 100.0, "um2")]


@pytest.mark.parametrize("values, corner", [
    ([0.05, 0.02, 30.0, 25.0, 400.0], "ss_1v62_m40"),
    ([0.02, 0.05, 25.0, 30.0, 400.0], "tt"),
])
def test_worst_corner_in_both_orders(values, corner):
    rows = {row.rule: row for row in report.worst(RULES, values)}
    assert rows["saturation(mrs)"].margin == 0.02
    assert rows["saturation(mrs)"].corner == corner
    assert rows["supply_current(block)"].margin == 25.0
    assert rows["supply_current(block)"].corner == corner
    assert rows["area(core)"].corner == "" and rows["saturation(mrs)"].corners == 2


def test_tightest_first_by_scaled_margin():
    rows = report.worst(RULES, [0.05, 0.02, 30.0, 25.0, 400.0])
    # 0.02 V over 0.1 V is 0.2, below 4 for the area and 25 for the current
    assert [row.rule for row in rows] == ["saturation(mrs)", "area(core)",
                                          "supply_current(block)"]


def test_row_just_past_its_limit_is_missed():
    rows = {row.rule: row for row in report.worst(RULES, [1e-9, -1e-9, 1.0, 1.0, 0.0])}
    assert not rows["saturation(mrs)"].met
    assert rows["area(core)"].met


@pytest.mark.parametrize("values, words", [
    ([0.1, 0.1, 1.0, math.nan, 1.0], "no finite value"),
    ([0.1, 0.1, 1.0], "3 values for 5 rows"),
])
def test_worst_refuses(values, words):
    with pytest.raises(EvaluationError, match=words):
        report.worst(RULES, values)


def test_table_marks_a_miss():
    lines = report.table(report.worst(RULES, [0.05, -0.02, 30.0, 25.0, 400.0]))
    assert lines[1].split()[0] == "saturation(mrs)" and lines[1].endswith("MISSED")
    assert all(line.endswith("met") for line in lines[2:])
