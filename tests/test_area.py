# ----------------------------------------------------------------------------
# test_area.py      Core area model against the drawn stages and by hand
# ----------------------------------------------------------------------------

import copy
import re
from collections import Counter

import pytest

from conftest import CASES, ROOT, load_script
from layout import area
from layout.primitives import Canvas, mos_row, res_high_po
from layout.tech import TechError
from lompar.sizing import load, nm

output_stage = load_script("layout/output_stage.py")
netlist = load_script("blocks/charge_pump/netlist.py")
area_fit = load_script("layout/area_fit.py")

OWN = CASES / "area"
SIZES = load(ROOT / "blocks" / "charge_pump" / "sizing.toml", netlist.REQUIRED, netlist.COUNTED)
CELLS = {"dn_stage": "cp_dn_stage", "up_stage": "cp_up_stage"}

# Cell areas printed by `make layout` for the committed sizing, um2
FIGURES = {"dn_stage": 741.4, "up_stage": 893.6}


@pytest.fixture(scope="module")
def fit():
    return area.read()


def drawn_area(sizes, part):
    canvas = Canvas()
    cell = output_stage.stage_cell(canvas, CELLS[part], sizes)
    return cell.dbbox().area()


def changed(sizes, part, name, **values):
    sizes = copy.deepcopy(sizes)
    sizes[part][name].update(values)
    return sizes


# A capacitor grown alone leaves the hold gate short of it, which is
# refused, so any group of the stack grows with the other two.
STACK = ("miller_lower", "miller_upper", "hold")


def grown(sizes, part, name, key, factor):
    names = STACK if part == "ota" and name in STACK else (name,)
    sizes = copy.deepcopy(sizes)
    for each in names:
        sizes[part][each][key] *= factor
    return sizes


# ============================================================================
# Output stages against the generator
# ============================================================================

@pytest.mark.parametrize("part", CELLS)
def test_stage_within_ten_percent_of_drawn(fit, part):
    assert area.parts(SIZES, fit)[part] == pytest.approx(drawn_area(SIZES, part), rel=0.10)


@pytest.mark.parametrize("part", CELLS)
def test_stage_within_ten_percent_of_figure(fit, part):
    assert area.parts(SIZES, fit)[part] == pytest.approx(FIGURES[part], rel=0.10)


# The committed stages have the cascode row taller than the switch row, one
# source row, a wider source row in DN and wider cascode and switch rows in
# UP.  The first two cases turn the first two around, and the third raises
# a switch row that has stopped shrinking.
@pytest.mark.parametrize("case", ["stages_switch_taller.toml", "stages_folded.toml",
                                  "stages_narrow_switch.toml"])
@pytest.mark.parametrize("part", CELLS)
def test_stage_cases_within_one_percent(fit, case, part):
    sizes = load(OWN / case)
    assert area.stage_area(fit, sizes, part) == pytest.approx(drawn_area(sizes, part), rel=0.01)


@pytest.mark.parametrize("case, rows", [("stages_folded.toml", 2), ("stages_switch_taller.toml", 1)])
@pytest.mark.parametrize("part", CELLS)
def test_stage_takes_generators_fold(fit, tech, case, part, rows):
    sizes = load(OWN / case)
    folds = area.stage_folds(fit, sizes, part)
    assert output_stage.fold(tech, CELLS[part], sizes) == rows
    assert min(folds, key=folds.get) == rows
    assert area.stage_area(fit, sizes, part) == min(folds.values())


def test_switch_taller_sets_height(fit):
    sizes = load(OWN / "stages_switch_taller.toml")
    cascode = area.row(fit, sizes["dn_stage"]["cascode"], "cascode", 20)
    switch = area.row(fit, sizes["dn_stage"]["switch"], "switch", 4)
    assert switch[1] > cascode[1]


@pytest.mark.parametrize("offset, raised", [(1.995, True), (2.01, False),
                                            (-1.995, True), (-2.01, False)])
def test_lift_at_strap_span(offset, raised):
    lift = area.lift(2.0, offset)
    assert lift == (pytest.approx((offset + 2.0) / 2) if raised else 0.0)


def test_odd_source_refused(fit):
    sizes = changed(SIZES, "dn_stage", "source", fingers=1)
    with pytest.raises(area.AreaError, match=r"\[dn_stage.source\] has 5 fingers"):
        area.parts(sizes, fit)


# ============================================================================
# Rows against the generator
# ============================================================================

