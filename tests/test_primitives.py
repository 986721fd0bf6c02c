# ----------------------------------------------------------------------------
# test_primitives.py      Device generators against their drawn geometry
# ----------------------------------------------------------------------------

import itertools

import klayout.db as kdb
import pytest

from layout.primitives import (Canvas, LayoutError, mos_row, res_high_po, tap_ring, tap_strip,
                               untapped)

KINDS = ("nfet_01v8", "pfet_01v8")
WIDTHS = (420, 2000, 10000)
LENGTHS = (150, 500, 1000)
FINGERS = (1, 2, 4)


def fresh(tech):
    canvas = Canvas(tech)
    return canvas, canvas.layout.create_cell("probe")


def region(canvas, cell, name):
    return kdb.Region(cell.begin_shapes_rec(canvas.layer(name)))


def drawn_gates(canvas, cell):
    gates = region(canvas, cell, "poly.drawing") & region(canvas, cell, "diff.drawing")
    return sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)


def plain_row(canvas, cell, kind, w, l, fingers):
    diffs = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
    return mos_row(canvas, cell, kind, w, l, [(diffs, [("G", "t")] * fingers)])


# ============================================================================
# Gate size
# ============================================================================

# Every (W, L) pair for each kind, fingers rotated so that every pair of
# W, L and finger count is drawn once.
SIZES = []
for kind, (w_index, w), (l_index, l) in itertools.product(
        KINDS, enumerate(WIDTHS), enumerate(LENGTHS)):
    fingers = FINGERS[(w_index + l_index) % len(FINGERS)]
    SIZES.append(pytest.param(kind, w, l, fingers, id=f"{kind}-w{w}-l{l}-f{fingers}"))


@pytest.mark.parametrize("kind, w, l, fingers", SIZES)
def test_gate_size(tech, kind, w, l, fingers):
    canvas, cell = fresh(tech)
    plain_row(canvas, cell, kind, w, l, fingers)

    gates = drawn_gates(canvas, cell)
    assert len(gates) == fingers
    for box in gates:
        assert (box.width(), box.height()) == (l, w)


def test_gates_reported_as_drawn(tech):
    canvas, cell = fresh(tech)
    row = plain_row(canvas, cell, "nfet_01v8", 2000, 500, 4)
    reported = sorted((box for _, box in row.gates), key=lambda box: box.left)
    assert reported == drawn_gates(canvas, cell)


# ============================================================================
# Refused requests
# ============================================================================

@pytest.mark.parametrize("w, l, words", [
    (410, 150, "0.42 um"),
    (415, 150, "0.42 um"),
    (2000, 145, "0.15 um"),
    (2000, 100, "0.15 um"),
    (423, 150, "5 nm grid"),
    (2000, 152, "5 nm grid"),
    (2000, 142.5, "5 nm grid"),
])
@pytest.mark.parametrize("kind", KINDS)
def test_size_refused(tech, kind, w, l, words):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match=words):
        plain_row(canvas, cell, kind, w, l, 2)


@pytest.mark.parametrize("kind", KINDS)
def test_length_at_limit(tech, kind):
    canvas, cell = fresh(tech)
    plain_row(canvas, cell, kind, 2000, 150, 2)
    assert [box.width() for box in drawn_gates(canvas, cell)] == [150, 150]


@pytest.mark.parametrize("kind", KINDS)
def test_width_at_limit(tech, kind):
    canvas, cell = fresh(tech)
    plain_row(canvas, cell, kind, 420, 150, 1)
    assert [box.height() for box in drawn_gates(canvas, cell)] == [420]


def test_unknown_device_refused(tech):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match="nokit_fet"):
        plain_row(canvas, cell, "nokit_fet", 2000, 150, 2)


@pytest.mark.parametrize("diffs", [["S", "D"], ["S", "D", "S", "D"], []])
def test_segment_length_refused(tech, diffs):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match="diffusion nets"):
        mos_row(canvas, cell, "nfet_01v8", 2000, 150, [(diffs, [("G", "t")] * 2)])


def test_gate_side_refused(tech):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match="gate side"):
        mos_row(canvas, cell, "nfet_01v8", 2000, 150, [(["S", "D"], [("G", "x")])])


# ============================================================================
# Source and drain straps
# ============================================================================

def test_straps_reach_own_columns(tech):
    canvas, cell = fresh(tech)
    nets = ["A", "X", "B", "X", "A"]
    row = mos_row(canvas, cell, "nfet_01v8", 2000, 150, [(nets, [("G", "t")] * 4)])

    for net in ("A", "X", "B"):
        assert len(row.straps[net]) == 1

    # Column k lies right of exactly k gates.
    gate_rights = [box.right for _, box in row.gates]
    strap = row.straps["X"][0]
    columns = []
    for polygon in region(canvas, cell, "via.drawing").each():
        via = polygon.bbox()
        if strap.bottom <= via.center().y <= strap.top:
            columns.append(sum(right <= via.center().x for right in gate_rights))
    assert sorted(columns) == [1, 3]
    assert {nets[column] for column in columns} == {"X"}


def test_narrow_row_holds_every_strap(tech):
    canvas, cell = fresh(tech)
    row = mos_row(canvas, cell, "nfet_01v8", 420, 150,
                  [(["A", "X", "B", "X", "A"], [("G", "t")] * 4)])
    assert sorted(row.straps) == ["A", "B", "G", "X"]
    assert [box.height() for box in drawn_gates(canvas, cell)] == [420] * 4


# ============================================================================
# Poly resistor
# ============================================================================

@pytest.mark.parametrize("length", [700, 2000, 10000])
def test_resistor_body(tech, length):
    canvas, cell = fresh(tech)
    resistor = res_high_po(canvas, cell, length, 0, 0)

    body = region(canvas, cell, "poly.res").merged()
    assert body.count() == 1
    assert (body.bbox().width(), body.bbox().height()) == (350, length)
    assert resistor.body == body.bbox()


