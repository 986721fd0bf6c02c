#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output_stage.py      Charge pump UP and DN output stage layouts
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.primitives import TAP_WIDTH, Canvas, LayoutError, mos_row, tap_ring, via1  # noqa: E402
from layout.tech import snap  # noqa: E402
from lompar.sizing import SizingError, load, nm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"
GROUPS = ("source", "cascode", "switch")

ROW_GAP = 500           # between the extents of neighbouring rows
SHIELD_WIDTH = 400      # rail bar under the switch row
SHIELD_SPACE = 350      # from a row extent to the rail bar, npc.2 to a gate bar's npc
SHIELD_VIA_PITCH = 4000
RING_CLEARANCE = 600    # from the rows to the inside of the tap ring
TRUNK_WIDTH = 260       # met1, as wide as a via1 pad
TRUNK_SPACE = 140
CHANNEL_CLEARANCE = 400 # from the first trunk to the ring
PIN_LENGTH = 1000

# Nets of each stage.  Trunks are listed from the ring outwards.  The bias,
# cascode and node trunks run in a channel left of the ring, the switch gate
# trunks in a channel right of it, so that the ring (the stage's rail) lies
# between every switch gate line and every bias line.
STAGES = {
    "cp_dn_stage": {
        "sizes": "dn_stage", "rail": "VSS", "bias": "NBIAS", "cascode": "NCAS",
        "out_gate": "DN", "dum_gate": "DNB",
        "left": ["VSS", "X", "Y", "OUT", "DUM", "NCAS", "NBIAS"],
        "right": ["DN", "DNB"],
        "ports": ["NBIAS", "NCAS", "DN", "DNB", "OUT", "DUM", "VSS"],
    },
    "cp_up_stage": {
        "sizes": "up_stage", "rail": "VDD", "bias": "PBIAS", "cascode": "PCAS",
        "out_gate": "UPB", "dum_gate": "UP",
        "left": ["VDD", "X", "Y", "OUT", "DUM", "PCAS", "PBIAS"],
        "right": ["UPB", "UP"],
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


def cascode_row(stage, group):
    """Gates contacted below, so that the top edge shows only X and Y."""
    fingers = group["fingers"]
    return [(alternate("X", "Y", fingers), [(stage["cascode"], "b")] * fingers)]


def switch_row(stage, group):
    """MW1 and MW2 on one diffusion around shared Y regions.

    Every inner OUT or DUM region sits between two fingers of its own
    switch, so that the gate bars come in pairs.  An even count ends in Y
    at both sides, an odd count in a single OUT finger at one side and a
    single DUM finger at the other.
    """
    fingers = group["fingers"]
    if fingers % 2:
        diffs = ["Y" if index % 2 else ("OUT", "DUM")[index // 2 % 2]
                 for index in range(2 * fingers + 1)]
    else:
        diffs = [("DUM", "OUT")[index // 2 % 2] if index % 2 else "Y"
                 for index in range(2 * fingers + 1)]
    gate = {"OUT": (stage["out_gate"], "t"), "DUM": (stage["dum_gate"], "b")}
    gates = [gate[left if left != "Y" else right] for left, right in zip(diffs, diffs[1:])]
    return [(diffs, gates)]


# Rows from the bottom up, each with the gap above it.  The switch row is
# last, so that its outer gate bars face the ring and its inner ones the
# rail shield.
ROWS = (("source", source_row, ROW_GAP),
        ("cascode", cascode_row, 2 * SHIELD_SPACE + SHIELD_WIDTH),
        ("switch", switch_row, 0))


# ============================================================================
# Cell
# ============================================================================

def place_rows(canvas, cell, stage, groups, kind):
    """Draw the rows, each extent starting its gap above the last."""
    rows = []
    y = 0
    for group, pattern, gap in ROWS:
        size = groups[group]
        w, l = nm(size["w"]), nm(size["l"])
        segments = pattern(stage, size)
        probe = Canvas(canvas.tech)
        trial = mos_row(probe, probe.layout.create_cell("probe"), kind, w, l, segments, 0, 0)
        origin = y - trial.extent.bottom
        rows.append(mos_row(canvas, cell, kind, w, l, segments, 0, origin))
        y = rows[-1].extent.top + gap
    return rows


def spread(start, stop, pitch):
    """Grid positions from start to stop, both included, at most pitch apart."""
    count = max(2, -(-(stop - start) // pitch) + 1)
    return [snap(start + index * (stop - start) // (count - 1), up=False)
            for index in range(count)]


def shield(canvas, cell, ring, bottom, right):
    """Rail bar in poly, li1, met1 and met2 from the ring to right.

    li1 and met1 run into the ring's own and join it.  The poly is tied to
    the li1 and the met2 to the met1 at SHIELD_VIA_PITCH.
    """
    tech = canvas.tech
    top = bottom + SHIELD_WIDTH
    middle = (bottom + top) // 2
    for layer in ("li1.drawing", "met1.drawing"):
        canvas.box(cell, layer, ring.left + TAP_WIDTH // 2, bottom, right, top)

    # Poly, clear of the tap
    left = ring.left + TAP_WIDTH + SHIELD_SPACE
    canvas.box(cell, "poly.drawing", left, bottom, right, top)
    licon = tech["licon_size"]
    end = tech["poly_licon_end"]
    xs = spread(left + end, right - end - licon, SHIELD_VIA_PITCH)
    y = middle - licon // 2
    for x in xs:
        canvas.box(cell, "licon1.drawing", x, y, x + licon, y + licon)
    npc = tech["npc_licon_enclose"]
    canvas.box(cell, "npc.drawing", xs[0] - npc, y - npc, xs[-1] + licon + npc, y + licon + npc)

    # met2 from the inside of the ring
    left = ring.left + TAP_WIDTH
    canvas.box(cell, "met2.drawing", left, bottom, right, top)
    reach = tech["via_size"] // 2 + tech["m2_via_end"]
    for x in spread(left + reach, right - reach, SHIELD_VIA_PITCH):
        via1(canvas, cell, x, middle)


def stage_cell(canvas, name, sizes):
    stage = STAGES[name]
    groups = sizes[stage["sizes"]]
    extra = sorted(set(groups) - set(GROUPS))
    if extra:
        raise LayoutError(f"{name}: group {extra[0]} of [{stage['sizes']}] is not drawn; "
                          f"the stage holds {', '.join(GROUPS)}")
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

    # Rail shield between the cascode and switch rows.  It ends past the
    # wider of the two, because further out it would only load the switch
    # gate strap that runs along it.
    right = snap(max(rows[1].extent.right, rows[2].extent.right) + SHIELD_SPACE)
    shield(canvas, cell, ring, rows[1].extent.top + SHIELD_SPACE, right)

    # Trunks in a channel at each side of the ring
    trunks = {}
    step = TRUNK_WIDTH + TRUNK_SPACE
    start = CHANNEL_CLEARANCE + TRUNK_WIDTH // 2
    for index, net in enumerate(stage["left"]):
        trunks[net] = snap(ring.left - start - index * step, up=False)
    for index, net in enumerate(stage["right"]):
        trunks[net] = snap(ring.right + start + index * step)
    half = TRUNK_WIDTH // 2

    # Straps out to their trunks
    lowest = {}
    for row in rows:
        for net, straps in row.straps.items():
            if net not in trunks:
                raise LayoutError(f"{name}: net {net} has no trunk")
            for strap in straps:
                middle = (strap.bottom + strap.top) // 2
                via1(canvas, cell, trunks[net], middle)
                if net in stage["left"]:
                    canvas.box(cell, "met2.drawing", trunks[net] - half - 30, strap.bottom,
                               strap.right, strap.top)
                else:
                    canvas.box(cell, "met2.drawing", strap.left, strap.bottom,
                               trunks[net] + half + 30, strap.top)
                lowest[net] = min(lowest.get(net, middle), middle)

    # Trunks from their lowest strap up to the pins, the rail over the
    # whole ring and joined to it
    rail = stage["rail"]
    reach = canvas.tech["via_size"] // 2 + canvas.tech["m1_via_end"]
    for net, middle in trunks.items():
        if net not in lowest:
            raise LayoutError(f"{name}: trunk {net} has no strap")
        bottom = min(snap(lowest[net] - reach, up=False), ring.top - PIN_LENGTH)
        if net == rail:
            bottom = ring.bottom
        canvas.box(cell, "met1.drawing", middle - half, bottom, middle + half, ring.top)
    canvas.box(cell, "met1.drawing", trunks[rail], ring.bottom, ring.left + 320, ring.top)

    # Ports
    for net in stage["ports"]:
        middle = trunks[net]
        pin = kdb.Box(middle - half, ring.top - PIN_LENGTH, middle + half, ring.top)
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
            print(f"{name}: {box.width():.2f} um x {box.height():.2f} um "
                  f"= {box.area():.0f} um2")
    except (SizingError, LayoutError) as error:
        print(f"output_stage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
