# ----------------------------------------------------------------------------
# report.py      Rule report of one sizing at every corner
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from lompar.problem import EvaluationError


@dataclass(frozen=True)
class Worst:
    """A rule's least margin over its corners."""
    rule: str
    margin: float
    scale: float
    unit: str
    corner: str
    corners: int

    @property
    def scaled(self):
        return self.margin / self.scale

    @property
    def met(self):
        return self.margin >= 0


def split(name):
    """RULE(DEVICE) and CORNER of a row name; CORNER is empty for a row without one."""
    rule, _, corner = name.partition("@")
    return rule, corner


def worst(rules, values):
    """The least margin of each rule over its corners, tightest first.

    Rows are ranked by their margin over their rule's scale, and a tie
    keeps the order in which the rules were given.
    """
    values = list(values)
    if len(values) != len(rules):
        raise EvaluationError(f"{len(values)} values for {len(rules)} rows")
    found = {}
    for rule, value in zip(rules, values):
        if not math.isfinite(value):
            raise EvaluationError(f"row {rule.name} has no finite value ({value})")
        name, corner = split(rule.name)
        count = found[name].corners + 1 if name in found else 1
        if name not in found or value < found[name].margin:
            found[name] = Worst(name, value, rule.scale, rule.unit, corner, count)
        else:
            found[name] = Worst(name, found[name].margin, rule.scale, rule.unit,
                                found[name].corner, count)
    order = {name: index for index, name in enumerate(found)}
    return sorted(found.values(), key=lambda item: (item.scaled, order[item.rule]))


def table(rows):
    """Lines of the report, a row a rule."""
    width = max([len(row.rule) for row in rows] + [4])
    lines = [f"{'rule':<{width}}  {'worst margin':>13}  {'unit':<4}  {'corner':<12}  "
             f"{'corners':>7}  state"]
    for row in rows:
        lines.append(f"{row.rule:<{width}}  {row.margin:>13.5g}  {row.unit:<4}  "
                     f"{row.corner or '-':<12}  {row.corners:>7}  "
                     f"{'met' if row.met else 'MISSED'}")
    return lines
