# ----------------------------------------------------------------------------
# test_pulse_short.py      The optimiser's pulse bench against the full one
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT

AGREEMENT = 0.2         # fC


def figures(bench):
    """Figures that signoff sim prints for a bench at tt on the schematic."""
    done = subprocess.run(["signoff", "sim", "signoff/charge_pump.toml", bench, "--corner", "tt",
                           "--schematic"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = re.search(rf"^{bench} tt: (.*)$", done.stdout, re.M)
    assert line, f"signoff sim gave no figures for {bench}:\n{done.stdout}{done.stderr}"
    found = {}
    for name, value in re.findall(r"(\w+)=([-\d.e+]+(?:\.\.[-\d.e+]+)?)", line.group(1)):
        found[name] = [float(part) for part in value.split("..")]
    return found


@pytest.fixture(scope="module")
def both():
    return figures("pulse"), figures("pulse_short")


@pytest.mark.parametrize("name", ["q_up_fc", "q_dn_fc"])
def test_short_lone_charges_match(both, name):
    full, short = both
    assert abs(full[name][0] - short[name][0]) <= AGREEMENT


def test_short_net_charge_matches(both):
    """The short deck's one simultaneous pulse is the full deck's first, at 0.9 V."""
    full, short = both
    assert abs(full["q_net_signed"][0] - short["q_net_signed"][0]) <= AGREEMENT
