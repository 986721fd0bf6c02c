#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# output_stage.py      Charge pump UP and DN output stage layouts
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.primitives import (TAP_WIDTH, Canvas, LayoutError, mos_row, tap_ring,  # noqa: E402
                               tap_strip, untapped, via1)
from layout.tech import snap  # noqa: E402
from lompar.sizing import SizingError, load, nm  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "blocks" / "charge_pump" / "sizing.toml"
GROUPS = ("source", "cascode", "switch")

ROW_SPACE = 350         # row extent to a tap strip or shield, npc.2 to a gate bar's npc
SHIELD_WIDTH = 400      # rail poly of the shield
SHIELD_GAP = 120        # strip to shield poly, Magic's licon.9 + psdm.5a for its licons
SHIELD_VIA_PITCH = 4000
RING_CLEARANCE = 350    # from the rows to the inside of the tap ring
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

def source_row(stage, group, rows=1):
    """One of rows equal source rows, a dummy finger at each end."""
    rail, bias = stage["rail"], stage["bias"]
    fingers = group["fingers"] * group.get("units", 1)
    if fingers % (2 * rows):
        raise LayoutError(f"[{stage['sizes']}.source] needs an even number of fingers in "
                          f"every row, so that each ends in {rail}, not {fingers} in "
                          f"{rows} row{'s' * (rows > 1)}")
    diffs = [rail] + alternate(rail, "X", fingers // rows) + [rail]
    gates = [(rail, "b")] + [(bias, "t")] * (fingers // rows) + [(rail, "b")]
    return [(diffs, gates)]


def source_folds(group):
    """Row counts that split the source into equal rows of even length."""
    fingers = group["fingers"] * group.get("units", 1)
    return [rows for rows in range(1, fingers // 2 + 1) if fingers % (2 * rows) == 0]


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


# ============================================================================
# Cell
# ============================================================================

def draw_row(canvas, cell, kind, size, segments, left, bottom):
    """A row whose extent starts at (left, bottom)."""
    w, l = nm(size["w"]), nm(size["l"])
    probe = Canvas(canvas.tech)
    trial = mos_row(probe, probe.layout.create_cell("probe"), kind, w, l, segments, 0, 0)
    return mos_row(canvas, cell, kind, w, l, segments,
                   left - trial.extent.left, bottom - trial.extent.bottom)


def strap_span(row, nets):
    """The bottom of the lowest and the top of the highest strap of nets."""
    straps = [strap for net in nets for strap in row.straps[net]]
    return min(strap.bottom for strap in straps), max(strap.top for strap in straps)


def place_rows(canvas, cell, kind, stage, groups, rows):
    """Source rows one above the other, then the cascode and switch rows.

    A tap strip lies above each source row, and the last one also holds
    the rail poly of the shield.  The switch row sits right of the cascode
    row, past a gap for the shield's wall.  Returns the source rows, the
    cascode row, the switch row and the bottom edge of every strip.
    """
    sources, strips = [], []
    segments = source_row(stage, groups["source"], rows)
    y = 0
    for _ in range(rows):
        sources.append(draw_row(canvas, cell, kind, groups["source"], segments, 0, y))
        strips.append(sources[-1].extent.top + ROW_SPACE)
        y = strips[-1] + TAP_WIDTH + ROW_SPACE
    y += SHIELD_GAP + SHIELD_WIDTH
    cascode = draw_row(canvas, cell, kind, groups["cascode"],
                       cascode_row(stage, groups["cascode"]), 0, y)

    # The switch row's OUT, DUM and Y straps pass over the cascode row to
    # the left trunks, so they are kept below the cascode's X and Y straps,
    # or else raised above them.
    segments = switch_row(stage, groups["switch"])
    probe = Canvas(canvas.tech)
    trial = draw_row(probe, probe.layout.create_cell("probe"), kind, groups["switch"],
                     segments, 0, 0)
    lowest, highest = strap_span(trial, ("Y", "OUT", "DUM"))
    under, over = strap_span(cascode, ("X", "Y"))
    space = canvas.tech["m2_space"]
    bottom = y
    if y + highest + space > under:
        bottom = max(y, over + space - lowest)
    switch = draw_row(canvas, cell, kind, groups["switch"], segments,
                      cascode.extent.right + 2 * ROW_SPACE + SHIELD_WIDTH, bottom)
    return sources, cascode, switch, strips


def spread(start, stop, pitch):
    """Grid positions from start to stop, both included, at most pitch apart."""
    if stop <= start:
        return [start]
    count = max(2, -(-(stop - start) // pitch) + 1)
    return [snap(start + index * (stop - start) // (count - 1), up=False)
            for index in range(count)]


def shield(canvas, cell, ring, strip):
    """Rail poly above a tap strip, with li1, met1 and met2 over both.

    li1 and met1 run into the ring's own and join it.  The poly is tied to
    the li1 and the met2 to the met1 at SHIELD_VIA_PITCH.  Returns the poly.
    """
    tech = canvas.tech
    licon = tech["licon_size"]
    mcon = tech["mcon_size"]
    inner = ring.enlarged(-TAP_WIDTH, -TAP_WIDTH)
    bottom = strip.top + SHIELD_GAP
    top = bottom + SHIELD_WIDTH
    middle = (bottom + top) // 2
    y = middle - licon // 2
    strip_middle = (strip.bottom + strip.top) // 2
    canvas.box(cell, "li1.drawing", ring.left + TAP_WIDTH // 2, strip_middle - licon // 2,
               ring.right - TAP_WIDTH // 2, y + licon)
    m1_half = mcon // 2 + tech["m1_mcon_enclose"]
    canvas.box(cell, "met1.drawing", ring.left + TAP_WIDTH // 2, strip_middle - m1_half,
               ring.right - TAP_WIDTH // 2, top)

    # Poly, clear of the ring
    poly = canvas.box(cell, "poly.drawing", inner.left + ROW_SPACE, bottom,
                      inner.right - ROW_SPACE, top)
    end = tech["poly_licon_end"]
    xs = spread(poly.left + end, poly.right - end - licon, SHIELD_VIA_PITCH)
    for x in xs:
        canvas.box(cell, "licon1.drawing", x, y, x + licon, y + licon)
    npc = tech["npc_licon_enclose"]
    canvas.box(cell, "npc.drawing", xs[0] - npc, y - npc, xs[-1] + licon + npc, y + licon + npc)

    # met2 across the inside of the ring
    canvas.box(cell, "met2.drawing", inner.left, strip_middle - m1_half, inner.right, top)
    reach = tech["via_size"] // 2 + tech["m2_via_end"]
    for x in spread(inner.left + reach, inner.right - reach, SHIELD_VIA_PITCH):
        via1(canvas, cell, x, middle)
    return poly


def wall(canvas, cell, ring, floor, left, opening):
    """Rail poly, li1, met1 and met2 from the shield's poly up into the ring.

    The met2 leaves an opening from opening[0] to opening[1], where the
    switch row's OUT, DUM and Y straps cross to the left trunks.
    """
    tech = canvas.tech
    licon = tech["licon_size"]
    right = left + SHIELD_WIDTH
    middle = (left + right) // 2
    x = middle - licon // 2
    inside = ring.top - TAP_WIDTH
    joint = ring.top - TAP_WIDTH // 2
    for layer in ("li1.drawing", "met1.drawing"):
        width = licon if layer == "li1.drawing" else SHIELD_WIDTH
        canvas.box(cell, layer, middle - width // 2, floor.bottom, middle + width // 2, joint)

    # Poly, its licons clear of the shield's npc
    top = inside - ROW_SPACE
    canvas.box(cell, "poly.drawing", left, floor.top, right, top)
    end = tech["poly_licon_end"]
    ys = spread(floor.top + SHIELD_WIDTH, top - end - licon, SHIELD_VIA_PITCH)
    for y in ys:
        canvas.box(cell, "licon1.drawing", x, y, x + licon, y + licon)
    npc = tech["npc_licon_enclose"]
    canvas.box(cell, "npc.drawing", x - npc, ys[0] - npc, x + licon + npc, ys[-1] + licon + npc)

    # met2 below and above the opening
    space = tech["m2_space"]
    canvas.box(cell, "met2.drawing", left, floor.bottom, right, opening[0] - space)
    upper = canvas.box(cell, "met2.drawing", left, opening[1] + space, right, inside)
    via1(canvas, cell, middle, snap((upper.bottom + upper.top) // 2, up=False))


def smallest(areas):
    """The source row count of least area, the fewer rows on a tie."""
    if not areas:
        raise LayoutError("no source row count to choose from")
    return min(areas, key=lambda rows: (areas[rows], rows))


def stage_groups(name, sizes):
    """The stage's table, its groups and their one device kind."""
    stage = STAGES[name]
    groups = sizes[stage["sizes"]]
    extra = sorted(set(groups) - set(GROUPS))
    if extra:
        raise LayoutError(f"{name}: group {extra[0]} of [{stage['sizes']}] is not drawn; "
                          f"the stage holds {', '.join(GROUPS)}")
    kinds = {groups[group]["device"] for group in GROUPS}
    if len(kinds) != 1:
        raise LayoutError(f"{name} mixes device kinds {sorted(kinds)}")
    return stage, groups, kinds.pop()


def fold(tech, name, sizes):
    """The number of source rows that gives the smallest cell."""
    stage, groups, kind = stage_groups(name, sizes)
    areas = {}

    # An odd source has no fold, and is drawn in one row to be refused there
    for rows in source_folds(groups["source"]) or [1]:
        probe = Canvas(tech)
        areas[rows] = draw(probe, name, stage, groups, kind, rows).bbox().area()
    return smallest(areas)


def stage_cell(canvas, name, sizes, rows=None):
    """Draw one stage with its source in rows, by default those of least area."""
    stage, groups, kind = stage_groups(name, sizes)
    if rows is None:
        rows = fold(canvas.tech, name, sizes)
    cell = draw(canvas, name, stage, groups, kind, rows)

    far = untapped(canvas, cell)
    if not far.is_empty():
        spot = far.bbox().center()
        raise LayoutError(f"{name}: diffusion at ({spot.x / 1000:.2f}, {spot.y / 1000:.2f}) um "
                          f"is more than {canvas.tech['tap_reach'] / 1000:g} um from every "
                          f"tap contact (LU.2, LU.3); a finger is too wide")
    return cell


def draw(canvas, name, stage, groups, kind, rows):
    cell = canvas.layout.create_cell(name)
    sources, cascode, switch, strips = place_rows(canvas, cell, kind, stage, groups, rows)
    placed = sources + [cascode, switch]

    # Tap ring and a strip above each source row
    inner = kdb.Box()
    for row in placed:
        inner += row.extent
    inner = inner.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    inner = kdb.Box(snap(inner.left, up=False), snap(inner.bottom, up=False),
                    snap(inner.right), snap(inner.top))
    ring = tap_ring(canvas, cell, kind, inner)
    taps = [tap_strip(canvas, cell, kind, ring, bottom) for bottom in strips]

    # Rail shield under the cascode and switch rows and up between them.  It
    # spans the whole ring, because the switch gate straps run out to the
    # right over the source row's bias bar.
    floor = shield(canvas, cell, ring, taps[-1])
    wall(canvas, cell, ring, floor, cascode.extent.right + ROW_SPACE,
         strap_span(switch, ("Y", "OUT", "DUM")))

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
    for row in placed:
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
            rows = fold(canvas.tech, name, sizes)
            cell = stage_cell(canvas, name, sizes, rows)
            canvas.layout.write(str(out / f"{name}.gds"))
            box = cell.dbbox()
            print(f"{name}: {box.width():.2f} um x {box.height():.2f} um "
                  f"= {box.area():.0f} um2, source in {rows} row{'s' * (rows > 1)}")
    except (SizingError, LayoutError) as error:
        print(f"output_stage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
