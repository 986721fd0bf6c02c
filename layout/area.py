#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py      Area model of the charge pump core
# ----------------------------------------------------------------------------

import argparse
import math
import numbers
import sys
import tomllib
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIT = Path(__file__).resolve().parent / "area_fit.toml"
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"
PARTS = ("dn_stage", "up_stage", "bias", "driver", "ota")


class AreaError(ValueError):
    pass


# ============================================================================
# Coefficient file
# ============================================================================

# Each table of area_fit.toml and the keys it must hold, all in um
KINDS = ("nfet_01v8", "pfet_01v8")
ROLES = ("source", "cascode", "switch")
STAGES = ("dn_stage", "up_stage")
ROW_KEYS = ("gate_length", "gate_pitch", "ends", "over_width", "least_height")
STAGE_KEYS = ("switch_gap", "ring_width", "row_pitch", "ring_height", "strap_span")
RESISTOR_KEYS = ("width", "over_length")
CAPACITOR_KEYS = ("enclose", "space")
TABLES = {
    **{("row", kind, role): ROW_KEYS for kind in KINDS for role in ROLES},
    **{("stage", name): STAGE_KEYS for name in STAGES},
    ("resistor", "res_high_po_0p35"): RESISTOR_KEYS,
    ("capacitor", "cap_mim_m3_1"): CAPACITOR_KEYS,
}


def check(data, where):
    """The coefficients as {table path: {key: float}}, every one present and finite."""
    coefficients = {}
    for path, keys in TABLES.items():
        name = ".".join(path)
        table = data
        for step in path:
            table = table.get(step) if isinstance(table, dict) else None
        if not isinstance(table, dict):
            raise AreaError(f"{where}: table [{name}] is missing")
        for key in keys:
            if key not in table:
                raise AreaError(f"{where}: [{name}] {key} is missing")
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise AreaError(f"{where}: [{name}] {key} = {value!r} is not a number of um")
        extra = sorted(set(table) - set(keys))
        if extra:
            raise AreaError(f"{where}: [{name}] has unknown key {extra[0]!r}")
        coefficients[path] = {key: float(table[key]) for key in keys}
    return coefficients


@lru_cache(maxsize=4)
def read(path=FIT):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise AreaError(f"{path}: no such coefficient file; run `make area`") from None
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path}: not valid TOML ({error})") from None
    return check(data, path)


# ============================================================================
# Sizes
# ============================================================================

# An lvt row is drawn as its standard kind with an lvtn or hvtp layer around
# it, whose enclosure falls inside a part's overhead. The thick-oxide hold
# gate is taken as a pfet_01v8 row, because only its outline against the
# capacitors is used.
ROW_KIND = {
    "nfet_01v8":     "nfet_01v8",
    "nfet_01v8_lvt": "nfet_01v8",
    "pfet_01v8":     "pfet_01v8",
    "pfet_01v8_lvt": "pfet_01v8",
    "pfet_g5v0d10v5": "pfet_01v8",
}


def group(sizes, part, name, keys):
    """One group of sizes, with keys present and of the right type."""
    if not isinstance(sizes, dict) or part not in sizes:
        raise AreaError(f"sizes have no part [{part}]")
    if name not in sizes[part]:
        raise AreaError(f"sizes have no group [{part}.{name}]")
    entry = sizes[part][name]
    for key in keys:
        if key not in entry:
            raise AreaError(f"[{part}.{name}] has no {key}")
        value = entry[key]
        if key in ("w", "l"):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) \
                    or not math.isfinite(value) or value <= 0:
                raise AreaError(f"[{part}.{name}] {key} = {value!r} is not a length in um")
        elif key in ("fingers", "units"):
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise AreaError(f"[{part}.{name}] {key} = {value!r} is not a whole number "
                                f"of at least 1")
    return entry


def transistor(sizes, part, name):
    entry = group(sizes, part, name, ("device", "w", "l", "fingers"))
    if entry["device"] not in ROW_KIND:
        raise AreaError(f"[{part}.{name}] device {entry['device']!r} has no row model; "
                        f"known: {', '.join(ROW_KIND)}")
    if "units" in entry:
        group(sizes, part, name, ("units",))
    return entry


# ============================================================================
# Rows
# ============================================================================

def row(fit, entry, role, gates):
    """Width and height of a drawn row of gates fingers, dummies included."""
    table = fit[("row", ROW_KIND[entry["device"]], role)]
    width = (table["gate_length"] * gates * entry["l"] + table["gate_pitch"] * gates
             + table["ends"])
    height = max(entry["w"] + table["over_width"], table["least_height"])
    return width, height


# ============================================================================
# Output stages
# ============================================================================

def floored_width(fit, entry, role):
    """The finger width, or the width below which the row stops shrinking."""
    table = fit[("row", ROW_KIND[entry["device"]], role)]
    return max(entry["w"], table["least_height"] - table["over_width"])


