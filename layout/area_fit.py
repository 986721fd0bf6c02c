#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area_fit.py      Fit area coefficients to the layout generators
# ----------------------------------------------------------------------------

import argparse
import itertools
import random
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import area  # noqa: E402
from layout.output_stage import (STAGES, cascode_row, fold, source_row,  # noqa: E402
                                 stage_cell, switch_row)
from layout.primitives import Canvas, LayoutError, mos_row, res_high_po  # noqa: E402
from layout.tech import Tech, TechError, kit_root, read_rules  # noqa: E402
from lompar.sizing import SizingError, load, nm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"
SEED = 130

# ============================================================================
# Grids
# ============================================================================

ROW_W = (0.42, 0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 10.0, 20.0)
ROW_L = (0.15, 0.35, 0.5, 1.0, 2.0, 4.0, 10.0, 16.0)
ROW_GATES = {
    "cascode": (1, 2, 3, 5, 8, 12, 24),
    "source":  (4, 6, 8, 12, 22),           # two dummies and an even count between
    "switch":  (2, 4, 6, 8, 12),            # two switches of equal fingers
}
RESISTOR_L = (0.7, 1.0, 2.0, 5.0, 10.0, 17.5, 25.0, 40.0)

# Stages drawn at random from these sizes, each with the generator's own
# choice of source rows.
STAGE_SAMPLES = 150
STAGE_SIZES = {
    "source":  {"w": (1.0, 2.0, 4.0, 6.0, 10.0, 15.0, 20.0),
                "l": (0.15, 0.5, 1.0, 2.0, 4.0), "fingers": (1, 2, 3, 4),
                "units": (1, 2, 3, 4, 5, 6)},
    "cascode": {"w": (1.0, 2.0, 4.0, 6.0, 10.0, 15.0, 20.0),
                "l": (0.15, 0.5, 1.0, 2.0, 4.0), "fingers": (1, 2, 4, 5, 8, 12, 20, 30)},
    "switch":  {"w": (0.42, 0.6, 1.0, 2.0, 3.5, 6.0, 10.0),
                "l": (0.15, 0.25, 0.5), "fingers": (1, 2, 3, 4, 6)},
}
KIND = {"cp_dn_stage": "nfet_01v8", "cp_up_stage": "pfet_01v8"}

# Coefficients are rounded as written, before their errors are taken
DIGITS = 4


def rounded(values):
    return {key: round(float(value), DIGITS) for key, value in values.items()}


# ============================================================================
# Rows
# ============================================================================

