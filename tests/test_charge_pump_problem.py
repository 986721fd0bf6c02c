# ----------------------------------------------------------------------------
# test_charge_pump_problem.py      Charge pump rows on stand-in figures
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import dc
from lompar.problem import EvaluationError
from lompar.sizing import SizingError
from tests.conftest import CASES, load_script

module = load_script("blocks/charge_pump/problem.py")
# The first cut of the sizing, whose device areas the hand calculations use
PROBLEM = module.ChargePump(sizing=CASES / "charge_pump" / "first_cut.toml")
QUIET = module.QUIET


def figures():
    """A quiet operating point: every margin positive, nothing mismatched."""
    bench = PROBLEM.rules_bench()
    values = {}
    for name in bench.figures(None):
        quantity = name.split("[")[0].rsplit("_", 1)[-1]
        values[name] = {"vds": 0.4, "vgs": 0.6, "vth": 0.5, "gm": 2e-4, "id": 1e-5}.get(
            quantity, 0.0)
        if name.startswith(("up_current", "dn_current")):
            values[name] = 50e-6
        elif name.startswith("supply"):
            values[name] = 100e-6
        elif name.startswith("v_"):
            values[name] = 0.2
    return values


def row(values, name, point=None):
    rows, objectives = PROBLEM.corner_rows(values, PROBLEM.start if point is None else point)
    names = [rule.name[:-len("@tt")] for rule in PROBLEM.rules if rule.name.endswith("@tt")]
    return rows[names.index(name)]


def lesser(values, rule, other, device):
    """The rule, as the lesser of the two smooth rows it is written as."""
    return min(row(values, f"{rule}({device})"), row(values, f"{other}({device})"))


def index(state, point):
    return dc.index_of(state, point)


# ============================================================================
# Each row just past and just inside its limit
# ============================================================================

@pytest.mark.parametrize("offset, met", [(-1e-6, False), (1e-6, True)])
def test_saturation_edge(offset, met):
    values = figures()
    # vgs - vth = 0.1 V, so vds must reach 0.2 V
    values[f"dn_source_vds[{index('dn', 'lo')}]"] = 0.2 + offset
    assert (row(values, "saturation(dn_source:lo:out)") >= 0) == met
    assert row(values, "saturation(dn_source:lo:dum)") > 0


def test_saturation_below_threshold_needs_vsat():
    values = figures()
    values[f"mrs_vgs[{QUIET}]"] = 0.4
    values[f"mrs_vds[{QUIET}]"] = 0.099
    assert row(values, "saturation_vds(mrs)") == pytest.approx(-0.001, abs=1e-12)
    assert row(values, "saturation(mrs)") > 0
    assert lesser(values, "saturation", "saturation_vds", "mrs") == pytest.approx(-0.001,
                                                                                abs=1e-12)


@pytest.mark.parametrize("error, met", [(3.001e-3, False), (-3.001e-3, False), (2.999e-3, True)])
def test_dum_tracking_edge(error, met):
    values = figures()
    values[f"dum[{index('up', 'hi')}]"] = error
    assert (lesser(values, "dum_tracking", "dum_tracking_neg", "ota:hi:up") >= 0) == met


@pytest.mark.parametrize("first, second, met", [(0.2501, 0.2, False), (0.2, 0.2501, False),
                                                (0.2499, 0.2, True)])
def test_equal_drain_edge(first, second, met):
    values = figures()
    values[f"v_up_source_mps_0[{QUIET}]"] = first
    values[f"v_up_source_mps_1[{QUIET}]"] = second
    assert (lesser(values, "equal_drain", "equal_drain_neg", "up_source_mps") >= 0) == met


@pytest.mark.parametrize("current, met", [(200.01e-6, False), (199.99e-6, True)])
def test_supply_current_edge(current, met):
    values = figures()
    values[f"supply[{QUIET}]"] = current
    assert (row(values, "supply_current(block)") >= 0) == met


@pytest.mark.parametrize("current, low, high", [(44.99e-6, False, True), (45.01e-6, True, True),
                                                (55.01e-6, True, False)])
def test_pump_current_edges(current, low, high):
    values = figures()
    values[f"dn_current[{index('dn', 'mid')}]"] = current
    assert (row(values, "pump_current_min(dn)") >= 0) == low
    assert (row(values, "pump_current_max(dn)") >= 0) == high


