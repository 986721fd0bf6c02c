# ----------------------------------------------------------------------------
# test_output_stage.py      Output stage layouts, ports, widths and shields
# ----------------------------------------------------------------------------

import re
from collections import Counter

import klayout.db as kdb
import pytest

from conftest import CASES, load_script

output_stage = load_script("layout/output_stage.py")
netlist = load_script("blocks/charge_pump/netlist.py")

SIZING = CASES / "sizing"
OWN = CASES / "output_stage"
CELLS = tuple(output_stage.STAGES)
GROUPS = output_stage.GROUPS

# Cases drawn for the geometric checks.  In wide_switch the switch straps
# pass above the cascode's, in the others below.
DRAWN = [SIZING / "valid.toml", OWN / "odd_switch.toml", OWN / "narrow_switch.toml",
         OWN / "wide_switch.toml"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    assert output_stage.main(["--out", str(out), "--sizing", str(SIZING / "valid.toml")]) == 0
    return out


def read_top(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, tech, name):
    index = layout.find_layer(*tech.layer(name))
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


# ============================================================================
# Cells and ports
# ============================================================================

def test_default_sizing_drawn(tmp_path):
    assert output_stage.main(["--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in tmp_path.iterdir()) == [
        "cp_dn_stage.gds", "cp_up_stage.gds"]


@pytest.mark.parametrize("name", CELLS)
def test_ports_labelled(drawn, tech, name):
    layout, top = read_top(drawn / f"{name}.gds")
    assert top.name == name

    pins = [polygon.bbox() for polygon in region(layout, top, tech, "met1.pin").each()]
    labels = {}
    for shape in top.shapes(layout.find_layer(*tech.layer("met1.label"))).each():
        labels[shape.text.string] = shape.text.trans.disp
    assert set(labels) == set(output_stage.STAGES[name]["ports"])
    for net, point in labels.items():
        assert any(pin.contains(kdb.Point(point)) for pin in pins), net


# ============================================================================
# Sizing cases
# ============================================================================

@pytest.mark.parametrize("path", [SIZING / "even_source.toml", OWN / "odd_switch.toml",
                                  OWN / "narrow_switch.toml", OWN / "wide_switch.toml",
                                  OWN / "reach_at_limit.toml"],
                         ids=lambda path: path.stem)
def test_sizing_drawn(tmp_path, path):
    assert output_stage.main(["--out", str(tmp_path), "--sizing", str(path)]) == 0


@pytest.mark.parametrize("path, words", [
    (SIZING / "odd_source.toml",    "even number of fingers"),
    (SIZING / "mixed_kinds.toml",   "mixes device kinds"),
    (SIZING / "w_below.toml",       "[dn_stage.switch]"),
    (SIZING / "missing_group.toml", "is missing"),
    (SIZING / "garbled.toml",       "not valid TOML"),
    (SIZING / "absent.toml",        "no such sizing file"),
    (OWN / "stale_group.toml",      "group bleed of [dn_stage] is not drawn"),
    (OWN / "reach_past.toml",       "from every tap contact (LU.2, LU.3)"),
], ids=lambda value: value.stem if hasattr(value, "stem") else None)
def test_sizing_refused(tmp_path, capsys, path, words):
    code = output_stage.main(["--out", str(tmp_path), "--sizing", str(path)])
    assert code == 1
    assert words in capsys.readouterr().err


# ============================================================================
# Source rows
# ============================================================================

@pytest.mark.parametrize("rows", [1, 2, 5, 10])
@pytest.mark.parametrize("name", CELLS)
def test_source_row_nets(name, rows):
    stage = output_stage.STAGES[name]
    rail = stage["rail"]
    [(diffs, gates)] = output_stage.source_row(stage, {"fingers": 4, "units": 5}, rows)
    assert diffs[:2] == diffs[-2:] == [rail, rail]
    assert gates[0] == gates[-1] == (rail, "b")
    assert gates[1:-1] == [(stage["bias"], "t")] * (20 // rows)
    assert diffs[1:-1] == [(rail, "X")[index % 2] for index in range(20 // rows + 1)]


@pytest.mark.parametrize("fingers, units, rows", [
    (10, 1, 2),
    (2, 5, 2),
    (4, 5, 3),
])
def test_source_row_refused(fingers, units, rows):
    stage = output_stage.STAGES["cp_dn_stage"]
    with pytest.raises(output_stage.LayoutError, match="even number of fingers"):
        output_stage.source_row(stage, {"fingers": fingers, "units": units}, rows)


@pytest.mark.parametrize("group, folds", [
    ({"fingers": 4, "units": 5}, [1, 2, 5, 10]),
    ({"fingers": 2, "units": 5}, [1, 5]),
    ({"fingers": 1, "units": 6}, [1, 3]),
    ({"fingers": 2},             [1]),
    ({"fingers": 3},             []),
    ({"fingers": 1, "units": 5}, []),
])
def test_source_folds(group, folds):
    assert output_stage.source_folds(group) == folds


@pytest.mark.parametrize("areas, rows", [
    ({1: 900, 2: 800}, 2),
    ({1: 800, 2: 900}, 1),
    ({2: 800, 1: 800}, 1),
    ({1: 900, 2: 800, 5: 700}, 5),
    ({1: 900, 2: 700, 5: 800}, 2),
])
def test_smallest_area_chosen(areas, rows):
    assert output_stage.smallest(areas) == rows


def test_smallest_of_none_refused():
    with pytest.raises(output_stage.LayoutError, match="no source row count"):
        output_stage.smallest({})


# The UP source of the case is long enough to fold, the DN source is not.
@pytest.mark.parametrize("name, rows", [("cp_dn_stage", 1), ("cp_up_stage", 2)])
def test_source_folded(drawn, tech, name, rows):
    sizes = output_stage.load(SIZING / "valid.toml")
    assert output_stage.fold(tech, name, sizes) == rows
    source = sizes[output_stage.STAGES[name]["sizes"]]["source"]
    l = round(source["l"] * 1000)

    layout, top = read_top(drawn / f"{name}.gds")
    gates = region(layout, top, tech, "poly.drawing") & region(layout, top, tech, "diff.drawing")
    levels = Counter(polygon.bbox().bottom for polygon in gates.each()
                     if polygon.bbox().width() == l)
    fingers = source["fingers"] * source["units"]
    assert sorted(levels.values()) == [fingers // rows + 2] * rows


# ============================================================================
# Switch row
# ============================================================================

# Every finger lies between Y and its own switch's drain, and both switches
# get the fingers of the sizing file.
@pytest.mark.parametrize("fingers", range(1, 7))
@pytest.mark.parametrize("name", CELLS)
def test_switch_row_nets(name, fingers):
    stage = output_stage.STAGES[name]
    [(diffs, gates)] = output_stage.switch_row(stage, {"fingers": fingers})
    drains = {stage["out_gate"]: "OUT", stage["dum_gate"]: "DUM"}
    for index, (gate, side) in enumerate(gates):
        assert sorted(diffs[index:index + 2]) == sorted(["Y", drains[gate]])
        assert side == ("t" if gate == stage["out_gate"] else "b")
    assert [gate for gate, _ in gates].count(stage["out_gate"]) == fingers
    assert [gate for gate, _ in gates].count(stage["dum_gate"]) == fingers


# ============================================================================
# Drawn gate widths
# ============================================================================

def schematic_width(path, cell, l_um):
    """Total W*m in nm of the devices of one length in a subcircuit."""
    text = path.read_text()
    block = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.S | re.M).group(0)
    total = 0
    for w, l, m in re.findall(r"W=(\S+) L=(\S+) m=(\d+)", block):
        if abs(float(l) - l_um) < 1e-9:
            total += round(float(w) * 1000) * int(m)
    return total


# Each group of the case has a length of its own.  Every source row adds
# one dummy finger at each end.
@pytest.mark.parametrize("group", GROUPS)
@pytest.mark.parametrize("name", CELLS)
def test_group_length_width(drawn, tech, tmp_path, name, group):
    spice = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "valid.toml", spice)
    everything = output_stage.load(SIZING / "valid.toml")
    sizes = everything[output_stage.STAGES[name]["sizes"]]
    lengths = [sizes[other]["l"] for other in GROUPS]
    assert lengths.count(sizes[group]["l"]) == 1
    w, l = round(sizes[group]["w"] * 1000), round(sizes[group]["l"] * 1000)

    layout, top = read_top(drawn / f"{name}.gds")
    gates = region(layout, top, tech, "poly.drawing") & region(layout, top, tech, "diff.drawing")
    boxes = [polygon.bbox() for polygon in gates.each()]
    drawn_width = sum(box.height() for box in boxes if box.width() == l)

    rows = output_stage.fold(tech, name, everything)
    dummies = 2 * rows * w if group == "source" else 0
    assert drawn_width == schematic_width(spice, name, sizes[group]["l"]) + dummies


# A narrow switch stretches its met1 columns towards the gate bars' via pads.
@pytest.mark.parametrize("name", CELLS)
def test_narrow_switch_met1_space(tech, tmp_path, name):
    assert output_stage.main(["--out", str(tmp_path),
                              "--sizing", str(OWN / "narrow_switch.toml")]) == 0
    layout, top = read_top(tmp_path / f"{name}.gds")
    met1 = region(layout, top, tech, "met1.drawing")
    assert met1.space_check(tech["m1_space"]).is_empty()


# ============================================================================
# Tap reach
# ============================================================================

# The reach is measured from the tap licons, as Magic measures LU.2 and LU.3.
@pytest.mark.parametrize("path", DRAWN + [OWN / "reach_at_limit.toml"],
                         ids=lambda path: path.stem)
@pytest.mark.parametrize("name", CELLS)
def test_diffusion_within_tap_reach(tech, tmp_path, name, path):
    assert output_stage.main(["--out", str(tmp_path), "--sizing", str(path)]) == 0
    layout, top = read_top(tmp_path / f"{name}.gds")
    diffusion = region(layout, top, tech, "diff.drawing")
    contacts = (region(layout, top, tech, "licon1.drawing") & region(layout, top, tech, "tap.drawing")
                & region(layout, top, tech, "li1.drawing"))
    assert not diffusion.is_empty() and not contacts.is_empty()
    assert (diffusion - contacts.sized(tech["tap_reach"])).is_empty()


# ============================================================================
# Shielding
# ============================================================================

CONDUCTORS = ("poly.drawing", "licon1.drawing", "li1.drawing", "mcon.drawing",
              "met1.drawing", "via.drawing", "met2.drawing")
SHIELDED = ("poly.drawing", "li1.drawing", "met1.drawing", "met2.drawing")
SHIELD_DISTANCE = 2000  # nm, farther than any row gap


def connect(layout, top, tech):
    """The drawn wiring, devices left out, named by the met1 labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.find_layer(*tech.layer(name)), name) for name in CONDUCTORS]
    labels = l2n.make_text_layer(layout.find_layer(*tech.layer("met1.label")), "labels")
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.connect(layers[CONDUCTORS.index("met1.drawing")], labels)
    l2n.extract_netlist()
    return l2n, layers


def net_shapes(layout, top, tech):
    """{layer: {net name: Region}} from the drawn connectivity and labels."""
    l2n, layers = connect(layout, top, tech)
    circuit = l2n.netlist().circuit_by_name(top.name)
    shapes = {}
    for name, layer in zip(CONDUCTORS, layers):
        shapes[name] = {}
        for net in circuit.each_net():
            if net.name:
                shapes[name][net.name] = l2n.shapes_of_net(net, layer, True)
    return shapes


def unshielded(gates, biases, rail, distance):
    """Facing edges of gates and biases closer than distance, no rail between."""
    pairs = gates.separation_check(biases + rail, distance, False, kdb.Region.Projection,
                                   None, None, None, True)
    return [pair for pair in pairs.each()
            if not kdb.Edges([pair.second]).interacting(biases).is_empty()]


def test_unshielded_found():
    gate = kdb.Region(kdb.Box(0, 0, 10000, 300))
    bias = kdb.Region(kdb.Box(0, 1300, 10000, 1600))
    rail = kdb.Region(kdb.Box(0, 500, 10000, 1100))
    part = kdb.Region(kdb.Box(0, 500, 4000, 1100))
    assert len(unshielded(gate, bias, kdb.Region(), 1001)) == 1
    assert len(unshielded(gate, bias, kdb.Region(), 1000)) == 0
    assert len(unshielded(gate, bias, part, 2000)) == 1
    assert len(unshielded(gate, bias, rail, 2000)) == 0


# Every port and the inner nodes X and Y on a wire of its own, with no
# short and no open between the rows and the trunks.
@pytest.mark.parametrize("path", DRAWN, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", CELLS)
def test_drawn_nets(tech, tmp_path, name, path):
    assert output_stage.main(["--out", str(tmp_path), "--sizing", str(path)]) == 0
    layout, top = read_top(tmp_path / f"{name}.gds")
    l2n, _ = connect(layout, top, tech)
    circuit = l2n.netlist().circuit_by_name(top.name)
    names = sorted(net.name for net in circuit.each_net())
    assert names == sorted(output_stage.STAGES[name]["ports"] + ["", ""])


@pytest.mark.parametrize("path", DRAWN, ids=lambda path: path.stem)
@pytest.mark.parametrize("name", CELLS)
def test_switch_gates_shielded(tech, tmp_path, name, path):
    assert output_stage.main(["--out", str(tmp_path), "--sizing", str(path)]) == 0
    stage = output_stage.STAGES[name]
    layout, top = read_top(tmp_path / f"{name}.gds")
    shapes = net_shapes(layout, top, tech)

    def nets(layer, names):
        found = kdb.Region()
        for net in names:
            found += shapes[layer].get(net, kdb.Region())
        return found

    for layer in SHIELDED:
        gates = nets(layer, (stage["out_gate"], stage["dum_gate"]))
        biases = nets(layer, (stage["bias"], stage["cascode"]))
        rail = nets(layer, (stage["rail"],))
        assert not gates.is_empty() and not biases.is_empty() and not rail.is_empty(), layer
        found = unshielded(gates, biases, rail, SHIELD_DISTANCE)
        assert not found, f"{layer}: {[str(pair) for pair in found][:3]}"
