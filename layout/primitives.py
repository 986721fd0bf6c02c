# ----------------------------------------------------------------------------
# primitives.py      SKY130 device generators drawn with klayout.db
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as kdb

from layout.tech import GRID, Tech, snap


class LayoutError(ValueError):
    pass


# ============================================================================
# Device tables
# ============================================================================

# One table a device kind, merged over the shared rules of mos_row.
MOS = {
    "nfet_01v8": {"implant": "nsdm.drawing", "well": None,
                  "tap_implant": "psdm.drawing", "l_min": 150},
    "pfet_01v8": {"implant": "psdm.drawing", "well": "nwell.drawing",
                  "tap_implant": "nsdm.drawing", "l_min": 150},
}

TAP_WIDTH = 410         # tap ring width, room for licon.7 on either side
STRAP_HEIGHT = 280      # met2 strap, holds via1 and via2 with their enclosures
GATE_CONTACT_GAP = 300  # diffusion edge to the licon of a gate bar


# ============================================================================
# Canvas
# ============================================================================

class Canvas:
    """A layout in nm with the kit's layers, drawing boxes on the grid."""

    def __init__(self, tech=None):
        self.tech = tech or Tech()
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            layer, datatype = self.tech.layer(name)
            self._index[name] = self.layout.layer(layer, datatype)
        return self._index[name]

    def box(self, cell, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise LayoutError(f"{name} edge {value} nm is off the {GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise LayoutError(f"{name} box ({x1}, {y1}, {x2}, {y2}) is empty")
        box = kdb.Box(x1, y1, x2, y2)
        cell.shapes(self.layer(name)).insert(box)
        return box

    def label(self, cell, metal, net, box):
        """A port: pin shape and text on the metal that carries the net."""
        self.box(cell, f"{metal}.pin", box.left, box.bottom, box.right, box.top)
        text = kdb.Text(net, kdb.Trans(box.center()))
        cell.shapes(self.layer(f"{metal}.label")).insert(text)


def cut_row(start, stop, size, space):
    """Centred positions of as many cuts as fit between start and stop."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) // 2, up=False)
    return [first + index * (size + space) for index in range(count)]


# ============================================================================
# Vias
# ============================================================================

def via1(canvas, cell, x, y):
    """Via1 centred at (x, y), with met1 and met2 pads that meet both enclosures."""
    rules = canvas.tech
    half = rules["via_size"] // 2
    canvas.box(cell, "via.drawing", x - half, y - half, x + half, y + half)
    side, end = rules["m1_via_enclose"], rules["m1_via_end"]
    canvas.box(cell, "met1.drawing", x - half - side, y - half - end,
               x + half + side, y + half + end)
    side, end = rules["m2_via_enclose"], rules["m2_via_end"]
    canvas.box(cell, "met2.drawing", x - half - end, y - half - side,
               x + half + end, y + half + side)


# ============================================================================
# MOS row
# ============================================================================

@dataclass
class Row:
    """What a drawn row offers to the router."""
    kind: str
    straps: dict = field(default_factory=dict)     # net -> [met2 Box]
    gates: list = field(default_factory=list)      # (net, poly and diff Box)
    diffusion: list = field(default_factory=list)  # one Box a segment
    extent: kdb.Box = None                          # every drawn layer


def check_size(kind, w, l, tech):
    if kind not in MOS:
        raise LayoutError(f"unknown device {kind}; known: {', '.join(MOS)}")
    if w % GRID or l % GRID:
        raise LayoutError(f"{kind} W={w} nm L={l} nm is off the {GRID} nm grid")
    if w < tech["gate_width_min"]:
        raise LayoutError(f"{kind} W={w / 1000:.3f} um is below the kit minimum "
                          f"{tech['gate_width_min'] / 1000:.2f} um (difftap.2)")
    if l < MOS[kind]["l_min"]:
        raise LayoutError(f"{kind} L={l / 1000:.3f} um is below the kit minimum "
                          f"{MOS[kind]['l_min'] / 1000:.2f} um (poly.1a)")


def mos_row(canvas, cell, kind, w, l, segments, x0=0, y0=0):
    """Draw MOS fingers in one or more diffusion segments.

    Each segment is a pair (diffs, gates).  diffs names the net of every
    source or drain region from left to right, and gates gives (net, side)
    for every finger between them, side 't' or 'b' for the edge where the
    gate is contacted.  Only one gate net may be contacted on each side.
    """
    tech = canvas.tech
    check_size(kind, w, l, tech)
    table = MOS[kind]
    row = Row(kind=kind)

    licon = tech["licon_size"]
    gate_gap = tech["licon_gate_space"]
    edge = tech["diff_licon_enclose"] + 20      # licon.5 with the adjacent-edge margin
    column = licon + 2 * gate_gap
    pitch = l + column

    # Source and drain columns, gates and diffusion
    columns = []                                # (x centre, net)
    gate_sides = {"t": [], "b": []}             # (x1, x2, net)
    x = x0
    for diffs, gates in segments:
        if len(diffs) != len(gates) + 1:
            raise LayoutError(f"a segment with {len(gates)} gates needs "
                              f"{len(gates) + 1} diffusion nets, not {len(diffs)}")
        left = x
        centre = x + edge + licon // 2
        for index, net in enumerate(diffs):
            columns.append((centre, net))
            if index < len(gates):
                gate_x = centre + licon // 2 + gate_gap
                gate_net, side = gates[index]
                if side not in gate_sides:
                    raise LayoutError(f"gate side {side!r} is not 't' or 'b'")
                gate_sides[side].append((gate_x, gate_x + l, gate_net))
                centre += pitch
        right = centre + licon // 2 + edge
        row.diffusion.append(canvas.box(cell, "diff.drawing", left, y0, right, y0 + w))
        x = right + tech["diff_space"]

    enclose = tech["implant_enclose"]
    span = kdb.Box(row.diffusion[0].left, y0, row.diffusion[-1].right, y0 + w)
    canvas.box(cell, table["implant"], span.left - enclose, span.bottom - enclose,
               span.right + enclose, span.top + enclose)

    # Contact columns
    licon_ys = cut_row(y0 + edge, y0 + w - edge, licon, tech["licon_space"])
    if not licon_ys:
        raise LayoutError(f"W={w} nm holds no source or drain contact")
    li_bottom = licon_ys[0] - tech["li_licon_end"]
    li_top = licon_ys[-1] + licon + tech["li_licon_end"]
    mcon = tech["mcon_size"]
    mcon_ys = cut_row(li_bottom, li_top, mcon, tech["mcon_space"])
    m1_bottom = mcon_ys[0] - tech["m1_mcon_end"]
    m1_top = mcon_ys[-1] + mcon + tech["m1_mcon_end"]
    m1_half = tech["via_size"] // 2 + tech["m1_via_enclose"]
    shortfall = tech["m1_area"] // (2 * m1_half) + GRID - (m1_top - m1_bottom)
    if shortfall > 0:
        m1_bottom -= snap(shortfall // 2 + GRID)
        m1_top += snap(shortfall // 2 + GRID)

    # A narrow device gets met1 columns longer than its diffusion, so that
    # every source and drain strap still lands on them.
    nets = list(dict.fromkeys(net for _, net in columns))
    space = tech["m2_space"]
    block = len(nets) * STRAP_HEIGHT + (len(nets) - 1) * space
    first = snap(y0 + (w - block) // 2, up=False)
    via_reach = tech["via_size"] // 2 + tech["m1_via_end"]
    m1_bottom = min(m1_bottom, snap(first + STRAP_HEIGHT // 2 - via_reach, up=False))
    m1_top = max(m1_top, snap(first + block - STRAP_HEIGHT // 2 + via_reach))

    for centre, _ in columns:
        half = licon // 2
        for y in licon_ys:
            canvas.box(cell, "licon1.drawing", centre - half, y, centre + half, y + licon)
        canvas.box(cell, "li1.drawing", centre - half, li_bottom, centre + half, li_top)
        for y in mcon_ys:
            canvas.box(cell, "mcon.drawing", centre - half, y, centre + half, y + mcon)
        canvas.box(cell, "met1.drawing", centre - m1_half, m1_bottom, centre + m1_half, m1_top)

    # Source and drain straps in met2
    for index, net in enumerate(nets):
        bottom = first + index * (STRAP_HEIGHT + space)
        middle = bottom + STRAP_HEIGHT // 2
        xs = [centre for centre, name in columns if name == net]
        for centre in xs:
            via1(canvas, cell, centre, middle)
        strap = canvas.box(cell, "met2.drawing", min(xs) - m1_half, bottom,
                           max(xs) + m1_half, bottom + STRAP_HEIGHT)
        row.straps.setdefault(net, []).append(strap)

    # Gate bar levels, clear of the columns' li1 and met1.  The via1 pad on
    # a bar reaches further up and down than the bar's met1, and a narrow
    # device's columns may end right under it.
    bar_m1 = tech["via_size"] // 2 + max(tech["m1_via_enclose"], tech["m1_via_end"])
    clear = tech["m1_space"] + bar_m1 - licon // 2
    levels = {
        "t": snap(max(y0 + w + GATE_CONTACT_GAP, m1_top + clear, li_top + tech["li_space"])),
        "b": snap(min(y0 - GATE_CONTACT_GAP, m1_bottom - clear, li_bottom - tech["li_space"])
                  - licon, up=False),
    }

    # Gates and their contacts
    extent = kdb.Box(span.left - enclose, span.bottom - enclose,
                     span.right + enclose, span.top + enclose)
    extent += kdb.Box(span.left, m1_bottom, span.right, m1_top)
    endcap = tech["endcap"]
    for side, fingers in gate_sides.items():
        if not fingers:
            continue
        gate_nets = sorted({net for _, _, net in fingers})
        if len(gate_nets) > 1:
            raise LayoutError(f"side {side} contacts gates of {gate_nets}; only one net a side")
        for x1, x2, net in fingers:
            row.gates.append((net, kdb.Box(x1, y0, x2, y0 + w)))
        box = gate_contacts(canvas, cell, fingers, levels[side])
        for x1, x2, _ in fingers:
            bottom = y0 - endcap if side == "t" else box.bottom
            top = box.top if side == "t" else y0 + w + endcap
            canvas.box(cell, "poly.drawing", x1, bottom, x2, top)
        extent += box
        strap = gate_strap(canvas, cell, fingers, levels[side])
        row.straps.setdefault(gate_nets[0], []).append(strap)
    row.extent = extent
    return row


def gate_groups(fingers, tech):
    """Runs of neighbouring fingers joined by one poly bar."""
    column = tech["licon_size"] + 2 * tech["licon_gate_space"]
    groups = []
    for finger in sorted(fingers):
        if groups and finger[0] - groups[-1][-1][1] <= column:
            groups[-1].append(finger)
        else:
            groups.append([finger])
    return groups


def gate_contacts(canvas, cell, fingers, y):
    """Poly bars with licon, li1, mcon and met1 over the gates of one side.

    y is the bottom edge of the bar's licons.
    """
    tech = canvas.tech
    licon = tech["licon_size"]
    bar_bottom = y - tech["poly_licon_enclose"]
    bar_top = y + licon + tech["poly_licon_enclose"]
    extent = kdb.Box(fingers[0][0], bar_bottom, fingers[0][1], bar_top)
    end = tech["poly_licon_end"]
    last_right = None
    for group in gate_groups(fingers, tech):
        left, right = group[0][0], group[-1][1]
        middle = (left + right) // 2
        least = licon + 2 * end
        if right - left < least:
            left = snap(middle - least // 2, up=False)
            right = left + snap(least)
        if last_right is not None and left - last_right < tech["poly_space"]:
            raise LayoutError(f"gate heads at x={last_right} and x={left} nm are "
                              f"closer than poly.2")
        last_right = right
        canvas.box(cell, "poly.drawing", left, bar_bottom, right, bar_top)
        xs = cut_row(left + end, right - end, licon, tech["licon_space"])
        for x in xs:
            canvas.box(cell, "licon1.drawing", x, y, x + licon, y + licon)
        npc = tech["npc_licon_enclose"]
        canvas.box(cell, "npc.drawing", xs[0] - npc, y - npc,
                   xs[-1] + licon + npc, y + licon + npc)
        li_end = tech["li_licon_end"]
        canvas.box(cell, "li1.drawing", xs[0] - li_end, y, xs[-1] + licon + li_end, y + licon)
        mcon = tech["mcon_size"]
        mcon_xs = cut_row(xs[0] - li_end, xs[-1] + licon + li_end, mcon, tech["mcon_space"])
        for x in mcon_xs:
            canvas.box(cell, "mcon.drawing", x, y, x + mcon, y + mcon)
        centre = y + licon // 2
        half = tech["via_size"] // 2 + tech["m1_via_enclose"]
        reach = snap(max(tech["via_size"] // 2 + tech["m1_via_end"],
                         tech["m1_area"] // (4 * half) + GRID))
        m1_left = min(mcon_xs[0] - tech["m1_mcon_end"], middle - reach)
        m1_right = max(mcon_xs[-1] + mcon + tech["m1_mcon_end"], middle + reach)
        canvas.box(cell, "met1.drawing", snap(m1_left, up=False), centre - half,
                   snap(m1_right), centre + half)
        via1(canvas, cell, snap(middle, up=False), centre)
        extent += kdb.Box(left, bar_bottom, right, bar_top)
    return extent


def gate_strap(canvas, cell, fingers, level):
    """A met2 strap over the gate bars of one side."""
    tech = canvas.tech
    y = level + tech["licon_size"] // 2
    half = STRAP_HEIGHT // 2
    lefts, rights = [], []
    for group in gate_groups(fingers, tech):
        middle = snap((group[0][0] + group[-1][1]) // 2, up=False)
        reach = tech["via_size"] // 2 + tech["m2_via_end"]
        lefts.append(middle - reach)
        rights.append(middle + reach)
    return canvas.box(cell, "met2.drawing", min(lefts), y - half, max(rights), y + half)


# ============================================================================
# Tap ring
# ============================================================================

def tap_ring(canvas, cell, kind, inner):
    """A closed tap ring around inner (a Box), strapped in li1 and met1.

    An nfet group gets a p+ substrate ring and a pfet group an n+ ring in its
    n-well.  Returns the outer edge of the ring.
    """
    tech = canvas.tech
    if kind not in MOS:
        raise LayoutError(f"unknown device {kind}; known: {', '.join(MOS)}")
    table = MOS[kind]
    width = TAP_WIDTH
    outer = kdb.Box(inner.left - width, inner.bottom - width,
                    inner.right + width, inner.top + width)
    draw_ring(canvas, cell, "tap.drawing", outer, inner)
    enclose = tech["implant_enclose"]
    draw_ring(canvas, cell, table["tap_implant"], outer.enlarged(enclose, enclose),
              inner.enlarged(-enclose, -enclose))

    licon = tech["licon_size"]
    mcon = tech["mcon_size"]
    margin = (width - licon) // 2
    m1_half = mcon // 2 + tech["m1_mcon_enclose"]
    corner = width + tech["licon_space"]
    sides = [
        ("h", outer.bottom + width // 2, outer.left + width, outer.right - width),
        ("h", outer.top - width // 2, outer.left + width, outer.right - width),
        ("v", outer.left + width // 2, outer.bottom + corner, outer.top - corner),
        ("v", outer.right - width // 2, outer.bottom + corner, outer.top - corner),
    ]
    for direction, middle, start, stop in sides:
        for position in cut_row(start, stop, licon, tech["licon_space"]):
            put_cut(canvas, cell, "licon1.drawing", direction, middle, position, licon)
        for position in cut_row(start, stop, mcon, tech["mcon_space"]):
            put_cut(canvas, cell, "mcon.drawing", direction, middle, position, mcon)
    li_outer = outer.enlarged(-margin, -margin)
    draw_ring(canvas, cell, "li1.drawing", li_outer, li_outer.enlarged(-licon, -licon))
    m1_outer = kdb.Box(outer.left + width // 2 - m1_half, outer.bottom + width // 2 - m1_half,
                       outer.right - width // 2 + m1_half, outer.top - width // 2 + m1_half)
    draw_ring(canvas, cell, "met1.drawing", m1_outer,
              m1_outer.enlarged(-2 * m1_half, -2 * m1_half))
    if table["well"]:
        well = tech["nwell_ntap_enclose"]
        canvas.box(cell, table["well"], outer.left - well, outer.bottom - well,
                   outer.right + well, outer.top + well)
    return outer


def tap_strip(canvas, cell, kind, ring, bottom):
    """A tap across the inside of a ring (its outer Box), from bottom upwards.

    The tap, li1 and met1 run into the ring's own and join it.  Returns the
    tap.
    """
    tech = canvas.tech
    if kind not in MOS:
        raise LayoutError(f"unknown device {kind}; known: {', '.join(MOS)}")
    width = TAP_WIDTH
    inner = ring.enlarged(-width, -width)
    if bottom < inner.bottom or bottom + width > inner.top:
        raise LayoutError(f"a tap strip at y={bottom} nm does not fit inside the ring "
                          f"from y={inner.bottom} to {inner.top} nm")
    top = bottom + width
    tap = canvas.box(cell, "tap.drawing", inner.left, bottom, inner.right, top)
    enclose = tech["implant_enclose"]
    canvas.box(cell, MOS[kind]["tap_implant"], inner.left, bottom - enclose,
               inner.right, top + enclose)

    # Cuts clear of those in the ring's sides
    licon = tech["licon_size"]
    mcon = tech["mcon_size"]
    middle = bottom + width // 2
    start, stop = inner.left + tech["licon_space"], inner.right - tech["licon_space"]
    for position in cut_row(start, stop, licon, tech["licon_space"]):
        put_cut(canvas, cell, "licon1.drawing", "h", middle, position, licon)
    start, stop = inner.left + tech["mcon_space"], inner.right - tech["mcon_space"]
    for position in cut_row(start, stop, mcon, tech["mcon_space"]):
        put_cut(canvas, cell, "mcon.drawing", "h", middle, position, mcon)

    margin = (width - licon) // 2
    canvas.box(cell, "li1.drawing", ring.left + margin, middle - licon // 2,
               ring.right - margin, middle + licon // 2)
    m1_half = mcon // 2 + tech["m1_mcon_enclose"]
    canvas.box(cell, "met1.drawing", ring.left + width // 2 - m1_half, middle - m1_half,
               ring.right - width // 2 + m1_half, middle + m1_half)
    return tap


def untapped(canvas, cell):
    """Diffusion farther than the latch-up reach from every tap that ties it.

    p+ diffusion is tied by an n+ tap and n+ diffusion by a p+ tap, and the
    reach is measured from the tap's licons.  Diffusion under neither
    implant cannot be judged, so it is returned as well.
    """
    def shapes(name):
        return kdb.Region(cell.begin_shapes_rec(canvas.layer(name))).merged()

    diffusion = shapes("diff.drawing")
    if diffusion.is_empty():
        raise LayoutError(f"{cell.name} holds no diffusion to check against its taps")
    contacts = shapes("licon1.drawing") & shapes("tap.drawing") & shapes("li1.drawing")
    reach = canvas.tech["tap_reach"]
    nsdm, psdm = shapes("nsdm.drawing"), shapes("psdm.drawing")
    far = diffusion - nsdm - psdm
    far += (diffusion & psdm) - (contacts & nsdm).sized(reach)
    far += (diffusion & nsdm) - (contacts & psdm).sized(reach)
    return far.merged()


def put_cut(canvas, cell, name, direction, middle, position, size):
    half = size // 2
    if direction == "h":
        canvas.box(cell, name, position, middle - half, position + size, middle + half)
    else:
        canvas.box(cell, name, middle - half, position, middle + half, position + size)


def draw_ring(canvas, cell, name, outer, inner):
    canvas.box(cell, name, outer.left, outer.bottom, outer.right, inner.bottom)
    canvas.box(cell, name, outer.left, inner.top, outer.right, outer.top)
    canvas.box(cell, name, outer.left, inner.bottom, inner.left, inner.top)
    canvas.box(cell, name, inner.right, inner.bottom, outer.right, inner.top)


# ============================================================================
# High-resistance poly resistor
# ============================================================================

RES_WIDTH = 350         # res_high_po_0p35


@dataclass
class Resistor:
    ends: list          # two met1 Boxes, one at each terminal
    body: kdb.Box       # the resistor's poly between the terminals
    extent: kdb.Box


def cover(canvas, cell, name, box, grow, least):
    """A marker over box, grown on every side and widened to its least width."""
    marker = box.enlarged(grow, grow)
    short = least - marker.width()
    if short > 0:
        marker = marker.enlarged(snap(short // 2 + GRID), 0)
    canvas.box(cell, name, marker.left, marker.bottom, marker.right, marker.top)
    return marker


def res_high_po(canvas, cell, length, x0=0, y0=0):
    """A straight sky130_fd_pr__res_high_po_0p35 of the given body length.

    The body runs upwards from (x0, y0).  Each terminal is poly with one
    licon slot (licon.1b/c), li1, mcon and met1.
    """
    tech = canvas.tech
    if length % GRID:
        raise LayoutError(f"resistor length {length} nm is off the {GRID} nm grid")
    if length < 2 * RES_WIDTH:
        raise LayoutError(f"resistor length {length / 1000:.3f} um is below "
                          f"two squares ({2 * RES_WIDTH / 1000:.2f} um)")
    slot_w, slot_l = tech["res_licon_width"], tech["res_licon_length"]
    end = tech["li_licon_end"]
    head = slot_l + 2 * end
    left, right = x0, x0 + RES_WIDTH
    body = kdb.Box(left, y0, right, y0 + length)
    bottom, top = y0 - head, y0 + length + head
    canvas.box(cell, "poly.drawing", left, bottom, right, top)
    canvas.box(cell, "poly.res", left, y0, right, y0 + length)
    poly = kdb.Box(left, bottom, right, top)
    rpm = cover(canvas, cell, "rpm.drawing", poly, tech["rpm_res_enclose"], tech["rpm_width"])
    cover(canvas, cell, "psdm.drawing", poly, tech["psdm_res_enclose"], tech["implant_width"])
    cover(canvas, cell, "npc.drawing", poly, tech["npc_res_enclose"], tech["npc_width"])

    ends = []
    middle = (left + right) // 2
    slot_left = snap(middle - slot_w // 2, up=False)
    mcon = tech["mcon_size"]
    for slot_bottom in (bottom + end, y0 + length + end):
        canvas.box(cell, "licon1.drawing", slot_left, slot_bottom,
                   slot_left + slot_w, slot_bottom + slot_l)
        li = kdb.Box(left, slot_bottom - end, right, slot_bottom + slot_l + end)
        canvas.box(cell, "li1.drawing", li.left, li.bottom, li.right, li.top)
        mcon_left = snap(middle - mcon // 2, up=False)
        ys = cut_row(li.bottom, li.top, mcon, tech["mcon_space"])
        for y in ys:
            canvas.box(cell, "mcon.drawing", mcon_left, y, mcon_left + mcon, y + mcon)
        enclose = tech["m1_mcon_enclose"]
        m1 = kdb.Box(mcon_left - enclose, ys[0] - tech["m1_mcon_end"],
                     mcon_left + mcon + enclose, ys[-1] + mcon + tech["m1_mcon_end"])
        canvas.box(cell, "met1.drawing", m1.left, m1.bottom, m1.right, m1.top)
        ends.append(m1)
    return Resistor(ends=ends, body=body, extent=rpm)