def with_systematic(values, percent):
    """DN current for a signed mismatch of percent against 50 uA UP."""
    up = values[f"up_current[{index('up', 'mid')}]"]
    values[f"dn_current[{index('dn', 'mid')}]"] = up * (200 - percent) / (200 + percent)
    return values


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("beyond, met", [(1e-4, False), (-1e-4, True)])
def test_random_mismatch_edge(sign, beyond, met):
    values = figures()
    # gm/I of 10 /V leaves room for a systematic part below 6%
    for device in module.MISMATCH_DEVICES.values():
        values[f"{device.label}_gm[{QUIET}]"] = 1e-4
    spread = 1.26 * 3 * 100 * PROBLEM.mismatch_sigma(values, PROBLEM.sized(PROBLEM.start))
    with_systematic(values, sign * (6.0 - spread + beyond))
    assert (lesser(values, "random_mismatch", "random_mismatch_neg", "pump") >= 0) == met


def test_random_mismatch_hand_calculation():
    # gm/I = 20 /V at every device. The DN source and MFS each hold 10
    # fingers of 10 um x 1.01 um (101 um2), the UP source and MPS 20 fingers
    # (202 um2).
    values = figures()
    sizes = PROBLEM.sized(PROBLEM.start)
    table = PROBLEM.table
    expected = 0.0
    for device, area in (("nfet_01v8", 101.0), ("nfet_01v8", 101.0), ("pfet_01v8", 202.0),
                         ("pfet_01v8", 202.0)):
        vt = 20 * table[device].a_vt_mv_um * 1e-3 / math.sqrt(area)
        beta = table[device].a_beta_pct_um * 1e-2 / math.sqrt(area)
        expected += vt ** 2 + beta ** 2
    assert sizes["dn_stage"]["source"]["w"] * sizes["dn_stage"]["source"]["l"] == \
        pytest.approx(10.1, rel=1e-12)
    assert PROBLEM.mismatch_sigma(values, sizes) == pytest.approx(math.sqrt(expected), rel=1e-9)


# Window ends with UP on, the PMOS pair working at LOW and the NMOS pair at HIGH
LOW = index("up", "lo")
HIGH = index("up", "hi")


def offset_row(scale, point=LOW):
    """The offset row at one point with the input pairs' gm scaled there."""
    values = figures()
    for label in module.INPUT_DEVICES:
        values[f"{label}_gm[{point}]"] *= scale
    state, place = dc.SWEEP[point]
    return row(values, f"ota_offset(ota:{place}:{state})")


def test_offset_edge():
    low, high = 0.01, 100.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if offset_row(middle) < 0 else (low, middle)
    assert offset_row(low * (1 - 1e-4)) < 0 <= offset_row(high * (1 + 1e-4))


def test_offset_rows_read_their_own_point():
    values = figures()
    for label in module.INPUT_DEVICES:
        values[f"{label}_gm[{LOW}]"] *= 0.1
    names = [f"ota_offset(ota:{place}:{state})" for place in module.POINTS
             for state in module.PUMP_STATES]
    rows = {name: row(values, name) for name in names}
    assert rows.pop("ota_offset(ota:lo:up)") < 0
    reference = row(figures(), "ota_offset(ota:lo:up)")
    assert list(rows.values()) == pytest.approx([reference] * 5, rel=1e-12)


def test_offset_hand_calculation():
    # Only MIN1 and MIN2 carry current, 10 uA at gm/I = 20 /V, so the
    # input-referred sigma is sqrt(2) sigma_VT of one device with its
    # current-factor term, over 3 fingers of 10 um x 3 um.
    values = figures()
    for device in module.OFFSET_DEVICES:
        if device.label not in ("offset_min1", "offset_min2"):
            values[f"{device.label}_id[{HIGH}]"] = 0.0
            values[f"{device.label}_gm[{HIGH}]"] = 0.0
    coefficients = PROBLEM.table["nfet_01v8_lvt"]
    area = 10.0 * 3.0 * 3
    vt = coefficients.a_vt_mv_um * 1e-3 / math.sqrt(area)
    beta = coefficients.a_beta_pct_um * 1e-2 / math.sqrt(area) / 20
    expected = math.sqrt(2) * math.sqrt(vt ** 2 + beta ** 2)
    assert PROBLEM.offset_sigma(values, PROBLEM.sized(PROBLEM.start), HIGH) == \
        pytest.approx(expected, rel=1e-9)


