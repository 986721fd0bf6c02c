# ----------------------------------------------------------------------------
# pelgrom.py      Kit mismatch coefficients and current sigma
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path
from typing import NamedTuple

from lompar.sizing import DEVICES


class PelgromError(ValueError):
    pass


class Coefficients(NamedTuple):
    """Sigma of one device times sqrt(W L fingers), W and L in um."""
    a_vt_mv_um: float
    a_beta_pct_um: float


def _coefficient(where, entry, key):
    if key not in entry:
        raise PelgromError(f"{where}: {key} is missing")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PelgromError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or value < 0:
        raise PelgromError(f"{where}: {key} = {value} must be a finite number of 0 or more")
    return float(value)


def load(path, devices=DEVICES):
    """{device: Coefficients} of every device kind in devices."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PelgromError(f"{path}: no such mismatch table") from None
    except tomllib.TOMLDecodeError as error:
        raise PelgromError(f"{path}: not valid TOML ({error})") from None

    table = {}
    for device in devices:
        entry = data.get(device)
        if entry is None:
            raise PelgromError(f"{path}: [{device}] is missing")
        if not isinstance(entry, dict):
            raise PelgromError(f"{path}: {device} is not a table")
        where = f"{path}: [{device}]"
        table[device] = Coefficients(_coefficient(where, entry, "a_vt"),
                                     _coefficient(where, entry, "a_beta"))
    return table


def sigma(coefficients, gm_over_id, w, l, fingers=1):
    """Relative sigma of the drain current of one device, as a fraction.

    gm_over_id is in 1/V, w and l of one finger in um.
    """
    if not (math.isfinite(gm_over_id) and gm_over_id >= 0):
        raise PelgromError(f"gm_over_id = {gm_over_id} must be a finite number of 0 or more")
    for name, value in (("w", w), ("l", l), ("fingers", fingers)):
        if not (math.isfinite(value) and value > 0):
            raise PelgromError(f"{name} = {value} must be a finite number above 0")
    root_area = math.sqrt(w * l * fingers)
    threshold = gm_over_id * coefficients.a_vt_mv_um * 1e-3 / root_area
    current_factor = coefficients.a_beta_pct_um * 1e-2 / root_area
    return math.hypot(threshold, current_factor)
