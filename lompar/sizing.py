# ----------------------------------------------------------------------------
# sizing.py      Read and check a block's sizing file
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

from lompar import evaluate
from lompar.problem import EvaluationError

# Transistor kinds of the kit, whose least sizes and bin edges come from
# its binned models
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
# Thick-oxide kinds, used only as capacitors, so they have no mismatch
# coefficients
THICK = ("pfet_g5v0d10v5",)

# Least body length of each poly resistor, um, whose width the name fixes
RESISTORS = {
    "res_high_po_0p35": 0.50,
}

# Least side of each capacitor, um
CAPACITORS = {
    "cap_mim_m3_1": 2.0,
    "cap_mim_m3_2": 2.0,
}
GRID = 0.005        # um
EDGE_GUARD = 0.005  # um either side of an interior bin edge


class SizingError(ValueError):
    pass


def load(path, required=None, counted=None):
    """Groups of the sizing file as {stage: {group: {key: value}}}.

    required maps each stage to the groups it must hold, and counted names
    the only groups that may be made of several units.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no such sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    for stage, groups in data.items():
        if not isinstance(groups, dict):
            raise SizingError(f"{path}: {stage} is not a table of device groups")
        for group, entry in groups.items():
            check_group(f"{path}: [{stage}.{group}]", entry)
            if counted is not None and "units" in entry and group not in counted:
                raise SizingError(f"{path}: [{stage}.{group}] may not have units; "
                                  f"only {', '.join(counted)} is counted in units")
    for stage, groups in (required or {}).items():
        for group in groups:
            if group not in data.get(stage, {}):
                raise SizingError(f"{path}: [{stage}.{group}] is missing")
    return data


def check_group(where, entry):
    if not isinstance(entry, dict):
        raise SizingError(f"{where} is not a table")
    if entry.get("device") in RESISTORS:
        check_resistor(where, entry)
        return
    if entry.get("device") in CAPACITORS:
        check_capacitor(where, entry)
        return
    # The kind decides which keys a group needs, so it is judged first
    if "device" not in entry:
        raise SizingError(f"{where}: device is missing")
    if entry["device"] not in DEVICES + THICK:
        raise SizingError(f"{where}: device {entry['device']!r} is not one of "
                          f"{', '.join(DEVICES + THICK + tuple(RESISTORS) + tuple(CAPACITORS))}")
    known = {"device", "w", "l", "fingers", "units"}
    for key in entry:
        if key not in known:
            raise SizingError(f"{where}: unknown key {key!r}")
    for key in ("w", "l", "fingers"):
        if key not in entry:
            raise SizingError(f"{where}: {key} is missing")
    device = entry["device"]
    try:
        lengths, widths = evaluate.interior_bins(device)
        least_l, least_w = evaluate.least(device)
    except EvaluationError as error:
        raise SizingError(f"{where}: {error}") from None
    for key, least, edges, kind in (("w", least_w, widths, "width"),
                                    ("l", least_l, lengths, "length")):
        size(where, key, entry[key], device, least, kind)
        edge(where, key, entry[key], device, edges, kind)
        length(where, key, entry[key], least)
    for key in ("fingers", "units"):
        if key in entry:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise SizingError(f"{where}: {key} = {value!r} is not a whole number of at least 1")


def check_resistor(where, entry):
    """A poly resistor of the kit's fixed width, given by its length."""
    for key in entry:
        if key not in ("device", "l"):
            raise SizingError(f"{where}: unknown key {key!r} for a resistor")
    if "l" not in entry:
        raise SizingError(f"{where}: l is missing")
    length(where, "l", entry["l"], RESISTORS[entry["device"]])


def check_capacitor(where, entry):
    """A MIM capacitor given by its two sides."""
    for key in entry:
        if key not in ("device", "w", "l"):
            raise SizingError(f"{where}: unknown key {key!r} for a capacitor")
    for key in ("w", "l"):
        if key not in entry:
            raise SizingError(f"{where}: {key} is missing")
        length(where, key, entry[key], CAPACITORS[entry["device"]])


def size(where, key, value, device, least, kind):
    """A transistor size no smaller than its model's least."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number of um")
    if value < least - 1e-9:
        raise SizingError(f"{where}: {key} = {value} um is below the least {kind} of "
                          f"{device}, {least} um")


def edge(where, key, value, device, edges, kind):
    """A transistor size clear of the interior bin edges of its model.

    The kit's bins do not join exactly, and a size passed as a .param
    expression is binned up to about 2 nm from where a literal size is, so
    the evaluator and the sign-off could read different bins.
    """
    for place in edges:
        if abs(value - place) <= EDGE_GUARD + 1e-9:
            raise SizingError(f"{where}: {key} = {value} um lies within {nm(EDGE_GUARD)} nm "
                              f"of the {kind} bin edge of {device} at {place} um")


def length(where, key, value, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value!r} is not a number of um")
    if value < least - 1e-9:
        raise SizingError(f"{where}: {key} = {value} um is below the kit minimum {least} um")
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise SizingError(f"{where}: {key} = {value} um is off the {GRID} um grid")


def nm(value_um):
    return int(round(value_um * 1000))