@pytest.mark.parametrize("length, words", [
    (695, "two squares"),
    (0, "two squares"),
    (702, "5 nm grid"),
])
def test_resistor_refused(tech, length, words):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match=words):
        res_high_po(canvas, cell, length)


# ============================================================================
# Tap ring
# ============================================================================

@pytest.mark.parametrize("kind", KINDS)
def test_tap_ring_closed(tech, kind):
    canvas, cell = fresh(tech)
    inner = kdb.Box(0, 0, 5000, 3000)
    outer = tap_ring(canvas, cell, kind, inner)

    tap = region(canvas, cell, "tap.drawing").merged()
    assert tap.count() == 1
    ring = next(iter(tap.each()))
    assert ring.holes() == 1
    hole = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    assert hole.contains(inner.p1) and hole.contains(inner.p2)
    assert (tap & kdb.Region(inner)).is_empty()
    assert tap.bbox() == outer


def test_tap_ring_off_grid_refused(tech):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match="grid"):
        tap_ring(canvas, cell, "nfet_01v8", kdb.Box(0, 0, 5002, 3000))


def test_tap_ring_unknown_device_refused(tech):
    canvas, cell = fresh(tech)
    with pytest.raises(LayoutError, match="nokit_fet"):
        tap_ring(canvas, cell, "nokit_fet", kdb.Box(0, 0, 5000, 3000))


# ============================================================================
# Tap strip
# ============================================================================

@pytest.mark.parametrize("kind", KINDS)
def test_tap_strip_joins_ring(tech, kind):
    canvas, cell = fresh(tech)
    outer = tap_ring(canvas, cell, kind, kdb.Box(0, 0, 5000, 3000))
    strip = tap_strip(canvas, cell, kind, outer, 1200)
    assert strip == kdb.Box(0, 1200, 5000, 1610)

    tap = region(canvas, cell, "tap.drawing").merged()
    assert tap.count() == 1
    assert next(iter(tap.each())).holes() == 2
    for name in ("li1.drawing", "met1.drawing"):
        assert region(canvas, cell, name).merged().count() == 1, name
    cuts = region(canvas, cell, "licon1.drawing") & kdb.Region(strip)
    assert cuts.count() > 0


@pytest.mark.parametrize("bottom", [-5, 2595])
def test_tap_strip_outside_ring_refused(tech, bottom):
    canvas, cell = fresh(tech)
    outer = tap_ring(canvas, cell, "nfet_01v8", kdb.Box(0, 0, 5000, 3000))
    with pytest.raises(LayoutError, match="does not fit inside the ring"):
        tap_strip(canvas, cell, "nfet_01v8", outer, bottom)


def test_tap_strip_unknown_device_refused(tech):
    canvas, cell = fresh(tech)
    outer = tap_ring(canvas, cell, "nfet_01v8", kdb.Box(0, 0, 5000, 3000))
    with pytest.raises(LayoutError, match="nokit_fet"):
        tap_strip(canvas, cell, "nokit_fet", outer, 1200)


# ============================================================================
# Tap reach
# ============================================================================

IMPLANTS = {"p": "psdm.drawing", "n": "nsdm.drawing"}


def tap_contact(canvas, cell, implant, li1=True):
    """One licon at the origin in a tap of the given implant."""
    canvas.box(cell, "licon1.drawing", 0, 0, 170, 170)
    canvas.box(cell, "tap.drawing", -120, -120, 290, 290)
    canvas.box(cell, IMPLANTS[implant], -245, -245, 415, 415)
    if li1:
        canvas.box(cell, "li1.drawing", 0, -80, 170, 250)


def diffusion(canvas, cell, implant, right):
    """Diffusion level with the licon, its right edge at right."""
    canvas.box(cell, "diff.drawing", right - 1000, 0, right, 500)
    if implant:
        canvas.box(cell, IMPLANTS[implant], right - 1125, -125, right + 125, 625)


# A p+ diffusion wants an n+ tap and an n+ diffusion a p+ tap.
@pytest.mark.parametrize("diff, tap", [("p", "n"), ("n", "p")])
def test_diffusion_at_reach(tech, diff, tap):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, tap)
    diffusion(canvas, cell, diff, 170 + tech["tap_reach"])
    assert untapped(canvas, cell).is_empty()


@pytest.mark.parametrize("diff, tap", [("p", "n"), ("n", "p")])
def test_diffusion_past_reach(tech, diff, tap):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, tap)
    right = 175 + tech["tap_reach"]
    diffusion(canvas, cell, diff, right)
    assert untapped(canvas, cell).bbox() == kdb.Box(right - 5, 0, right, 500)


@pytest.mark.parametrize("diff, tap", [("p", "p"), ("n", "n")])
def test_diffusion_beside_wrong_tap(tech, diff, tap):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, tap)
    diffusion(canvas, cell, diff, 2000)
    assert untapped(canvas, cell).bbox() == kdb.Box(1000, 0, 2000, 500)


def test_contact_without_li1_ignored(tech):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, "n", li1=False)
    diffusion(canvas, cell, "p", 2000)
    assert untapped(canvas, cell).bbox() == kdb.Box(1000, 0, 2000, 500)


def test_diffusion_without_implant_returned(tech):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, "n")
    diffusion(canvas, cell, None, 2000)
    assert untapped(canvas, cell).bbox() == kdb.Box(1000, 0, 2000, 500)


def test_no_diffusion_refused(tech):
    canvas, cell = fresh(tech)
    tap_contact(canvas, cell, "n")
    with pytest.raises(LayoutError, match="no diffusion"):
        untapped(canvas, cell)