# Widths on either side of the least height, where the met1 columns of a
# narrow device outgrow its diffusion.
@pytest.mark.parametrize("kind", area.KINDS)
@pytest.mark.parametrize("w", [0.42, 0.6, 10.0])
def test_row_against_drawn(fit, tech, kind, w):
    stage = output_stage.STAGES["cp_dn_stage" if kind == "nfet_01v8" else "cp_up_stage"]
    canvas = Canvas(tech)
    cell = canvas.layout.create_cell("row")
    for role, gates in (("cascode", 3), ("source", 6), ("switch", 6)):
        drawn = mos_row(canvas, cell, kind, nm(w), nm(0.5),
                        area_fit.row_segments(stage, role, gates))
        cell.clear()
        width, height = area.row(fit, {"device": kind, "w": w, "l": 0.5}, role, gates)
        assert width == pytest.approx(drawn.extent.width() / 1000, abs=0.005)
        assert height == pytest.approx(drawn.extent.height() / 1000, abs=0.005)


def test_resistor_against_drawn(fit, tech):
    canvas = Canvas(tech)
    cell = canvas.layout.create_cell("resistor")
    res_high_po(canvas, cell, nm(17.5))
    sizes = {"bias": {"rn": {"device": "res_high_po_0p35", "l": 17.5}}}
    assert area.resistor_area(fit, sizes, "rn") == pytest.approx(cell.dbbox().area(), abs=0.01)


def test_capacitor_rules_from_kit(fit):
    assert area_fit.capacitor_rules() == fit[("capacitor", "cap_mim_m3_1")]


@pytest.mark.parametrize("root, words", [(OWN / "nocapm", "rule capm.2a is not in"),
                                         (OWN / "nokit", "cannot read")])
def test_capacitor_rules_refused(root, words):
    with pytest.raises(TechError, match=words):
        area_fit.capacitor_rules(root)


# ============================================================================
# Parts not drawn, by hand
# ============================================================================

# Rows of the driver, each (0.28 + L) * gates + 0.54 wide and W + 0.645 high:
#   delay_n  7 x 0.97 x 1.645 =  11.17
#   delay_p  7 x 0.97 x 2.645 =  17.96
#   gate_n   8 x 0.97 x 1.645 =  12.77
#   gate_p   8 x 1.40 x 2.645 =  29.62
#   out_n    4 x 1.40 x 2.645 =  14.81
#   out_p    4 x 1.40 x 4.645 =  26.01
# 112.34 um2 of rows, times 2.0 for taps, wells and wiring.
def test_driver_by_hand(fit):
    assert area.parts(SIZES, fit)["driver"] == pytest.approx(224.7, rel=0.02)


# ============================================================================
# Capacitor stack
# ============================================================================

# The hold gate is one pfet_01v8 cascode finger, 1.0 x 19.5 + 0.28 + 0.54 =
# 20.32 um along l and 45 + 0.645 = 45.645 um along w. The lower plate in
# its capm.3 enclosure (0.14 um) is 44.5 + 0.28 = 44.78 um by 19 + 0.28 =
# 19.28 um, so the gate sets both sides: 45.645 x 20.32 = 927.5 um2.
def test_stack_by_hand(fit):
    hold = SIZES["ota"]["hold"]
    lower = SIZES["ota"]["miller_lower"]
    assert (hold["w"], hold["l"], lower["w"], lower["l"]) == (45.0, 19.5, 44.5, 19.0)
    assert area.stack_area(fit, SIZES) == pytest.approx(45.645 * 20.32, rel=1e-9)


# While the gate reaches 0.25 um past the plate, its row is always larger
# than the plate's 0.14 um enclosure, so the gate alone sets the footprint.
def test_stack_follows_hold_gate(fit):
    assert fit[("capacitor", "cap_mim_m3_1")]["enclose"] == 0.14
    sizes = changed(SIZES, "ota", "hold", w=60.0, l=30.0)
    assert area.stack_area(fit, sizes) == pytest.approx(60.645 * 30.82, rel=1e-9)


# Upper plate sizes against the committed 44.5 x 19 um lower plate
@pytest.mark.parametrize("values, met", [
    ({"w": 44.021}, False),
    ({"w": 44.02}, True),
    ({"l": 19.001}, False),
    ({"l": 19.0}, True),
])
def test_via3_strip_edge(fit, values, met):
    sizes = changed(SIZES, "ota", "miller_upper", **values)
    if met:
        assert area.stack_area(fit, sizes) > 0
    else:
        with pytest.raises(area.AreaError, match=r"\[ota.miller_upper\] .* no via3 strip "
                                                  r"of 0.48 um"):
            area.stack_area(fit, sizes)


