#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output_stage.py      Charge pump UP and DN output stage layouts
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.primitives import Canvas, LayoutError, mos_row, tap_ring, via1  # noqa: E402
from layout.tech import snap  # noqa: E402
from lompar.sizing import SizingError, load, nm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"
GROUPS = ("source", "switch", "cascode", "bleed")

ROW_GAP = 500           # between the extents of neighbouring rows
RING_CLEARANCE = 600    # from the rows to the inside of the tap ring
TRUNK_WIDTH = 260       # met1, as wide as a via1 pad
TRUNK_SPACE = 140
CHANNEL_CLEARANCE = 400 # from the last trunk to the ring

# Nets of each stage, trunks from left to right.  The rail trunk is last, next
# to the tap ring it is joined to.
STAGES = {
    "cp_dn_stage": {
        "sizes": "dn_stage", "rail": "VSS", "bias": "NBIAS", "cascode": "NCAS",
        "out_gate": "DN", "dum_gate": "DNB",
        "trunks": ["DN", "DNB", "NBIAS", "NCAS", "OUT", "DUM", "X", "A", "B", "VSS"],
        "ports": ["NBIAS", "NCAS", "DN", "DNB", "OUT", "DUM", "VSS"],
    },
    "cp_up_stage": {
        "sizes": "up_stage", "rail": "VDD", "bias": "PBIAS", "cascode": "PCAS",
        "out_gate": "UPB", "dum_gate": "UP",
        "trunks": ["UP", "UPB", "PBIAS", "PCAS", "OUT", "DUM", "X", "A", "B", "VDD"],
        "ports": ["PBIAS", "PCAS", "UP", "UPB", "OUT", "DUM", "VDD"],
    },
}


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


# ============================================================================
# Rows
# ============================================================================

def source_row(stage, group):
    """Source units on one diffusion, a dummy finger at each end."""
    rail, bias = stage["rail"], stage["bias"]
    fingers = group["fingers"] * group.get("units", 1)
    if fingers % 2:
        raise LayoutError(f"the source row needs an even number of fingers, "
                          f"not {fingers}, so that both ends are {rail}")
    diffs = [rail] + alternate(rail, "X", fingers) + [rail]
    gates = [(rail, "b")] + [(bias, "t")] * fingers + [(rail, "b")]
    return [(diffs, gates)]


def switch_row(stage, group):
    """The OUT switch contacted above, the DUM switch below."""
    fingers = group["fingers"]
    return [
        (alternate("A", "X", fingers), [(stage["out_gate"], "t")] * fingers),
        (alternate("X", "B", fingers), [(stage["dum_gate"], "b")] * fingers),
    ]


def bleed_row(stage, group):
    fingers = group["fingers"]
    rail, bias = stage["rail"], stage["bias"]
    return [
        (alternate("A", rail, fingers), [(bias, "t")] * fingers),
        (alternate(rail, "B", fingers), [(bias, "t")] * fingers),
    ]


def cascode_row(stage, group):
    fingers = group["fingers"]
    cascode = stage["cascode"]
    return [
        (alternate("OUT", "A", fingers), [(cascode, "t")] * fingers),
        (alternate("DUM", "B", fingers), [(cascode, "t")] * fingers),
    ]


ROWS = (("source", source_row), ("switch", switch_row),
        ("bleed", bleed_row), ("cascode", cascode_row))


# ============================================================================
# Cell
# ============================================================================

def place_rows(canvas, cell, stage, groups, kind):
    """Draw the rows so that each extent starts ROW_GAP above the last."""
    rows = []
    y = 0
    for group, pattern in ROWS:
        size = groups[group]
        w, l = nm(size["w"]), nm(size["l"])
        segments = pattern(stage, size)
        probe = Canvas(canvas.tech)
        trial = mos_row(probe, probe.layout.create_cell("probe"), kind, w, l, segments, 0, 0)
        origin = y - trial.extent.bottom
        rows.append(mos_row(canvas, cell, kind, w, l, segments, 0, origin))
        y = rows[-1].extent.top + ROW_GAP
    return rows


def stage_cell(canvas, name, sizes):
    stage = STAGES[name]
    groups = sizes[stage["sizes"]]
    kinds = {groups[group]["device"] for group in GROUPS}
    if len(kinds) != 1:
        raise LayoutError(f"{name} mixes device kinds {sorted(kinds)}")
    kind = kinds.pop()
    cell = canvas.layout.create_cell(name)
    rows = place_rows(canvas, cell, stage, groups, kind)

    # Tap ring
    inner = kdb.Box()
    for row in rows:
        inner += row.extent
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    inner = kdb.Box(snap(inner.left, up=False), snap(inner.bottom, up=False),
                    snap(inner.right), snap(inner.top))
    ring = tap_ring(canvas, cell, kind, inner)

    # Trunks in a channel left of the ring
    trunks = {}
    x = ring.left - CHANNEL_CLEARANCE - TRUNK_WIDTH // 2
    for net in reversed(stage["trunks"]):
        trunks[net] = snap(x, up=False)
        x -= TRUNK_WIDTH + TRUNK_SPACE
    half = TRUNK_WIDTH // 2
    for net, middle in trunks.items():
        canvas.box(cell, "met1.drawing", middle - half, ring.bottom, middle + half, ring.top)

    # Rail trunk joined to the ring
    rail = trunks[stage["rail"]]
    canvas.box(cell, "met1.drawing", rail, ring.bottom, ring.left + 320, ring.top)

    # Straps out to their trunks
    for row in rows:
        for net, straps in row.straps.items():
            if net not in trunks:
                raise LayoutError(f"{name}: net {net} has no trunk")
            for strap in straps:
                middle = (strap.bottom + strap.top) // 2
                via1(canvas, cell, trunks[net], middle)
                canvas.box(cell, "met2.drawing", trunks[net] - half - 30, strap.bottom,
                           strap.right, strap.top)

    # Ports
    for net in stage["ports"]:
        middle = trunks[net]
        pin = kdb.Box(middle - half, ring.top - 1000, middle + half, ring.top)
        canvas.label(cell, "met1", net, pin)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the charge pump output stages.")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--out", default=ROOT / "build" / "gds")
    args = parser.parse_args(argv)
    try:
        sizes = load(args.sizing, {STAGES[name]["sizes"]: GROUPS for name in STAGES}, ("source",))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in STAGES:
            canvas = Canvas()
            cell = stage_cell(canvas, name, sizes)
            canvas.layout.write(str(out / f"{name}.gds"))
            box = cell.dbbox()
            print(f"{name}: {box.width():.2f} um x {box.height():.2f} um")
    except (SizingError, LayoutError) as error:
        print(f"output_stage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