def lift(span, offset):
    """How far the switch row is raised over the cascode row's bottom.

    The switch row's OUT, DUM and Y straps cross the cascode row, so the
    generator raises that row until they clear the cascode's X and Y straps
    wherever the two blocks of straps, each centred on its diffusion, would
    meet.  offset is the cascode's floored width less the switch's, and
    span the offset at which the blocks just clear.
    """
    if abs(offset) >= span:
        return 0.0
    return (offset + span) / 2


def stage_folds(fit, sizes, name):
    """Cell area of the stage for each source fold that the generator tries."""
    source, cascode, switch = (transistor(sizes, name, role) for role in ROLES)
    fingers = source["fingers"] * source.get("units", 1)
    folds = [rows for rows in range(1, fingers // 2 + 1) if fingers % (2 * rows) == 0]
    if not folds:
        raise AreaError(f"[{name}.source] has {fingers} fingers, which split into no rows "
                        f"of even length")
    table = fit[("stage", name)]
    cascode_width, cascode_height = row(fit, cascode, "cascode", cascode["fingers"])
    switch_width, switch_height = row(fit, switch, "switch", 2 * switch["fingers"])
    offset = floored_width(fit, cascode, "cascode") - floored_width(fit, switch, "switch")
    upper = max(cascode_height, switch_height + lift(table["strap_span"], offset))
    areas = {}
    for rows in folds:
        source_width, source_height = row(fit, source, "source", fingers // rows + 2)
        width = (max(source_width, cascode_width + table["switch_gap"] + switch_width)
                 + table["ring_width"])
        height = rows * (source_height + table["row_pitch"]) + upper + table["ring_height"]
        areas[rows] = width * height
    return areas


def stage_area(fit, sizes, name):
    return min(stage_folds(fit, sizes, name).values())


# ============================================================================
# Parts not drawn yet
# ============================================================================

# The bias network, steering driver and OTA are not drawn, so their areas
# are estimates until they are.  Each device is one row of its own, drawn as
# a cascode row is, and the sum of its rows is scaled for taps, wells,
# spacing and wiring.  The drawn stages come to 1.5 (UP) and 2.1 (DN) times
# the area of their rows.
BIAS_OVERHEAD   = 1.6   # n and p tap rings and ten nets, rows larger than the UP stage's
DRIVER_OVERHEAD = 2.0   # taps and n-well edges rival devices of 1 to 4 um
OTA_OVERHEAD    = 1.7   # both wells, about 25 nets and dummies at the matched pairs

# Devices of each part as (count, part, group, share), where share divides
# the group's fingers, as for the bias network's fifths of a cascode.
BIAS = (
    (1, "dn_stage", "cascode", 5),      # MRC
    (7, "dn_stage", "source",  1),      # MRS, MFS1 to MFS5, MGS
    (1, "dn_stage", "cascode", 1),      # MFC
    (5, "up_stage", "source",  1),      # MPS1 to MPS5
    (1, "up_stage", "cascode", 1),      # MPC
    (1, "up_stage", "cascode", 5),      # MGD
)
BIAS_RESISTORS = ("rn", "rp")

# Seven delay inverters (four DN taps, three UP taps), two NOR and two NAND
# gates of two inputs, and an output inverter behind each gate
DRIVER = (
    (7, "driver", "delay_n", 1),
    (7, "driver", "delay_p", 1),
    (8, "driver", "gate_n",  1),
    (8, "driver", "gate_p",  1),
    (4, "driver", "out_n",   1),
    (4, "driver", "out_p",   1),
)

OTA = (
    (2, "ota", "reference_n",       1),     # MB1, MR3
    (1, "ota", "reference_p",       1),
    (1, "ota", "reference_cascode", 1),
    (1, "ota", "cascode_gate_n",    1),
    (1, "ota", "cascode_gate_p",    1),
    (1, "ota", "bottom_gate_p",     1),
    (1, "ota", "bottom_gate_n",     1),
    (1, "ota", "crossover_p",       1),
    (1, "ota", "crossover_n",       1),
    (2, "ota", "replica_p",         1),     # MR1, MR4
    (1, "ota", "replica_ab_p",      1),
    (1, "ota", "replica_ab_n",      1),
    (1, "ota", "replica_n",         1),
    (1, "ota", "tail_p",            1),
    (2, "ota", "pair_p",            1),     # MIP1, MIP2
    (1, "ota", "steer_p",           1),     # MIP3
    (1, "ota", "tail_n",            1),
    (2, "ota", "pair_n",            1),     # MIN1, MIN2
    (1, "ota", "steer_n",           1),     # MIN3
    (2, "ota", "top",               1),     # MS1, MS2
    (2, "ota", "top_cascode",       1),     # MS3, MS4
    (1, "ota", "copy_n",            1),
    (1, "ota", "copy_p",            1),
    (2, "ota", "bottom_cascode",    1),     # MS5, MS6
    (2, "ota", "bottom",            1),     # MS7, MS8
    (1, "ota", "ab_n",              1),
    (1, "ota", "ab_p",              1),
    (1, "ota", "out_p",             1),
    (1, "ota", "out_n",             1),
)

# The lower capacitor's via3 contacts lie in a strip beside the upper one:
# 0.08 um from capm2, a 0.32 um contact and 0.08 um of capm around it
# (Magic's sky130A rules for via3 and capm).
VIA3_STRIP = 0.48
# The hold gate's poly and diffusion edges lie this far outside the lower
# capacitor on every side, so no capm edge straddles them (capm.10).
HOLD_PAST = 0.25

DEVICES = {"bias": BIAS, "driver": DRIVER, "ota": OTA}


def rows_area(fit, sizes, devices):
    total = 0.0
    for count, part, name, share in devices:
        entry = transistor(sizes, part, name)
        if entry["fingers"] % share:
            raise AreaError(f"[{part}.{name}] {entry['fingers']} fingers do not split "
                            f"into {share} equal parts")
        width, height = row(fit, entry, "cascode", entry["fingers"] // share)
        total += count * width * height
    return total


def resistor_area(fit, sizes, name):
    entry = group(sizes, "bias", name, ("device", "l"))
    key = ("resistor", entry["device"])
    if key not in fit:
        raise AreaError(f"[bias.{name}] device {entry['device']!r} has no resistor model")
    table = fit[key]
    return table["width"] * (entry["l"] + table["over_length"])


def capacitor(fit, sizes, name):
    entry = group(sizes, "ota", name, ("device", "w", "l"))
    key = ("capacitor", "cap_mim_m3_1")
    if entry["device"] not in ("cap_mim_m3_1", "cap_mim_m3_2"):
        raise AreaError(f"[ota.{name}] device {entry['device']!r} has no capacitor model")
    return entry, fit[key]


def stack_area(fit, sizes):
    """The stacked Miller capacitors with the hold gate under them.

    cap_mim_m3_2 lies over cap_mim_m3_1, whose plate also holds the strip
    of via3 contacts, and met3 encloses the lower plate. The hold gate must
    reach HOLD_PAST beyond the lower plate on every side, its length along
    the capacitors' l.
    """
    lower, table = capacitor(fit, sizes, "miller_lower")
    upper, _ = capacitor(fit, sizes, "miller_upper")
    if lower["w"] < upper["w"] + VIA3_STRIP - 1e-9 or lower["l"] < upper["l"] - 1e-9:
        raise AreaError(f"[ota.miller_upper] {upper['w']:g} x {upper['l']:g} um leaves no "
                        f"via3 strip of {VIA3_STRIP:g} um on [ota.miller_lower] "
                        f"{lower['w']:g} x {lower['l']:g} um")
    hold = transistor(sizes, "ota", "hold")
    if hold["fingers"] != 1 or hold["w"] < lower["w"] + 2 * HOLD_PAST - 1e-9 \
            or hold["l"] < lower["l"] + 2 * HOLD_PAST - 1e-9:
        raise AreaError(f"[ota.hold] must be one gate reaching {HOLD_PAST:g} um past "
                        f"[ota.miller_lower] on every side (capm.10)")
    across, along = row(fit, hold, "cascode", 1)
    width = max(along, lower["w"] + 2 * table["enclose"])
    height = max(across, lower["l"] + 2 * table["enclose"])
    return width * height


# ============================================================================
# Parts
# ============================================================================

def parts(sizes, fit=None):
    """Area in um2 of every part of the core.

    No MIM capacitor may lie over an edge of diffusion, poly, tap, well, li
    or met1 (capm.10), so the OTA's devices lie beside the capacitor stack
    and only the hold gate under it.
    """
    fit = fit or read()
    bias = sum(resistor_area(fit, sizes, name) for name in BIAS_RESISTORS)
    bias += rows_area(fit, sizes, BIAS)
    devices = OTA_OVERHEAD * rows_area(fit, sizes, OTA)
    return {
        "dn_stage": stage_area(fit, sizes, "dn_stage"),
        "up_stage": stage_area(fit, sizes, "up_stage"),
        "bias":     BIAS_OVERHEAD * bias,
        "driver":   DRIVER_OVERHEAD * rows_area(fit, sizes, DRIVER),
        "ota":      devices + stack_area(fit, sizes),
    }


def total(sizes, fit=None):
    return sum(parts(sizes, fit).values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the core area of a sizing.")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--fit", default=FIT)
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from lompar.sizing import SizingError, load
    try:
        areas = parts(load(args.sizing), read(Path(args.fit)))
    except (SizingError, AreaError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for name, area in areas.items():
        print(f"{name:<10}{area:10.1f} um2")
    print(f"{'total':<10}{sum(areas.values()):10.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