def row_segments(stage, role, gates):
    if role == "cascode":
        return cascode_row(stage, {"fingers": gates})
    if role == "source":
        return source_row(stage, {"fingers": gates - 2})
    return switch_row(stage, {"fingers": gates // 2})


def measure_rows(canvas, kind, role):
    """Extent width and height, um, of every row of the grid."""
    stage = STAGES["cp_dn_stage" if kind == "nfet_01v8" else "cp_up_stage"]
    cell = canvas.layout.create_cell(f"{kind}_{role}")
    points = []
    for gates, w, l in itertools.product(ROW_GATES[role], ROW_W, ROW_L):
        drawn = mos_row(canvas, cell, kind, nm(w), nm(l), row_segments(stage, role, gates))
        cell.clear()
        points.append((gates, w, l, drawn.extent.width() / 1000, drawn.extent.height() / 1000))
    return np.array(points)


def fit_row(points):
    """Width linear in gates * L and gates, height W plus a fixed part or a floor."""
    gates, w, l, width, height = points.T
    terms = np.column_stack([gates * l, gates, np.ones_like(gates)])
    (gate_length, gate_pitch, ends), *_ = np.linalg.lstsq(terms, width, rcond=None)
    over_width = float(np.median(height - w))
    floored = height - w > over_width + 0.001
    least_height = float(height[floored].max()) if floored.any() else 0.0
    coefficients = rounded({"gate_length": gate_length, "gate_pitch": gate_pitch,
                            "ends": ends, "over_width": over_width,
                            "least_height": least_height})
    model_width = terms @ np.array([coefficients[key]
                                    for key in ("gate_length", "gate_pitch", "ends")])
    model_height = np.maximum(w + coefficients["over_width"], coefficients["least_height"])
    errors = (np.abs(model_width - width).max(), np.abs(model_height - height).max())
    return coefficients, errors


# ============================================================================
# Resistor
# ============================================================================

def fit_resistor(canvas):
    """Width and the length beyond the body of a res_high_po_0p35, from its cell."""
    cell = canvas.layout.create_cell("resistor")
    points = []
    for length in RESISTOR_L:
        res_high_po(canvas, cell, nm(length))
        box = cell.dbbox()
        cell.clear()
        points.append((length, box.width(), box.height()))
    length, width, height = np.array(points).T
    coefficients = rounded({"width": width.max(), "over_length": np.mean(height - length)})
    model = coefficients["width"] * (length + coefficients["over_length"])
    return coefficients, np.abs(model - width * height).max()


# ============================================================================
# Capacitor
# ============================================================================

def capacitor_rules(root=None):
    """capm spacing and met3 enclosure of capm from the kit's sign-off deck."""
    deck = Path(root or kit_root()) / "drc" / "sky130A_mr.drc"
    rules = read_rules(deck)
    for rule in ("capm.2a", "capm.3"):
        if rule not in rules:
            raise TechError(f"rule {rule} is not in {deck}")
    return rounded({"enclose": rules["capm.3"] / 1000, "space": rules["capm.2a"] / 1000})


# ============================================================================
# Stages
# ============================================================================

def stage_sizes(generator, name):
    """One random stage of the kind that the stage is drawn in."""
    groups = {}
    for role, choices in STAGE_SIZES.items():
        entry = {"device": KIND[name]}
        for key, values in choices.items():
            entry[key] = generator.choice(values)
        groups[role] = entry
    source = groups["source"]
    if source["fingers"] * source["units"] % 2:
        source["fingers"] *= 2
    return groups


def measure_stages(tech, sizing):
    """Cell width, height and source rows of each drawn stage.

    The committed stages come first, then STAGE_SAMPLES random ones.
    """
    generator = random.Random(SEED)
    drawn = {name: [] for name in STAGES}
    for name, stage in STAGES.items():
        samples = [sizing[stage["sizes"]]]
        samples += [stage_sizes(generator, name) for _ in range(STAGE_SAMPLES)]
        for groups in samples:
            sizes = {stage["sizes"]: groups}
            rows = fold(tech, name, sizes)
            canvas = Canvas(tech)
            box = stage_cell(canvas, name, sizes, rows).dbbox()
            drawn[name].append((groups, rows, box.width(), box.height()))
    return drawn


def fit_stage(rows_fit, drawn):
    """Overheads of one stage around its rows, with the generator's folds.

    The switch gap and the strap span are scanned on the grid, and for each
    value the overheads across and up are least-squares fits.
    """
    def row_size(entry, role, gates):
        return area.row(rows_fit, entry, role, gates)

    widths, heights = [], []
    for groups, rows, width, height in drawn:
        source, cascode, switch = (groups[role] for role in area.ROLES)
        fingers = source["fingers"] * source.get("units", 1)
        source_size = row_size(source, "source", fingers // rows + 2)
        cascode_size = row_size(cascode, "cascode", cascode["fingers"])
        switch_size = row_size(switch, "switch", 2 * switch["fingers"])
        widths.append((source_size[0], cascode_size[0] + switch_size[0], width))
        offset = (area.floored_width(rows_fit, cascode, "cascode")
                  - area.floored_width(rows_fit, switch, "switch"))
        heights.append((rows, rows * source_size[1], cascode_size[1], switch_size[1],
                        offset, height))
    widths, heights = np.array(widths), np.array(heights)
    steps = np.arange(0.0, 5.0, 0.005)

    # Across: ring and channels, and the gap between cascode and switch
    best = None
    for gap in steps:
        inner = np.maximum(widths[:, 0], widths[:, 1] + gap)
        ring_width = float(np.mean(widths[:, 2] - inner))
        residual = np.sqrt(np.mean((inner + ring_width - widths[:, 2]) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(gap), ring_width)
    _, switch_gap, ring_width = best

    # Up: a pitch a source row, a fixed part, and the raise of the switch row
    rows, source, cascode, switch, offset, height = heights.T
    terms = np.column_stack([rows, np.ones_like(rows)])
    best = None
    for span in steps:
        lift = np.where(np.abs(offset) < span, (offset + span) / 2, 0.0)
        rest = height - source - np.maximum(cascode, switch + lift)
        (row_pitch, ring_height), *_ = np.linalg.lstsq(terms, rest, rcond=None)
        residual = np.sqrt(np.mean((terms @ [row_pitch, ring_height] - rest) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(span), row_pitch, ring_height)
    _, strap_span, row_pitch, ring_height = best
    return rounded({"switch_gap": switch_gap, "ring_width": ring_width,
                    "row_pitch": row_pitch, "ring_height": ring_height,
                    "strap_span": strap_span})


def stage_errors(fit, part, drawn):
    """Largest relative area error of the model, with its own choice of folds."""
    errors = []
    for groups, _, width, height in drawn:
        model = area.stage_area(fit, {part: groups}, part)
        errors.append(model / (width * height) - 1)
    return float(np.max(np.abs(errors))), errors[0]


# ============================================================================
# File
# ============================================================================

KEY_WIDTH = max(len(key) for keys in area.TABLES.values() for key in keys)


def table(name, values):
    lines = [f"[{name}]"]
    for key, value in values.items():
        lines.append(f"{key:<{KEY_WIDTH}} = {value:9.4f}")
    return lines + [""]


def ruled(title):
    rule = "# " + "=" * 76
    return [rule, f"# {title}", rule, ""]


def text(fits, notes):
    lines = [
        "# " + "-" * 76,
        "# area_fit.toml      Area coefficients fitted to the layout generators",
        "# " + "-" * 76,
        "",
        "# Generated by layout/area_fit.py (`make area`).  Edit that script and run",
        "# it again, never this file.  Lengths are in um.",
        "",
    ]
    lines += ruled("Rows")
    lines += [
        "# width  = gate_length * gates * L + gate_pitch * gates + ends",
        "# height = max(W + over_width, least_height)",
        "",
        "# gates counts every finger drawn, so a source row has its two dummies and",
        "# a switch row both switches.  The size is the row's extent.  Largest error",
        f"# on {notes['rows']} rows: {notes['row_width']:.3f} um in width, "
        f"{notes['row_height']:.3f} um in height.",
        "",
    ]
    for kind in area.KINDS:
        for role in area.ROLES:
            lines += table(f"row.{kind}.{role}", fits[("row", kind, role)])
    lines += ruled("Output stages")
    lines += [
        "# width  = max(source, cascode + switch_gap + switch) + ring_width",
        "# height = rows * (source + row_pitch) + max(cascode, switch + lift) + ring_height",
        "# lift   = (Wc - Ws + strap_span) / 2 where |Wc - Ws| < strap_span, else 0",
        "",
        "# Each term is a row of the stage.  Wc and Ws are the cascode and switch",
        "# finger widths, raised to where their rows stop shrinking (least_height",
        "# less over_width).  The source takes the fold of least area, as in the",
        f"# generator.  Largest area error on {notes['stages']} drawn stages of each kind: "
        f"{100 * notes['dn_stage']:.3f}%",
        f"# (DN) and {100 * notes['up_stage']:.3f}% (UP).",
        "",
    ]
    for name in area.STAGES:
        lines += table(f"stage.{name}", fits[("stage", name)])
    lines += ruled("Resistor and capacitor")
    lines += [
        "# area = width * (l + over_length), the cell of a straight body.  Largest",
        f"# error on {len(RESISTOR_L)} lengths: {notes['resistor']:.3f} um2.",
        "",
    ]
    lines += table("resistor.res_high_po_0p35", fits[("resistor", "res_high_po_0p35")])
    lines += [
        "# Not fitted: capm.3 (met3 enclosure of capm) and capm.2a (capm spacing) as",
        "# read from the kit's sign-off DRC deck.",
        "",
    ]
    lines += table("capacitor.cap_mim_m3_1", fits[("capacitor", "cap_mim_m3_1")])
    return "\n".join(lines).rstrip() + "\n"


# ============================================================================
# Run
# ============================================================================

def fit_all(tech, sizing):
    fits, notes = {}, {}
    row_errors, count = [], 0
    for kind in area.KINDS:
        canvas = Canvas(tech)
        for role in area.ROLES:
            points = measure_rows(canvas, kind, role)
            fits[("row", kind, role)], errors = fit_row(points)
            row_errors.append(errors)
            count += len(points)
    notes["rows"] = count
    notes["row_width"], notes["row_height"] = np.max(row_errors, axis=0)

    fits[("resistor", "res_high_po_0p35")], notes["resistor"] = fit_resistor(Canvas(tech))
    fits[("capacitor", "cap_mim_m3_1")] = capacitor_rules()

    drawn = measure_stages(tech, sizing)
    for name, stage in STAGES.items():
        part = stage["sizes"]
        fits[("stage", part)] = fit_stage(fits, drawn[name])
        notes[part], notes[f"{part}_committed"] = stage_errors(fits, part, drawn[name])
    notes["stages"] = STAGE_SAMPLES + 1
    return fits, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the area model to the generators.")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--out", default=area.FIT)
    args = parser.parse_args(argv)
    try:
        sizing = load(args.sizing, {stage["sizes"]: area.ROLES for stage in STAGES.values()},
                      ("source",))
        fits, notes = fit_all(Tech(), sizing)
    except (SizingError, LayoutError, TechError, area.AreaError) as error:
        print(f"area_fit: {error}", file=sys.stderr)
        return 1
    content = text(fits, notes)
    area.check(tomllib.loads(content), args.out)
    Path(args.out).write_text(content)
    print(f"rows: largest error width {notes['row_width']:.3f} um, "
          f"height {notes['row_height']:.3f} um on {notes['rows']} rows")
    for part in area.STAGES:
        print(f"{part}: largest area error {100 * notes[part]:.3f}% on {notes['stages']} "
              f"stages, committed sizing {100 * notes[f'{part}_committed']:+.3f}%")
    print(f"resistor: largest area error {notes['resistor']:.3f} um2")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