def test_offset_idle_pair_adds_nothing():
    # The NMOS pair is idle at the low end. The rest carry 10 uA at
    # gm/I = 20 /V: MIP1 and MIP2 of 6 fingers of 10 um x 3 um (180 um2),
    # MS1 and MS2 of 8 fingers of 10 um x 4.01 um (320.8 um2), MS7 and MS8
    # of one finger of 6 um x 6 um (36 um2).
    values = figures()
    for label in ("offset_min1", "offset_min2"):
        values[f"{label}_id[{LOW}]"] = 0.0
        values[f"{label}_gm[{LOW}]"] = 0.0
    sizes = PROBLEM.sized(PROBLEM.start)
    assert [sizes["ota"][name]["w"] * sizes["ota"][name]["l"] * sizes["ota"][name]["fingers"]
            for name in ("pair_p", "top", "bottom")] == pytest.approx([180.0, 320.8, 36.0])
    expected = 0.0
    for device, area in (("pfet_01v8_lvt", 180.0), ("pfet_01v8_lvt", 180.0),
                         ("pfet_01v8", 320.8), ("pfet_01v8", 320.8),
                         ("nfet_01v8", 36.0), ("nfet_01v8", 36.0)):
        coefficients = PROBLEM.table[device]
        vt = coefficients.a_vt_mv_um * 1e-3 / math.sqrt(area)
        beta = coefficients.a_beta_pct_um * 1e-2 / math.sqrt(area) / 20
        expected += vt ** 2 + beta ** 2

    terms = PROBLEM.offset_terms(values, sizes, LOW)
    assert terms["offset_min1"] == terms["offset_min2"] == 0.0
    assert sorted(terms) == sorted(device.label for device in module.OFFSET_DEVICES)
    assert PROBLEM.offset_sigma(values, sizes, LOW) == pytest.approx(math.sqrt(expected),
                                                                     rel=1e-9)


def test_offset_refuses_no_transconductance():
    values = figures()
    point = index("dn", "centre")
    for label in module.INPUT_DEVICES:
        values[f"{label}_gm[{point}]"] = 0.0
    message = f"input pairs carry no transconductance at sweep point {point}$"
    with pytest.raises(EvaluationError, match=message):
        PROBLEM.offset_sigma(values, PROBLEM.sized(PROBLEM.start), point)
    with pytest.raises(EvaluationError, match=message):
        PROBLEM.corner_rows(values, PROBLEM.start)


@pytest.mark.parametrize("total, met", [(5000.001, False), (4999.999, True)])
def test_area_edge(monkeypatch, total, met):
    monkeypatch.setattr(module.area, "total", lambda sizes: total)
    assert (PROBLEM.area_margin(PROBLEM.start) >= 0) == met


# ============================================================================
# Objectives
# ============================================================================

@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0)])
def test_worst_mismatch_over_the_window(first, second):
    values = figures()
    up = 50e-6
    for point, percent in (("lo", first), ("hi", second)):
        values[f"dn_current[{index('dn', point)}]"] = up * (200 - percent) / (200 + percent)
    _, pieces = PROBLEM.corner_rows(values, PROBLEM.start)
    assert max(piece[0] for piece in pieces) == pytest.approx(3.0, rel=1e-12)
    assert [piece[1] for piece in pieces] == pytest.approx([0.9] * 6, rel=1e-12)


@pytest.mark.parametrize("point", module.POINTS)
@pytest.mark.parametrize("percent, met", [(3.001, False), (-3.001, False), (2.999, True),
                                          (-2.999, True)])
def test_window_mismatch_edge(point, percent, met):
    values = figures()
    up = values[f"up_current[{index('up', point)}]"]
    values[f"dn_current[{index('dn', point)}]"] = up * (200 - percent) / (200 + percent)
    device = f"pump:{point}"
    assert (lesser(values, "window_mismatch", "window_mismatch_neg", device) >= 0) == met
    others = [place for place in module.POINTS if place != point]
    assert all(lesser(values, "window_mismatch", "window_mismatch_neg", f"pump:{place}") == 3.0
               for place in others)


def test_mismatch_at_mid_is_not_in_the_window_objective():
    values = with_systematic(figures(), 5.0)
    _, pieces = PROBLEM.corner_rows(values, PROBLEM.start)
    assert max(piece[0] for piece in pieces) == 0.0