# Hold gate sizes against the committed 44.5 x 19 um lower plate. A gate
# 1 nm short reaches 0.25 um past the plate on one side only.
@pytest.mark.parametrize("values, met", [
    ({"w": 44.999}, False),
    ({"w": 45.0}, True),
    ({"l": 19.499}, False),
    ({"l": 19.5}, True),
    ({"w": 22.5, "fingers": 2}, False),
])
def test_hold_reach_edge(fit, values, met):
    sizes = changed(SIZES, "ota", "hold", **values)
    if met:
        assert area.stack_area(fit, sizes) > 0
    else:
        with pytest.raises(area.AreaError, match=r"\[ota.hold\] must be one gate reaching "
                                                  r"0.25 um past"):
            area.stack_area(fit, sizes)


@pytest.mark.parametrize("name", STACK)
def test_stack_group_missing(fit, name):
    sizes = copy.deepcopy(SIZES)
    del sizes["ota"][name]
    with pytest.raises(area.AreaError, match=rf"sizes have no group \[ota.{name}\]"):
        area.parts(sizes, fit)


def test_ota_is_devices_beside_stack(fit):
    devices = area.OTA_OVERHEAD * area.rows_area(fit, SIZES, area.OTA)
    stack = area.stack_area(fit, SIZES)
    assert area.parts(SIZES, fit)["ota"] == pytest.approx(devices + stack, rel=1e-12)
    assert not any(name in STACK for _, _, name, _ in area.OTA)

    larger = grown(SIZES, "ota", "hold", "w", 1.5)
    added = area.stack_area(fit, larger) - stack
    assert added > 0
    assert area.parts(larger, fit)["ota"] == pytest.approx(devices + stack + added, rel=1e-12)


def test_total_is_sum_of_parts(fit):
    parts = area.parts(SIZES, fit)
    assert list(parts) == list(area.PARTS)
    assert area.total(SIZES, fit) == pytest.approx(sum(parts.values()))


# ============================================================================
# Device counts against the netlist
# ============================================================================

LINE = re.compile(r"^X\S+ .*sky130_fd_pr__(\S+) (?:W=(\S+) )?L=(\S+)(?: m=(\d+))?")


def netlist_devices(sizes, part):
    """(part, group, fingers an instance) of every device line, by its unique size."""
    owner = {}
    for owner_part, groups in sizes.items():
        for name, entry in groups.items():
            owner[(entry.get("w"), entry["l"])] = (owner_part, name)
    lines = {"bias": netlist.bias, "driver": netlist.driver, "ota": netlist.ota}[part](sizes)
    found = Counter()
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        _, w, l, count = match.groups()
        key = (float(w) if w else None, float(l))
        found[owner[key] + (int(count) if count else None,)] += 1
    return found


def unique_sizes():
    """The committed sizing with every group a width and length of its own."""
    sizes = copy.deepcopy(SIZES)
    index = 0
    for groups in sizes.values():
        for entry in groups.values():
            index += 1
            if "w" in entry:
                entry["w"] = round(entry["w"] + 0.005 * index, 3)
            entry["l"] = round(entry["l"] + 0.005 * index, 3)
    return sizes


