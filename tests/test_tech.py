# ----------------------------------------------------------------------------
# test_tech.py      Kit layer table and rule values
# ----------------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES
from layout.tech import Tech, TechError, kit_root, read_layers, read_rules

DECKS = ("sky130A.lydrc", "sky130A_mr.drc")


def fake_root(tmp_path, cut_before=None):
    """A copy of the kit's KLayout files, decks cut short if asked."""
    kit = kit_root()
    (tmp_path / "tech").mkdir()
    (tmp_path / "drc").mkdir()
    shutil.copy(kit / "tech" / "sky130A.lyp", tmp_path / "tech")
    for deck in DECKS:
        text = (kit / "drc" / deck).read_text()
        if cut_before:
            text = text[:text.index(cut_before)].rsplit("\n", 1)[0]
        (tmp_path / "drc" / deck).write_text(text)
    return tmp_path


# ============================================================================
# Kit values
# ============================================================================

@pytest.mark.parametrize("name, value", [
    ("poly_width", 150),
    ("licon_size", 170),
    ("m1_space", 140),
    ("li_area", 56100),
    ("gate_width_min", 420),
])
def test_kit_rule(tech, name, value):
    assert tech[name] == value


def test_kit_layer(tech):
    assert tech.layer("met1.pin") == (68, 16)
    assert tech.layer("met1.label") == (68, 5)
    with pytest.raises(TechError, match="nokit.drawing"):
        tech.layer("nokit.drawing")


# ============================================================================
# Readers
# ============================================================================

def test_one_rule_read():
    assert read_rules(CASES / "tech" / "one_rule.lydrc") == {"poly.1a": 150}


def test_garbled_deck_refused():
    with pytest.raises(TechError, match="no rule values"):
        read_rules(CASES / "tech" / "garbled.lydrc")


def test_one_layer_read():
    assert read_layers(CASES / "tech" / "one_layer.lyp") == {"poly.drawing": (66, 20)}


def test_nameless_layers_refused():
    with pytest.raises(TechError, match="no layer names"):
        read_layers(CASES / "tech" / "nameless.lyp")


# ============================================================================
# Kit folder
# ============================================================================

def test_copied_kit_read(tmp_path):
    assert Tech(fake_root(tmp_path))["m2_area"] == Tech()["m2_area"]


def test_truncated_deck_refused(tmp_path):
    root = fake_root(tmp_path, cut_before='"m2.1')
    with pytest.raises(TechError, match=r"rule m2\.1 \(m2_width\)"):
        Tech(root)


def test_missing_deck_refused(tmp_path):
    root = fake_root(tmp_path)
    (root / "drc" / "sky130A_mr.drc").unlink()
    with pytest.raises(TechError):
        Tech(root)


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TechError, match="PDK_ROOT"):
        kit_root()


def test_kit_root_empty(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(TechError, match="no KLayout technology"):
        kit_root()