# ============================================================================
# Problem
# ============================================================================

def test_rows_of_every_corner():
    per_corner = (len(PROBLEM.rules) - 1) // 21
    assert len(PROBLEM.rules) == 21 * per_corner + 1
    assert PROBLEM.rules[-1].name == "area(core)"
    assert len(PROBLEM.corners) == 21
    assert sum(rule.name.endswith("@sf_1v62_m40") for rule in PROBLEM.rules) == per_corner


def test_start_is_the_designer_sizing():
    start = PROBLEM.start
    assert np.all(start >= PROBLEM.lo) and np.all(start <= PROBLEM.hi)
    assert start[PROBLEM.index("rn_l")] == PROBLEM.sizes["bias"]["rn"]["l"]
    assert start[PROBLEM.index("v_lo")] == 0.45 and start[PROBLEM.index("v_hi")] == 1.35


def test_parametric_cells_share_mirror_sizes():
    cells = PROBLEM.cells(None)
    assert cells.count("W={dn_source_w} L={dn_source_l}") == 5 + 1 + 5 + 1
    assert "L={rn_l}" in cells
    assert cells.count("W={pair_p_w} L=3 m=6") == 2 and "L={hold_l}" not in cells


def test_edges_flag_a_length_on_a_bin_edge():
    point = PROBLEM.start.copy()
    point[PROBLEM.index("dn_source_l")] = 0.5
    point[PROBLEM.index("up_source_l")] = 0.7
    flagged = " ".join(PROBLEM.edges(point))
    assert "dn_source_l = 0.5 um" in flagged and "up_source_l" not in flagged


def test_boxes_start_at_each_model_least_size():
    lvt = module.ChargePump(sizing=CASES / "charge_pump" / "lvt_source.toml")
    number = lvt.index("up_source_l")
    assert lvt.lo[number] == 0.35 and PROBLEM.lo[number] == 0.15
    assert PROBLEM.lo[PROBLEM.index("dn_switch_w")] == 0.42


def test_box_bounds_sit_inside_interior_edges():
    number = PROBLEM.index("dn_source_l")
    assert PROBLEM.hi[number] == pytest.approx(3.99, abs=1e-12)
    edges = PROBLEM.interior_edges()
    assert edges[number] == (0.18, 0.25, 0.5, 1.0, 2.0)
    assert edges[PROBLEM.index("rn_l")] == () and edges[PROBLEM.index("v_lo")] == ()
    # nfet_01v8_lvt has no width edge at 0.55 um
    assert edges[PROBLEM.index("pair_n_w")] == (1.0, 3.0, 5.0, 7.0)
    for item, inside in zip(PROBLEM.parameters, edges):
        assert all(item.lo < edge < item.hi for edge in inside), item.name


def test_sizes_are_scaled_by_their_logarithm():
    assert all(item.log == (item.unit == "um") for item in PROBLEM.parameters)
    point = PROBLEM.start.copy()
    number = PROBLEM.index("dn_source_l")
    # A scaled step of 1e-3 moves a length by the ratio (3.99 / 0.15) ** 1e-3
    point[number] = 1.6
    assert PROBLEM.steps(point, np.full(len(point), 1e-3))[number] == 1e-3
    up, down = PROBLEM.reach(point, 1e-3)
    assert up[number] == pytest.approx(1.6 * ((3.99 / 0.15) ** 1e-3 - 1), rel=1e-9)
    assert down[number] == pytest.approx(1.6 * (1 - (3.99 / 0.15) ** -1e-3), rel=1e-9)


@pytest.mark.parametrize("length, sign", [(0.5, -1), (0.499, -1), (1.3, 1), (0.45, 1)])
def test_steps_turn_back_at_an_edge(length, sign):
    point = PROBLEM.start.copy()
    number = PROBLEM.index("dn_source_l")
    point[number] = length
    assert np.sign(PROBLEM.steps(point, np.full(len(point), 1e-3))[number]) == sign


def test_nokit_sizing_is_refused():
    with pytest.raises(SizingError, match="nokit"):
        module.ChargePump(sizing=CASES / "charge_pump" / "nokit.toml")


# ============================================================================
# Rows checked at solutions
# ============================================================================

