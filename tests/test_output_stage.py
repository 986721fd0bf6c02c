# ----------------------------------------------------------------------------
# test_output_stage.py      Output stage layouts, ports and drawn widths
# ----------------------------------------------------------------------------

import re

import klayout.db as kdb
import pytest

from conftest import CASES, load_script

output_stage = load_script("layout/output_stage.py")
netlist = load_script("blocks/charge_pump/netlist.py")

SIZING = CASES / "sizing"
CELLS = tuple(output_stage.STAGES)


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
# Refused sizing
# ============================================================================

def test_even_source_drawn(tmp_path):
    assert output_stage.main(["--out", str(tmp_path),
                              "--sizing", str(SIZING / "even_source.toml")]) == 0


@pytest.mark.parametrize("name, words", [
    ("odd_source.toml", "even number of fingers"),
    ("mixed_kinds.toml", "mixes device kinds"),
    ("w_below.toml", "[dn_stage.switch]"),
    ("garbled.toml", "not valid TOML"),
    ("absent.toml", "no such sizing file"),
])
def test_sizing_refused(tmp_path, capsys, name, words):
    code = output_stage.main(["--out", str(tmp_path), "--sizing", str(SIZING / name)])
    assert code == 1
    assert words in capsys.readouterr().err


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


# The bleed devices share the source length, so they are counted on both
# sides.  The source row adds one dummy finger at each end.
@pytest.mark.parametrize("name", CELLS)
def test_source_length_width(drawn, tech, tmp_path, name):
    spice = tmp_path / "charge_pump.spice"
    netlist.write(SIZING / "valid.toml", spice)
    source = output_stage.load(SIZING / "valid.toml")[output_stage.STAGES[name]["sizes"]]["source"]
    w, l = round(source["w"] * 1000), round(source["l"] * 1000)

    layout, top = read_top(drawn / f"{name}.gds")
    gates = region(layout, top, tech, "poly.drawing") & region(layout, top, tech, "diff.drawing")
    boxes = [polygon.bbox() for polygon in gates.each()]
    drawn_width = sum(box.height() for box in boxes if box.width() == l)

    assert drawn_width == schematic_width(spice, name, source["l"]) + 2 * w
