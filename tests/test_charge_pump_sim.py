# ----------------------------------------------------------------------------
# test_charge_pump_sim.py      Evaluator against sign-off and hand figures
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import dc
from lompar.problem import saturation_margin
from tests.conftest import ROOT, load_script

module = load_script("blocks/charge_pump/problem.py")
LOW, MID, HIGH = (dc.index_of(state, point) for state, point in
                  (("up", "lo"), ("up", "mid"), ("up", "hi")))

# The second simulation runs at tt unless LOMPAR_CORNER names another corner
CORNER = os.environ.get("LOMPAR_CORNER", "tt")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None,
                                reason="ngspice is not on PATH")


def printed(text, name):
    return [float(value) for value in re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)]


@pytest.fixture(scope="module")
def problem(tmp_path_factory):
    return module.ChargePump(folder=tmp_path_factory.mktemp("evaluate"))


@pytest.fixture(scope="module")
def evaluated(problem):
    return problem.simulate(problem.rules_bench(), [problem.start], [CORNER])[CORNER][0]


@pytest.fixture(scope="module")
def signoff():
    """The sign-off dc bench on the schematic, read from its run log."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the second simulation cannot run")
    done = subprocess.run(["signoff", "sim", "signoff/charge_pump.toml", "dc", "--corner", CORNER,
                           "--schematic", "--samples", "0"], cwd=ROOT, capture_output=True,
                          text=True)
    log = ROOT / "build" / "signoff" / "charge_pump.sim.dc" / "spec" / "dc" / CORNER / "run.log"
    if not re.search(rf"^dc {CORNER}: ", done.stdout, re.M) or not log.exists():
        pytest.fail(f"signoff sim gave no dc figures at {CORNER}:\n{done.stdout}{done.stderr}")
    return log.read_text()


# ============================================================================
# Second simulation at the designer's point
# ============================================================================

def test_pump_currents_within_one_percent(evaluated, signoff):
    up, dn = (1e6 * evaluated[f"{name}[{index}]"] for name, index in
              (("up_current", MID), ("dn_current", dc.index_of("dn", "mid"))))
    assert up == pytest.approx(printed(signoff, "i_up_ua")[0], rel=0.01)
    assert dn == pytest.approx(printed(signoff, "i_dn_ua")[0], rel=0.01)


def test_mismatch_within_five_hundredths_of_a_point(problem, evaluated, signoff):
    up = evaluated[f"up_current[{MID}]"]
    dn = evaluated[f"dn_current[{dc.index_of('dn', 'mid')}]"]
    assert problem.mismatch(up, dn) == pytest.approx(printed(signoff, "mismatch_mid_pct")[0],
                                                      abs=0.05)
    # The sign-off sweep has seven points, and its worst lies at an edge
    _, pieces = problem.corner_rows(evaluated, problem.start)
    assert max(piece[0] for piece in pieces) == pytest.approx(printed(signoff, "mismatch_pct")[0], abs=0.05)


def test_dum_error_within_five_hundredths_of_a_millivolt(evaluated, signoff):
    errors = printed(signoff, "dum_error_mv")
    assert len(errors) == 6
    # Printed as UP alone then DN alone at 0.45 V, 0.9 V and 1.35 V
    order = [(state, point) for point in ("lo", "mid", "hi") for state in ("up", "dn")]
    for (state, point), expected in zip(order, errors):
        value = 1e3 * abs(evaluated[f"dum[{dc.index_of(state, point)}]"])
        assert value == pytest.approx(expected, abs=0.05), f"{state} at {point}"
    quiet = 1e3 * evaluated[f"dum[{module.QUIET}]"]
    assert quiet == pytest.approx(printed(signoff, "ota_offset_mv")[0], abs=0.05)


def test_supply_current_within_one_percent(evaluated, signoff):
    assert 1e6 * evaluated[f"supply[{module.QUIET}]"] == pytest.approx(
        printed(signoff, "iq_ua")[0], rel=0.01)


def test_saturation_margin_by_hand(problem, evaluated):
    """The DN source at the window's lower edge, from its printed figures."""
    log = (problem.evaluator.folder / "rules" / CORNER / "run.log").read_text()
    point = dc.index_of("dn", "lo")
    vds, vgs, vth = (printed(log, f"dn_source_{quantity}[{point}]")[0]
                     for quantity in ("vds", "vgs", "vth"))
    hand = vds - max(vgs - vth, 0.0) - 0.1
    rows, _ = problem.corner_rows(evaluated, problem.start)
    names = [rule.name for rule in problem.rules if rule.name.endswith(f"@{CORNER}")]
    pair = (rows[names.index(f"saturation(dn_source:lo:out)@{CORNER}")],
            rows[names.index(f"saturation_vds(dn_source:lo:out)@{CORNER}")])
    assert min(pair) == pytest.approx(hand, abs=1e-12)
    assert pair[0] == pytest.approx(vds - (vgs - vth) - 0.1, abs=1e-12)
    assert pair[1] == pytest.approx(vds - 0.1, abs=1e-12)
    assert 0.05 < vds < 0.5 and 0.3 < vth < 0.9


# ============================================================================
# Pumps alone against both on and both off
# ============================================================================