@pytest.mark.parametrize("part", area.DEVICES)
def test_device_counts_follow_netlist(part):
    sizes = unique_sizes()
    expected = Counter()
    for count, owner, name, share in area.DEVICES[part]:
        expected[(owner, name, sizes[owner][name]["fingers"] // share)] += count
    if part == "bias":
        for name in area.BIAS_RESISTORS:
            expected[("bias", name, None)] += 1
    if part == "ota":
        expected[("ota", "miller_lower", None)] += 1
        expected[("ota", "miller_upper", None)] += 1
        expected[("ota", "hold", 1)] += 1
    assert netlist_devices(sizes, part) == expected


# ============================================================================
# Growth with size
# ============================================================================

GROWN = [("dn_stage", "source"), ("dn_stage", "cascode"), ("up_stage", "source"),
         ("up_stage", "cascode"), ("driver", "out_p"), ("ota", "pair_p"), ("ota", "top"),
         ("ota", "steer_p"), ("ota", "steer_n"), ("ota", "hold"), ("ota", "miller_lower")]


@pytest.mark.parametrize("key", ["w", "l"])
@pytest.mark.parametrize("part, name", GROWN)
def test_area_grows(fit, part, name, key):
    larger = grown(SIZES, part, name, key, 1.137)
    assert area.total(larger, fit) > area.total(SIZES, fit)


def test_resistor_grows_with_length(fit):
    larger = changed(SIZES, "bias", "rn", l=SIZES["bias"]["rn"]["l"] * 1.1)
    assert area.total(larger, fit) > area.total(SIZES, fit)


# A group may lie inside the larger of two rows, so only growth is asked
@pytest.mark.parametrize("key", ["w", "l"])
def test_area_never_shrinks(fit, key):
    base = area.total(SIZES, fit)
    for part, groups in SIZES.items():
        for name, entry in groups.items():
            if key in entry:
                larger = grown(SIZES, part, name, key, 1.1)
                assert area.total(larger, fit) >= base, f"[{part}.{name}] {key}"


# ============================================================================
# Refused inputs
# ============================================================================

def test_missing_coefficient_file(tmp_path):
    with pytest.raises(area.AreaError, match="no such coefficient file; run `make area`"):
        area.read(tmp_path / "area_fit.toml")


@pytest.mark.parametrize("case, words", [
    ("garbled.toml",       "not valid TOML"),
    ("missing_table.toml", r"table \[row.nfet_01v8.source\] is missing"),
])
def test_coefficient_file_refused(case, words):
    with pytest.raises(area.AreaError, match=words):
        area.read(OWN / case)


# Each edit of the committed file, and what the refusal must say
EDITS = [
    (r"(\[stage.up_stage\](?:\n.*)*?)\nring_height .*", r"\1",
     r"\[stage.up_stage\] ring_height is missing"),
    (r"(\[row.pfet_01v8.switch\]\n)gate_length  = .*", r'\1gate_length  = "wide"',
     r"\[row.pfet_01v8.switch\] gate_length = 'wide' is not a number"),
    (r"(\[capacitor.cap_mim_m3_1\]\n)", r"\1enclosure    = 0.14\n",
     r"\[capacitor.cap_mim_m3_1\] has unknown key 'enclosure'"),
    (r"(\[resistor.res_high_po_0p35\]\n)width .*", r"\1width        = nan",
     r"\[resistor.res_high_po_0p35\] width = nan is not a number"),
]


@pytest.mark.parametrize("pattern, replacement, words", EDITS,
                         ids=["missing", "string", "unknown", "nan"])
def test_edited_coefficient_refused(tmp_path, pattern, replacement, words):
    text, count = re.subn(pattern, replacement, area.FIT.read_text(), count=1)
    assert count == 1
    path = tmp_path / "area_fit.toml"
    path.write_text(text)
    with pytest.raises(area.AreaError, match=words):
        area.read(path)


def test_missing_group_refused(fit):
    sizes = copy.deepcopy(SIZES)
    del sizes["ota"]["pair_p"]
    with pytest.raises(area.AreaError, match=r"sizes have no group \[ota.pair_p\]"):
        area.parts(sizes, fit)


def test_missing_part_refused(fit):
    sizes = copy.deepcopy(SIZES)
    del sizes["driver"]
    with pytest.raises(area.AreaError, match=r"sizes have no part \[driver\]"):
        area.parts(sizes, fit)


@pytest.mark.parametrize("part, name, values, words", [
    ("ota", "top", {"w": "w_top"}, r"\[ota.top\] w = 'w_top' is not a length"),
    ("up_stage", "switch", {"l": float("inf")}, r"\[up_stage.switch\] l = inf"),
    ("driver", "gate_n", {"fingers": 1.5}, r"\[driver.gate_n\] fingers = 1.5"),
    ("bias", "rp", {"device": "nokit_res"}, r"\[bias.rp\] device 'nokit_res'"),
    ("ota", "copy_n", {"device": "nokit_fet"}, r"\[ota.copy_n\] device 'nokit_fet'"),
    ("ota", "miller_upper", {"device": "nokit"}, r"\[ota.miller_upper\] device 'nokit' has "
                                                 r"no capacitor model"),
    ("ota", "hold", {"device": "nokit"}, r"\[ota.hold\] device 'nokit' has no row model"),
    ("up_stage", "cascode", {"fingers": 21}, r"\[up_stage.cascode\] 21 fingers"),
])
def test_bad_group_refused(fit, part, name, values, words):
    with pytest.raises(area.AreaError, match=words):
        area.parts(changed(SIZES, part, name, **values), fit)


def test_missing_size_refused(fit):
    sizes = copy.deepcopy(SIZES)
    del sizes["ota"]["miller_lower"]["l"]
    with pytest.raises(area.AreaError, match=r"\[ota.miller_lower\] has no l"):
        area.parts(sizes, fit)


# ============================================================================
# Command
# ============================================================================

def test_main_prints_parts(capsys):
    assert area.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == list(area.PARTS) + ["total"]


def test_main_refuses_missing_file(tmp_path, capsys):
    assert area.main(["--fit", str(tmp_path / "area_fit.toml")]) == 1
    assert "no such coefficient file" in capsys.readouterr().err