def solution_row(loop, pulses, name):
    names = [rule.name[:-len("@tt")] for rule in PROBLEM.solution_rules
             if rule.name.endswith("@tt")]
    return PROBLEM.solution_rows(loop, pulses)[names.index(name)]


LOOP = {"phase_margin_deg": [70.0] * 9}
PULSES = {"q_up_fc": 50.0, "q_dn_fc": 50.0, "q_net_fc": 1.0, "q_net_signed": 1.0,
          "dn_overlap_ps": [60.0, 70.0], "up_overlap_ps": [80.0, 90.0],
          "dn_width_change_ps": 50.0, "up_width_change_ps": 50.0}


@pytest.mark.parametrize("margins, met", [([70.0] * 8 + [59.99], False),
                                          ([59.99] + [70.0] * 8, False),
                                          ([60.01] * 9, True)])
def test_phase_margin_edge(margins, met):
    assert (solution_row({"phase_margin_deg": margins}, PULSES, "phase_margin(ota)") >= 0) == met


@pytest.mark.parametrize("charge, low, high", [(44.99, False, True), (55.01, True, False),
                                               (50.0, True, True)])
def test_charge_edges(charge, low, high):
    pulses = dict(PULSES, q_dn_fc=charge)
    assert (solution_row(LOOP, pulses, "charge_min(q_dn)") >= 0) == low
    assert (solution_row(LOOP, pulses, "charge_max(q_dn)") >= 0) == high
    assert solution_row(LOOP, pulses, "charge_min(q_up)") > 0


@pytest.mark.parametrize("charge, met", [(10.01, False), (9.99, True)])
def test_net_charge_edge(charge, met):
    assert (solution_row(LOOP, dict(PULSES, q_net_fc=charge), "net_charge(block)") >= 0) == met


@pytest.mark.parametrize("overlaps, low, high", [([9.99, 100.0], False, True),
                                                 ([100.0, 9.99], False, True),
                                                 ([150.01, 20.0], True, False),
                                                 ([20.0, 150.01], True, False)])
def test_overlap_edges(overlaps, low, high):
    pulses = dict(PULSES, up_overlap_ps=overlaps)
    assert (solution_row(LOOP, pulses, "overlap_min(up)") >= 0) == low
    assert (solution_row(LOOP, pulses, "overlap_max(up)") >= 0) == high


def test_missing_solution_figure_is_refused():
    pulses = dict(PULSES)
    del pulses["q_net_fc"]
    with pytest.raises(KeyError):
        PROBLEM.solution_rows(LOOP, pulses)


# ============================================================================
# Least-area problem
# ============================================================================

AREA_PROBLEM = module.problem("area", sizing=CASES / "charge_pump" / "first_cut.toml")


def test_least_area_parameters_and_objective():
    assert [item.name for item in AREA_PROBLEM.parameters] == \
        [name for name, _, _, _ in module.AREA_SIZES]
    assert [item.name for item in AREA_PROBLEM.objectives] == ["area"]
    assert not AREA_PROBLEM.area_row
    assert not any(rule.name.startswith("area(") for rule in AREA_PROBLEM.rules)
    assert AREA_PROBLEM.start[AREA_PROBLEM.index("steer_p_w")] == 10.0


def test_least_area_window_is_fixed():
    body = "\n".join(AREA_PROBLEM.rules_bench().body)
    assert "v_lo" not in body and "v_hi" not in body
    assert "{0.45}" in body and "{1.35}" in body and "{(0.45 + 1.35) / 2}" in body


def test_least_area_objective_is_core_area(monkeypatch):
    monkeypatch.setattr(AREA_PROBLEM, "simulate",
                        lambda bench, points, corners=None: {"tt": [figures()]})
    evaluation = AREA_PROBLEM.evaluate(AREA_PROBLEM.start, corners=["tt"])
    total = module.area.total(AREA_PROBLEM.sized(AREA_PROBLEM.start))
    assert np.all(evaluation.objectives[0, :, 0] == pytest.approx(total, rel=1e-12))
    rows, _ = AREA_PROBLEM.corner_rows(figures(), AREA_PROBLEM.start)
    per_corner = len(AREA_PROBLEM.rules) // len(AREA_PROBLEM.corners)
    tt = AREA_PROBLEM.corners.index("tt")
    assert evaluation.rules[0, tt * per_corner:(tt + 1) * per_corner] == pytest.approx(rows)
