# ----------------------------------------------------------------------------
# tech.py      SKY130 layers and rule values read from the kit
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

GRID = 5    # manufacturing grid, nm


class TechError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "klayout"
    if not path.is_dir():
        raise TechError(f"no KLayout technology under {path}")
    return path


# ============================================================================
# Layers
# ============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise TechError(f"cannot read {path}: {error.strerror}") from None


def read_layers(lyp_path):
    text = read_text(lyp_path)
    names = re.findall(r"<name>\s*([\w.]+) - (\d+)/(\d+)\s*</name>", text)
    if not names:
        raise TechError(f"no layer names found in {lyp_path}")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in names}


# ============================================================================
# Rules
# ============================================================================

RULE_TEXT = re.compile(r'"([a-z0-9]+\.[0-9a-z_/]+)\s*:[^"]*?:\s*([0-9.]+)\s*um(\u00b2?)"')


def read_rules(*deck_paths):
    """Rule values in nm, or in nm2 for an area."""
    rules = {}
    for path in deck_paths:
        for rule, value, squared in RULE_TEXT.findall(read_text(path)):
            scale = 1e6 if squared else 1e3
            rules.setdefault(rule, int(round(float(value) * scale)))
    if not rules:
        raise TechError("no rule values found in the DRC decks")
    return rules


# Each entry names the kit rule that gives the value.
RULE_NAMES = {
    "diff_width":           "difftap.1",
    "gate_width_min":       "difftap.2",
    "diff_space":           "difftap.3",
    "nwell_pdiff_enclose":  "difftap.8",
    "nwell_ndiff_space":    "difftap.9",
    "nwell_ntap_enclose":   "difftap.10",
    "nwell_ptap_space":     "difftap.11",
    "nwell_width":          "nwell.1",
    "poly_width":           "poly.1a",
    "poly_space":           "poly.2",
    "poly_res_width":       "poly.3",
    "poly_diff_space":      "poly.4",
    "poly_tap_space":       "poly.5",
    "gate_tap_space":       "poly.6",
    "sd_length":            "poly.7",
    "endcap":               "poly.8",
    "poly_res_space":       "poly.9",
    "licon_size":           "licon.1",
    "licon_space":          "licon.2",
    "diff_licon_enclose":   "licon.5",
    "tap_licon_enclose":    "licon.7",
    "poly_licon_enclose":   "licon.8",
    "poly_licon_end":       "licon.8a",
    "licon_gate_space":     "licon.11",
    "sd_without_licon":     "licon.12",
    "diff_licon_npc_space": "licon.13",
    "poly_licon_diff_space": "licon.14",
    "npc_licon_enclose":    "licon.15",
    "npc_width":            "npc.1",
    "npc_gate_space":       "npc.4",
    "li_width":             "li.1",
    "li_space":             "li.3",
    "li_licon_end":         "li.5",
    "li_area":              "li.6",
    "mcon_size":            "ct.1",
    "mcon_space":           "ct.2",
    "m1_width":             "m1.1",
    "m1_space":             "m1.2",
    "m1_mcon_enclose":      "m1.4",
    "m1_mcon_end":          "m1.5",
    "m1_area":              "m1.6",
    "via_size":             "via.1a",
    "via_space":            "via.2",
    "m1_via_enclose":       "via.4a",
    "m1_via_end":           "via.5a",
    "m2_width":             "m2.1",
    "m2_space":             "m2.2",
    "m2_via_enclose":       "m2.4",
    "m2_via_end":           "m2.5",
    "m2_area":              "m2.6",
    "via2_size":            "via2.1a",
    "via2_space":           "via2.2",
    "m2_via2_enclose":      "via2.4",
    "m2_via2_end":          "via2.5",
    "m3_width":             "m3.1",
    "m3_space":             "m3.2",
    "m3_via2_enclose":      "m3.4",
    "m3_via2_end":          "m3.5",
    "m3_area":              "m3.6",
    "rpm_width":            "rpm.1a",
    "rpm_space":            "rpm.2",
    "rpm_res_enclose":      "rpm.3",
    "psdm_res_enclose":     "rpm.4",
    "npc_res_enclose":      "rpm.5",
    "implant_width":        "nsdm.1",
}

# The KLayout decks state no implant enclosure of diffusion or tap.  The value
# is the one that the kit's Magic technology grows nsdm and psdm by.
IMPLANT_ENCLOSE = 125

# A poly resistor's end contact is a slot of fixed size (licon.1b/c), whose
# text in the deck holds two figures, so it is given here.
RES_LICON = (190, 2000)

# The KLayout decks do not check latch-up.  Magic's LU.2 and LU.3 grow the
# licons of each tap in steps that add up to 14.915 um, not the 15 um of the
# rule text, and flag any diffusion that the grown licons miss.
TAP_REACH = 14915


class Tech:
    def __init__(self, root=None):
        root = Path(root) if root else kit_root()
        self.layers = read_layers(root / "tech" / "sky130A.lyp")
        deck = root / "drc"
        rules = read_rules(deck / "sky130A.lydrc", deck / "sky130A_mr.drc")
        self.rules = {}
        for name, rule in RULE_NAMES.items():
            if rule not in rules:
                raise TechError(f"rule {rule} ({name}) is not in the kit's DRC decks")
            self.rules[name] = rules[rule]
        self.rules["implant_enclose"] = IMPLANT_ENCLOSE
        self.rules["res_licon_width"], self.rules["res_licon_length"] = RES_LICON
        self.rules["tap_reach"] = TAP_REACH

    def layer(self, name):
        if name not in self.layers:
            raise TechError(f"layer {name} is not in the kit's layer table")
        return self.layers[name]

    def __getitem__(self, name):
        return self.rules[name]


def snap(value, up=True):
    """Round a length in nm to the manufacturing grid."""
    if up:
        return -(-value // GRID) * GRID
    return value // GRID * GRID