def margin(figures, device, state, point, sweep=dc.SWEEP):
    return float(saturation_margin(*(figures[f"{device.label}_{quantity}"
                                             f"[{dc.index_of(state, point, sweep)}]"]
                                     for quantity in module.SATURATION)))


def test_pumps_alone_cover_both_on_and_both_off(problem):
    """Each stage device's margin, steered to OUT and to DUM, as with both
    pumps on and both off, and each OTA device's quiescent margin between
    its margins while it sources and sinks the pump current."""
    sweep = [("both", point) for point in module.POINTS] + \
            [("idle", point) for point in module.POINTS]
    corner = "fs_1v62_125"
    alone = problem.simulate(problem.rules_bench(), [problem.start], [corner])[corner][0]
    steady = problem.simulate(problem.rules_bench(sweep), [problem.start], [corner])[corner][0]
    for point in module.POINTS:
        for device in module.STAGE_DEVICES:
            for state in module.PUMP_STATES:
                other = "both" if module.steering(device, state) == "out" else "idle"
                assert margin(steady, device, other, point, sweep) == pytest.approx(
                    margin(alone, device, state, point), abs=1e-3), (device.label, point, state)
        for device in module.OTA_DEVICES:
            ends = [margin(alone, device, state, point) for state in module.PUMP_STATES]
            for state in ("both", "idle"):
                quiescent = margin(steady, device, state, point, sweep)
                assert min(ends) - 2e-3 <= quiescent <= max(ends) + 2e-3, (device.label, point)


# ============================================================================
# Forward differences at two steps
# ============================================================================

# Each parameter kind and a row that moves with it
KINDS = {
    "width":    ("dn_source_w", "saturation(dn_source:centre:out)@tt"),
    "length":   ("dn_source_l", "saturation(dn_source:centre:out)@tt"),
    "resistor": ("rn_l", "saturation(dn_source:centre:out)@tt"),
    "ota":      ("pair_n_w", "ota_offset(ota:centre:up)@tt"),
    "window":   ("v_lo", "saturation(dn_cascode:lo:out)@tt"),
}
STEPS = (1e-3, 2.5e-4)


@pytest.fixture(scope="module")
def differences(problem):
    """Forward differences of each kind at 0.7 um, inside a length bin, and
    of the length kind 10 nm above the bin edge at 0.5 um."""
    interior = problem.start.copy()
    interior[problem.index("dn_source_l")] = 0.7
    edge = problem.start.copy()
    edge[problem.index("dn_source_l")] = 0.51
    points, plan = [interior, edge], []
    for base_index, base in enumerate((interior, edge)):
        kinds = KINDS.items() if base_index == 0 else [("edge", KINDS["length"])]
        for kind, (name, rule) in kinds:
            for step in STEPS:
                number = problem.index(name)
                scaled = np.zeros(len(base))
                scaled[number] = problem.steps(base, np.full(len(base), step))[number]
                moved = base.copy()
                moved[number] = problem.unscale(problem.scale(base) + scaled)[number]
                plan.append((kind, rule, base_index, len(points), moved[number] - base[number]))
                points.append(moved)
    evaluation = problem.evaluate(np.array(points), corners=["tt"])
    names = [rule.name for rule in problem.rules]
    found = {}
    for kind, rule, base, moved, size in plan:
        row = names.index(rule)
        value = (evaluation.rules[moved, row] - evaluation.rules[base, row]) / size
        found.setdefault(kind, []).append(value)
    return found


@pytest.mark.parametrize("kind", list(KINDS))
def test_interior_difference_agrees_within_five_percent(differences, kind):
    coarse, fine = differences[kind]
    assert coarse != 0
    assert abs(coarse - fine) <= 0.05 * abs(fine), f"{kind}: {coarse:.6g} against {fine:.6g}"


def test_edge_difference_keeps_its_sign(differences):
    coarse, fine = differences["edge"]
    assert np.sign(coarse) == np.sign(fine) != 0



# ============================================================================
# Pelgrom estimate against the long Monte Carlo
# ============================================================================

# Sigma of mismatch_mid_pct over 300 samples of `make mc` on the designer's
# sizing, in percent
MONTE_CARLO = {"tt": 1.100, "sf_1v62_m40": 1.339}


def test_mismatch_estimate_within_twenty_percent_of_monte_carlo(problem):
    values = problem.simulate(problem.rules_bench(), [problem.start], list(MONTE_CARLO))
    sizes = problem.sized(problem.start)
    for corner, sigma in MONTE_CARLO.items():
        estimate = 100 * problem.mismatch_sigma(values[corner][0], sizes)
        assert estimate == pytest.approx(sigma, rel=0.2), corner


# ============================================================================
# Start-up bench against the dc bench
# ============================================================================

def test_settled_start_up_matches_the_dc_bench(signoff, tmp_path):
    """The end of a 1 us ramp with OUT held at 0.9 V is the dc bench's quiet point."""
    startup = load_script("benches/startup.py")
    folder = tmp_path / "tt_1us"
    startup.prepare(folder)
    corner = next(item for item in startup.evaluate.corners(startup.LIMITS)
                  if item.name == CORNER)
    found = startup.run_case(corner, "1us", "held", folder)
    assert found["dum_error_mv"] == pytest.approx(printed(signoff, "ota_offset_mv")[0], abs=0.05)
    assert found["supply_ua"] == pytest.approx(printed(signoff, "iq_ua")[0], rel=0.005)
