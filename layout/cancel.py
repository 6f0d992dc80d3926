#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cancel.py  layout of the cancellation path
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db

# ---------------------------------------------------------------- kit layers
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# ---------------------------------------------------------------- pitches
STRIP = 0.29        # source or drain strip: licon 0.17 and 0.06 to the gate on each side
ENDCAP = 0.13       # poly past diffusion
BAR = 0.33          # gate bar and pad: licon 0.17 with 0.08 of poly around it
PAD_GAP = 0.17      # diffusion to gate pad, so the pad licon stands 0.25 off the diffusion
COMB_GAP = 0.16     # diffusion to a met1 comb, clear of the other strips' met1
COMB = 0.26         # met1 comb and routing width, one via1 with 0.055 each side
RAIL = 0.48         # supply rail, three mcons of current a strip
TAP = 0.41          # tap strip: licon with 0.12 of tap above and below
WIRE = 0.26         # met1 and met2 routing width
VIA_PAD = 0.32      # via1 landing: 0.085 past the cut along the wire
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Cell:
    """A layout cell with shapes given in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.pins = {}
        self.tracks = {}
        self.rows = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size, height=None):
        height = size if height is None else height
        self.box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)

    def wire(self, layer, points, width=WIRE):
        """Manhattan path through the points, square ends half a width past the last points."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: wire {points} is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def label(self, layer, text, x, y):
        self.pins[text] = (snap(x), snap(y))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, child, x, y, mirror_x=False, mirror_y=False):
        """Instance of child with its origin at (x, y); mirror_y flips it about its own x axis."""
        rotation = 0
        mirror = False
        if mirror_y and mirror_x:
            rotation = 2
        elif mirror_y:
            mirror = True
        elif mirror_x:
            rotation, mirror = 2, True
        transform = db.DCplxTrans(1, rotation * 90, mirror, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), transform))


# ---------------------------------------------------------------- contacts
def via1(cell, x, y, vertical=True):
    """via1 with landings on met1 and met2, long side along the wire."""
    size, long = 0.26, VIA_PAD
    cell.square("via1", x, y, 0.15)
    width, height = (size, long) if vertical else (long, size)
    cell.square("met1", x, y, width, height)
    cell.square("met2", x, y, width, height)


def via2(cell, x, y):
    """via2 on a met2 riser, 0.04 of met2 beside the cut so that risers can stand 0.44 apart."""
    cell.square("via2", x, y, 0.2)
    cell.square("met2", x, y, 0.28, 0.37)
    cell.square("met3", x, y, 0.4, 0.4)


def poly_contact(cell, x, y):
    """Poly pad up to a met1 landing."""
    cell.square("poly", x, y, BAR)
    cell.square("licon", x, y, 0.17)
    cell.square("npc", x, y, 0.37)
    cell.square("li", x, y, 0.33)
    cell.square("mcon", x, y, 0.17)
    cell.square("met1", x, y, VIA_PAD)


def rail(cell, x1, x2, y, kind):
    """Supply rail on met1 over a tap strip; kind p ties the substrate, n the well.

    The tap stops 0.18 short of each end, inside the well's edge where cells abut.
    """
    cell.box("met1", x1, y - RAIL / 2, x2, y + RAIL / 2)
    cell.box("li", x1, y - 0.165, x2, y + 0.165)
    cell.box("tap", x1 + 0.18, y - TAP / 2, x2 - 0.18, y + TAP / 2)
    cell.box("psdm" if kind == "p" else "nsdm", x1, y - 0.33, x2, y + 0.33)
    count = int((x2 - x1 - 0.8) / 0.51) + 1
    start = snap((x1 + x2) / 2 - (count - 1) * 0.51 / 2)
    for k in range(count):
        cell.square("licon", start + k * 0.51, y, 0.17)
        cell.square("mcon", start + k * 0.51, y, 0.17)


# ---------------------------------------------------------------- transistor
class Mosfet:
    """Terminals of a drawn transistor, in its cell's coordinates.

    gate: centre of the met1 pad. drain, source: met1 comb boxes (x1, y1, x2, y2), or the strips'
    ends when they run on to a rail. strips: x centres of the drain and source strips.
    """

    def __init__(self):
        self.gate = None
        self.drain = None
        self.source = None
        self.strips = {"d": [], "s": []}
        self.box = None


def mosfet(cell, x, y, w, l, fingers=1, gate="top", pad="right", source_to=None, drain_to=None):
    """Transistor with its diffusion's lower left corner at (x, y).

    The gates join in a bar on the gate side, where the drain comb runs on met1 over the bar and the
    pad stands beside the diffusion. Sources comb on the far side, or their strips run on to
    source_to (a rail's edge); drain_to does the same for the drains. Even strips are sources.
    """
    width_finger = snap(w / fingers)
    if abs(width_finger * fingers - w) > 1e-6:
        raise ValueError(f"{cell.name}: w={w} does not split into {fingers} fingers on the grid")
    pitch = STRIP + l
    length = fingers * pitch + STRIP
    up = gate == "top"
    result = Mosfet()

    def Y(local):
        return y + local if up else y + width_finger - local

    def box(layer, lx1, ly1, lx2, ly2):
        cell.box(layer, x + lx1, Y(ly1), x + lx2, Y(ly2))

    box("diff", 0, 0, length, width_finger)

    # gates, bar and pad
    for j in range(fingers):
        gx = STRIP + j * pitch
        box("poly", gx, -ENDCAP, gx + l, width_finger + ENDCAP)
    bar = (width_finger + ENDCAP, width_finger + ENDCAP + BAR)
    pad_x = -PAD_GAP - BAR / 2 if pad == "left" else length + PAD_GAP + BAR / 2
    left = min(STRIP, pad_x - BAR / 2)
    right = max(STRIP + (fingers - 1) * pitch + l, pad_x + BAR / 2)
    box("poly", left, bar[0], right, bar[1])
    result.gate = (snap(x + pad_x), snap(Y(sum(bar) / 2)))
    poly_contact(cell, *result.gate)

    # contacted strips
    licons = int((width_finger - 0.13 - 0.17) / 0.34) + 1
    licon_start = snap((width_finger - (2 * licons - 1) * 0.17) / 2)
    span = (2 * licons - 1) * 0.17
    mcons = int((span - 0.17) / 0.36) + 1
    mcon_start = snap(licon_start + (span - (mcons - 1) * 0.36 - 0.17) / 2)
    low, high = mcon_start - 0.06, mcon_start + (mcons - 1) * 0.36 + 0.17 + 0.06
    comb_drain = (width_finger + COMB_GAP, width_finger + COMB_GAP + COMB)
    comb_source = (-COMB_GAP - COMB, -COMB_GAP)
    for i in range(fingers + 1):
        sx = i * pitch
        kind = "s" if i % 2 == 0 else "d"
        result.strips[kind].append(snap(x + sx + STRIP / 2))
        for k in range(licons):
            ly = licon_start + k * 0.34
            box("licon", sx + 0.06, ly, sx + 0.23, ly + 0.17)
        box("li", sx + 0.06, licon_start - 0.08, sx + 0.23, licon_start + span + 0.08)
        for k in range(mcons):
            ly = mcon_start + k * 0.36
            box("mcon", sx + 0.06, ly, sx + 0.23, ly + 0.17)
        reach = drain_to if kind == "d" else source_to
        if reach is not None:
            local = reach - y if up else y + width_finger - reach
            box("met1", sx + 0.03, min(low, local), sx + 0.26, max(high, local))
        elif kind == "d":
            box("met1", sx + 0.03, low, sx + 0.26, comb_drain[1])
        else:
            box("met1", sx + 0.03, comb_source[0], sx + 0.26, high)

    # combs
    for kind, comb, reach in (("d", comb_drain, drain_to), ("s", comb_source, source_to)):
        xs = [i * pitch for i in range(fingers + 1) if (i % 2 == 0) == (kind == "s")]
        if reach is None:
            box("met1", xs[0] + 0.03, comb[0], xs[-1] + 0.26, comb[1])
            edges = (x + xs[0] + 0.03, Y(comb[0]), x + xs[-1] + 0.26, Y(comb[1]))
        else:
            edges = (x + xs[0] + 0.03, reach, x + xs[-1] + 0.26, reach)
        edges = (edges[0], min(edges[1], edges[3]), edges[2], max(edges[1], edges[3]))
        if kind == "d":
            result.drain = edges
        else:
            result.source = edges
    result.box = (x + min(0, pad_x - BAR / 2), min(Y(-0.42), Y(bar[1])), x + max(length, pad_x + BAR / 2),
                  max(Y(-0.42), Y(bar[1])))
    return result


def middle(comb):
    return snap((comb[1] + comb[3]) / 2)


def frame(cell, width, height, split):
    """Rails, taps, well and implants of a row cell: vss at 0, vdd at height, nwell above split."""
    rail(cell, 0, width, 0, "p")
    rail(cell, 0, width, height, "n")
    cell.box("nwell", 0, split, width, height + 0.5)
    cell.box("nsdm", 0, 0.33, width, split)
    cell.box("psdm", 0, split, width, height - 0.33)
    cell.box("boundary", 0, 0, width, height)
    cell.width = width
    cell.label("met1", "vss", width / 2, 0)
    cell.label("met1", "vdd", width / 2, height)


# ---------------------------------------------------------------- delay element
# 4.8 um pitch: the starve device's four 5 um fingers and its pad. 13.8 um between rails: starve
# row, the two n devices above it, and the p row under vdd.
ELEMENT_WIDTH = 4.8
ELEMENT_HEIGHT = 13.8
LINK_Y = 9.6        # out of one element to in of the next, on met2
VN_Y = 5.845        # starve gate bus, on met2 through every element


def element(layout):
    cell = Cell(layout, "cancel_element")
    frame(cell, ELEMENT_WIDTH, ELEMENT_HEIGHT, 9.5)

    # starve device under the switch, sources into vss
    starve = mosfet(cell, 0.4, 0.55, 20, 0.5, fingers=4, source_to=0)
    mn1 = mosfet(cell, 0.7, 6.5, 1, 0.15, pad="left")
    mn2 = mosfet(cell, 2.28, 6.5, 5, 0.15, fingers=2, pad="left", source_to=middle(starve.drain))
    mp1 = mosfet(cell, 0.7, 10.2, 6, 0.15, fingers=2, gate="bottom", pad="left", source_to=ELEMENT_HEIGHT)
    mp2 = mosfet(cell, 2.82, 10.2, 1.8, 0.15, gate="bottom", pad="left", source_to=ELEMENT_HEIGHT)

    # sn: starve drains reach the switch's outer source strip
    cell.box("met1", starve.drain[0], starve.drain[1], mn2.source[2], starve.drain[3])
    # vss of the input n device through the starve device's first source strip
    first = starve.strips["s"][0]
    cell.box("met1", first - 0.115, 0, first + 0.115, mn1.source[3])
    cell.box("met1", first - 0.115, mn1.source[1], mn1.source[2], mn1.source[3])

    # in: both input gates, landing for the previous element's out
    x_in = mp1.gate[0]
    cell.wire("met1", [mn1.gate, mp1.gate], VIA_PAD)
    via1(cell, x_in, LINK_Y)

    # n1: input drains to the output gates, and up to the tap above the rails
    x_n1 = mn2.gate[0]
    cell.box("met1", mn1.drain[0], mn1.drain[1], x_n1 + WIRE / 2, mn1.drain[3])
    cell.box("met1", x_n1 - WIRE / 2, mn1.drain[1], x_n1 + WIRE / 2, mp1.drain[3])
    cell.box("met1", mp1.drain[0], mp1.drain[1], mp2.gate[0], mp1.drain[3])
    via1(cell, x_n1, LINK_Y)
    cell.wire("met2", [(x_n1, LINK_Y), (x_n1, ELEMENT_HEIGHT + 0.5)])

    # out: both output drains, on to the next element's in
    x_out = 3.63
    cell.box("met1", mn2.drain[0], mn2.drain[1], x_out + WIRE / 2, mn2.drain[3])
    cell.box("met1", mp2.drain[0], mp2.drain[1], x_out + WIRE / 2, mp2.drain[3])
    cell.box("met1", x_out - WIRE / 2, mn2.drain[1], x_out + WIRE / 2, mp2.drain[3])
    via1(cell, x_out, LINK_Y)
    cell.wire("met2", [(x_out, LINK_Y), (ELEMENT_WIDTH + x_in, LINK_Y)])

    # vn bus
    via1(cell, *starve.gate)
    cell.wire("met2", [(0, VN_Y), (ELEMENT_WIDTH, VN_Y)])

    cell.label("met2", "in", x_in, LINK_Y)
    cell.label("met2", "out", x_out, LINK_Y)
    cell.label("met2", "n1", x_n1, ELEMENT_HEIGHT + 0.3)
    cell.label("met2", "vn", 0.2, VN_Y)
    return cell


# ---------------------------------------------------------------- tap buffer
# Placed flipped on its element, the two sharing the vdd rail. The tap comes in from the vdd side
# under the element's n1, and the buffered tap leaves from the vss side towards the multiplexer.
TAP_HEIGHT = 8.7
TAP_IN_X = 1.945    # the element's n1 riser
TAP_OUT_X = 3.41


def tap(layout):
    cell = Cell(layout, "cancel_tap")
    frame(cell, ELEMENT_WIDTH, TAP_HEIGHT, 4.0)

    mn1 = mosfet(cell, 0.7, 0.55, 2.8, 0.2, pad="left", source_to=0)
    mn2 = mosfet(cell, 2.33, 0.55, 2, 0.15, pad="left", source_to=0)
    mp1 = mosfet(cell, 0.7, 4.6, 1, 0.15, gate="bottom", pad="left", source_to=TAP_HEIGHT)
    mp2 = mosfet(cell, 2.28, 4.6, 14, 0.2, fingers=4, gate="bottom", pad="left", source_to=TAP_HEIGHT)

    # tap: first stage gates, fed from the vdd side
    cell.wire("met1", [mn1.gate, mp1.gate], VIA_PAD)
    y_in = snap((mn1.gate[1] + mp1.gate[1]) / 2)
    via1(cell, mn1.gate[0], y_in, vertical=False)
    cell.wire("met2", [(mn1.gate[0], y_in), (TAP_IN_X, y_in), (TAP_IN_X, TAP_HEIGHT + 0.5)])

    # x: first stage drains to the second stage gates
    x_mid = snap((mn2.gate[0] + mp2.gate[0]) / 2)
    cell.box("met1", mn1.drain[0], mn1.drain[1], x_mid + WIRE / 2, mn1.drain[3])
    cell.box("met1", mp1.drain[0], mp1.drain[1], mp2.gate[0], mp1.drain[3])
    cell.box("met1", x_mid - WIRE / 2, mn2.gate[1], x_mid + WIRE / 2, mp2.gate[1])

    # out: second stage drains, leaving from the vss side
    cell.box("met1", mn2.drain[0], mn2.drain[1], mn2.drain[2], mp2.drain[3])
    via1(cell, TAP_OUT_X, middle(mp2.drain), vertical=False)
    cell.wire("met2", [(TAP_OUT_X, middle(mp2.drain)), (TAP_OUT_X, -0.5)])

    cell.label("met2", "tap", TAP_IN_X, TAP_HEIGHT + 0.3)
    cell.label("met2", "out", TAP_OUT_X, -0.3)
    return cell


# ---------------------------------------------------------------- multiplexer cell
# 9.6 um, two elements: both gates of a pass pair in one column, a and b 4.8 um apart so that the
# first level takes its two taps straight from below. The selects run through a row on met3,
# s over the p pads and sb over the n pads; m crosses the cell on met1 between the pad rows.
MUX_WIDTH = 2 * ELEMENT_WIDTH
MUX_HEIGHT = 8.7
MUX_A_X = 0.845
MUX_B_X = MUX_A_X + ELEMENT_WIDTH
MUX_OUT_X = 7.735
S_Y = 4.805
SB_Y = 3.395


def stack(cell, x, y):
    """met1 pad up to met3."""
    via1(cell, x, y)
    via2(cell, x, y)


def mux(layout):
    cell = Cell(layout, "cancel_mux")
    frame(cell, MUX_WIDTH, MUX_HEIGHT, 4.5)

    man = mosfet(cell, 0.7, 0.85, 9, 0.15, fingers=4, pad="left")
    mbn = mosfet(cell, 3.74, 0.85, 9, 0.15, fingers=4, pad="left")
    mrn = mosfet(cell, 7.15, 0.85, 12, 0.15, fingers=4, pad="left", source_to=0)
    map_ = mosfet(cell, 0.7, 5.1, 10, 0.15, fingers=4, gate="bottom", pad="left")
    mbp = mosfet(cell, 3.74, 5.1, 10, 0.15, fingers=4, gate="bottom", pad="right")
    mrp = mosfet(cell, 7.15, 5.1, 12, 0.15, fingers=4, gate="bottom", pad="left", source_to=MUX_HEIGHT)

    # m: pass pair drains, restoring inverter gates
    y_m = 4.1
    for low, high in ((man, map_), (mbn, mbp)):
        x = low.strips["d"][0]
        cell.box("met1", x - WIRE / 2, low.drain[1], x + WIRE / 2, high.drain[3])
    cell.wire("met1", [(man.strips["d"][0], y_m), (mrn.gate[0], y_m)])
    cell.wire("met1", [mrn.gate, mrp.gate], VIA_PAD)

    # out: restoring drains, up to the vdd side
    x = mrn.strips["d"][0]
    cell.box("met1", x - WIRE / 2, mrn.drain[1], x + WIRE / 2, mrp.drain[3])
    via1(cell, MUX_OUT_X, 4.5)
    cell.wire("met2", [(MUX_OUT_X, 4.5), (MUX_OUT_X, MUX_HEIGHT + 0.5)])

    # a and b: both sources of a pair, fed from the vss side
    for x, low, high in ((MUX_A_X, man, map_), (MUX_B_X, mbn, mbp)):
        via1(cell, x, middle(low.source))
        via1(cell, x, middle(high.source))
        cell.wire("met2", [(x, -0.3), (x, middle(high.source))])

    # selects
    stack(cell, *map_.gate)
    stack(cell, *man.gate)
    via1(cell, *mbn.gate)
    cell.wire("met2", [mbn.gate, (mbn.gate[0], S_Y)])
    via2(cell, mbn.gate[0], S_Y)
    via1(cell, *mbp.gate)
    cell.wire("met2", [mbp.gate, (mbp.gate[0], SB_Y)])
    via2(cell, mbp.gate[0], SB_Y)
    cell.wire("met3", [(0, S_Y), (MUX_WIDTH, S_Y)], 0.4)
    cell.wire("met3", [(0, SB_Y), (MUX_WIDTH, SB_Y)], 0.4)

    cell.label("met2", "a", MUX_A_X, 0)
    cell.label("met2", "b", MUX_B_X, 0)
    cell.label("met3", "s", 0.2, S_Y)
    cell.label("met3", "sb", 0.2, SB_Y)
    cell.label("met2", "out", MUX_OUT_X, MUX_HEIGHT + 0.3)
    return cell


# ---------------------------------------------------------------- output driver
# Row height of the multiplexer, so that it sits on the root of its tree. The input comes up from
# the vss side under the root's out, and ref_d or fb_d leaves from the vdd side.
DRIVE_WIDTH = 3.4
DRIVE_IN_X = 0.365


def drive(layout):
    cell = Cell(layout, "cancel_drive")
    frame(cell, DRIVE_WIDTH, MUX_HEIGHT, 3.8)

    mn = mosfet(cell, 0.7, 0.55, 5, 0.15, fingers=2, pad="left", source_to=0)
    mp = mosfet(cell, 0.7, 4.3, 10, 0.15, fingers=4, gate="bottom", pad="left", source_to=MUX_HEIGHT)

    cell.wire("met1", [mn.gate, mp.gate], VIA_PAD)
    y_in = snap((mn.gate[1] + mp.gate[1]) / 2)
    via1(cell, DRIVE_IN_X, y_in)
    cell.wire("met2", [(DRIVE_IN_X, -0.3), (DRIVE_IN_X, y_in)])

    x = mn.strips["d"][0]
    cell.box("met1", x - WIRE / 2, mn.drain[1], x + WIRE / 2, mp.drain[3])
    via1(cell, x, y_in)
    cell.wire("met2", [(x, y_in), (x, MUX_HEIGHT + 0.5)])

    cell.label("met2", "in", DRIVE_IN_X, 0)
    cell.label("met2", "out", x, MUX_HEIGHT + 0.3)
    return cell


# ---------------------------------------------------------------- trim DAC
# Each segment is a column: its switch on top of its diode, the two joined by the diode's drain
# comb. The starve node runs on a met1 bus over the switches, and the decoupling device hangs
# under the vss rail, away from the element rows. Segments 3 and 2 are drawn 1.665 and 0.835 um
# wide, the nearest grid widths to 1.664 and 0.832 um.
SEGMENTS = (  # diode w, l, fingers; switch w, fingers
    (17.4, 1, 6, 16, 8),
    (8.9, 1, 4, 8, 4),
    (4.65, 1, 2, 4, 2),
    (3.33, 1, 2, 1, 1),
    (1.665, 1, 1, 1, 1),
    (0.835, 1, 1, 1, 1),
    (0.42, 1.01, 1, 1, 1),
    (0.42, 2.02, 1, 1, 1),
)
TRIM_HEIGHT = 11.8
TRIM_VN_Y = 7.2
TRIM_BOTTOM = -6.6


def length(l, fingers):
    return fingers * (STRIP + l) + STRIP


def trim(layout):
    cell = Cell(layout, "cancel_trim")
    x = 0.4
    for index, (w_diode, l_diode, f_diode, w_switch, f_switch) in enumerate(SEGMENTS):
        bit = 7 - index
        diode = mosfet(cell, x, 0.55, w_diode, l_diode, fingers=f_diode, source_to=0)
        switch = mosfet(cell, x, 4.35, w_switch, 0.15, fingers=f_switch,
                        source_to=middle(diode.drain), drain_to=TRIM_VN_Y)
        cell.box("met1", switch.source[0], diode.drain[1], diode.drain[2], diode.drain[3])
        via1(cell, *diode.gate)
        cell.wire("met2", [diode.gate, (diode.gate[0], TRIM_VN_Y)])
        via1(cell, diode.gate[0], TRIM_VN_Y)
        via1(cell, *switch.gate)
        cell.wire("met2", [switch.gate, (switch.gate[0], TRIM_BOTTOM)])
        cell.label("met2", f"t{bit}", switch.gate[0], TRIM_BOTTOM + 0.2)
        x += max(length(l_diode, f_diode), length(0.15, f_switch)) + 0.95

    # reference diode, drain and gate on vn
    bias = mosfet(cell, x, 0.55, 2, 1, source_to=0)
    cell.box("met1", bias.drain[0], bias.drain[1], bias.gate[0], bias.drain[3])
    via1(cell, *bias.gate)
    cell.wire("met2", [bias.gate, (bias.gate[0], TRIM_VN_Y)])
    via1(cell, bias.gate[0], TRIM_VN_Y)
    width = snap(x + length(1, 1) + 1.5)

    # current source from vp
    source = mosfet(cell, 0.7, 8.0, 13, 1, fingers=4, gate="bottom", drain_to=TRIM_VN_Y, source_to=TRIM_HEIGHT)
    via1(cell, *source.gate)
    cell.wire("met2", [source.gate, (source.gate[0], TRIM_HEIGHT + 0.5)])

    # decoupling under the vss rail, its gate up the right edge
    decap_x = snap(width - 0.85 - length(10, 2))
    decap = mosfet(cell, decap_x, -5.55, 10, 10, fingers=2, gate="bottom", source_to=0, drain_to=0)
    via1(cell, *decap.gate)
    cell.wire("met2", [decap.gate, (decap.gate[0], TRIM_VN_Y)])
    via1(cell, decap.gate[0], TRIM_VN_Y)
    cell.box("nsdm", 0, -6.1, width, -0.33)

    frame(cell, width, TRIM_HEIGHT, 7.2)
    cell.wire("met1", [(0, TRIM_VN_Y), (width, TRIM_VN_Y)])
    cell.label("met1", "vn", 0.2, TRIM_VN_Y)
    cell.label("met2", "vp", source.gate[0], TRIM_HEIGHT + 0.3)
    return cell


# ---------------------------------------------------------------- sense-amplifier flip-flop
# One row: fb_d's ramp and its load, the StrongARM stack with its p devices beside it, ref_d's
# ramp, the set-reset latch and the drivers. Every net between groups rises on met2 to its own
# met3 track over the vdd rail, so the risers stand at least 0.44 um apart.
SAFF_HEIGHT = 10.1
SAFF_P_Y = 7.5
SAFF_N_Y = 5.25
SAFF_TRACKS = ("data", "inp", "clk", "inm", "xa", "xb", "oa", "ob", "qa", "qb", "early", "late")
TRACK_PITCH = 0.8
TRACK_FIRST = 11.0


class Straps:
    """Risers from terminals up to their nets' met3 tracks."""

    def __init__(self, cell, tracks, first):
        self.cell = cell
        self.y = {net: first + TRACK_PITCH * k for k, net in enumerate(tracks)}
        self.reach = {net: [] for net in tracks}
        self.risers = []

    def strap(self, net, x, y):
        for other, low, high in self.risers:
            if abs(other - x) < 0.44 and low < self.y[net] and y < high:
                raise ValueError(f"{self.cell.name}: riser of {net} at {x:.3f} meets one at {other:.3f}")
        self.risers.append((x, y, self.y[net]))
        via1(self.cell, x, y)
        self.cell.wire("met2", [(x, y), (x, self.y[net])])
        via2(self.cell, x, self.y[net])
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if xs:
                # a lone riser still gets 0.24 um2 of met3
                right = max(max(xs), min(xs) + 0.4)
                self.cell.wire("met3", [(min(xs), self.y[net]), (right, self.y[net])], 0.4)
                self.cell.tracks[net] = (min(xs), right, self.y[net])


def inverter(cell, straps, x, net_in, net_out, wp, wn, l=0.15):
    """p over n with the pads on the left; returns the right edge."""
    mn = mosfet(cell, x, SAFF_N_Y, wn, l, pad="left", source_to=0)
    mp = mosfet(cell, x, SAFF_P_Y, wp, l, gate="bottom", pad="left", source_to=SAFF_HEIGHT)
    cell.wire("met1", [mn.gate, mp.gate], VIA_PAD)
    xd = mn.strips["d"][0]
    cell.box("met1", xd - WIRE / 2, mn.drain[1], xd + WIRE / 2, mp.drain[3])
    y = snap((mn.gate[1] + mp.gate[1]) / 2)
    if net_in:
        straps.strap(net_in, mn.gate[0], y)
    if net_out:
        straps.strap(net_out, xd, y)
    return mn, mp


def nand(cell, straps, x, net_a, net_b, net_out):
    """out = not(a and b): a on the right pads, b on the left, the series pair side by side."""
    bottom = mosfet(cell, x + 0.7, 0.55, 0.84, 0.15, pad="left", source_to=0)
    top = mosfet(cell, x + 2.0, 0.85, 0.84, 0.15, pad="right")
    pb = mosfet(cell, x + 0.7, SAFF_P_Y, 0.84, 0.15, gate="bottom", pad="left", source_to=SAFF_HEIGHT)
    pa = mosfet(cell, x + 2.0, SAFF_P_Y, 0.84, 0.15, gate="bottom", pad="right", source_to=SAFF_HEIGHT)
    cell.wire("met1", [bottom.gate, pb.gate], VIA_PAD)
    cell.wire("met1", [top.gate, (top.gate[0], pa.gate[1])], VIA_PAD)

    # series node, out
    x_series = snap(x + 1.75)
    cell.box("met1", bottom.drain[0], bottom.drain[1], x_series + WIRE / 2, bottom.drain[3])
    cell.box("met1", x_series - WIRE / 2, top.source[1], x_series + WIRE / 2, bottom.drain[3])
    cell.box("met1", x_series - WIRE / 2, top.source[1], top.source[2], top.source[3])
    xd = top.strips["d"][0]
    cell.box("met1", xd - WIRE / 2, top.drain[1], xd + WIRE / 2, pa.drain[3])
    cell.box("met1", pb.drain[0], pb.drain[1], pa.drain[2], pa.drain[3])

    y = snap(SAFF_P_Y - 1.0)
    straps.strap(net_b, bottom.gate[0], y)
    straps.strap(net_a, top.gate[0], y)
    straps.strap(net_out, xd, y)
    return snap(x + 3.6)


def saff(layout):
    cell = Cell(layout, "cancel_saff")
    straps = Straps(cell, SAFF_TRACKS, TRACK_FIRST)

    # fb_d load, the ref_d load's twin
    load = mosfet(cell, 0.7, 0.55, 4.5, 0.15, fingers=2, pad="left", source_to=0, drain_to=0)
    straps.strap("data", *load.gate)

    # fb_d ramp
    mn, mp = inverter(cell, straps, 2.8, "data", None, 1.26, 0.84)
    da = mn.strips["d"][0]
    mn, mp = inverter(cell, straps, 4.4, None, "inp", 0.84, 0.42, l=0.3)
    cell.wire("met1", [(da, mn.gate[1] + 0.4), (mn.gate[0], mn.gate[1] + 0.4)])

    # StrongARM stack: tail, input pair, cross-coupled n pair
    xt = 8.0
    tail = mosfet(cell, xt, 0.55, 2, 0.15, fingers=4, source_to=0)
    in_a = mosfet(cell, xt - 0.6, 1.9, 2, 0.3, pad="left", source_to=middle(tail.drain))
    in_b = mosfet(cell, xt + 1.0, 1.9, 2, 0.3, source_to=middle(tail.drain))
    cell.box("met1", in_a.source[0], tail.drain[1], tail.drain[2], tail.drain[3])
    cross_a = mosfet(cell, xt - 0.01, 4.7, 1, 0.15, source_to=middle(in_a.drain))
    cross_b = mosfet(cell, xt + 1.59, 4.7, 1, 0.15, source_to=middle(in_b.drain))
    straps.strap("inp", *in_a.gate)
    cell.wire("met1", [in_b.gate, (xt + 3.1, in_b.gate[1])])
    straps.strap("inm", xt + 3.1, in_b.gate[1])
    cell.wire("met1", [tail.gate, (xt + 3.6, tail.gate[1])])
    straps.strap("clk", xt + 3.6, tail.gate[1])
    straps.strap("xa", xt + 0.135, middle(in_a.drain))
    straps.strap("xb", xt + 1.735, middle(in_b.drain))
    straps.strap("oa", cross_a.strips["d"][0], middle(cross_a.drain))
    straps.strap("ob", cross_a.gate[0], cross_a.gate[1])
    straps.strap("ob", cross_b.strips["d"][0], middle(cross_b.drain))
    straps.strap("oa", cross_b.gate[0], cross_b.gate[1])

    # StrongARM p devices: precharge of x and o, cross-coupled p pair
    x = 12.6
    for net_drain, net_gate, w in (("xa", "clk", 0.42), ("oa", "clk", 0.84), ("oa", "ob", 1),
                                   ("ob", "oa", 1), ("ob", "clk", 0.84), ("xb", "clk", 0.42)):
        device = mosfet(cell, x, SAFF_P_Y, w, 0.15, gate="bottom", pad="left", source_to=SAFF_HEIGHT)
        straps.strap(net_gate, *device.gate)
        straps.strap(net_drain, device.strips["d"][0], middle(device.drain))
        x += 1.58

    # ref_d ramp
    x = snap(x + 0.4)
    mn, mp = inverter(cell, straps, x, "clk", None, 1.26, 0.84)
    ca = mn.strips["d"][0]
    mn, mp = inverter(cell, straps, snap(x + 1.6), None, "inm", 0.84, 0.42, l=0.3)
    cell.wire("met1", [(ca, mn.gate[1] + 0.4), (mn.gate[0], mn.gate[1] + 0.4)])

    # set-reset latch and drivers
    x = nand(cell, straps, snap(x + 3.2), "oa", "qb", "qa")
    x = nand(cell, straps, x, "ob", "qa", "qb")
    inverter(cell, straps, snap(x + 0.5), "qb", "early", 2, 1)
    inverter(cell, straps, snap(x + 2.1), "qa", "late", 2, 1)
    width = snap(x + 3.5)

    straps.draw()
    frame(cell, width, SAFF_HEIGHT, 7.0)
    for net in ("data", "clk", "early", "late"):
        cell.label("met3", net, min(straps.reach[net]), straps.y[net])
    return cell


# ---------------------------------------------------------------- select driver
# Row height of the multiplexer, at the left end of its row: sb and s leave on the row's met3.
SELECT_WIDTH = 4.4


def select(layout):
    cell = Cell(layout, "cancel_select")
    frame(cell, SELECT_WIDTH, MUX_HEIGHT, 4.5)
    stages = []
    for x in (0.7, 2.6):
        mn = mosfet(cell, x, 0.55, 2, 0.15, fingers=2, pad="left", source_to=0)
        mp = mosfet(cell, x, 5.1, 4, 0.15, fingers=2, gate="bottom", pad="left", source_to=MUX_HEIGHT)
        cell.wire("met1", [mn.gate, mp.gate], VIA_PAD)
        xd = mn.strips["d"][0]
        cell.box("met1", xd - WIRE / 2, mn.drain[1], xd + WIRE / 2, mp.drain[3])
        stages.append((mn, xd))
    y_mid = 3.3
    cell.wire("met1", [(stages[0][1], y_mid), (stages[1][0].gate[0], y_mid)])
    via1(cell, stages[0][0].gate[0], y_mid)
    for x, y in ((stages[1][0].gate[0], SB_Y), (stages[1][1], S_Y)):
        stack(cell, x, y)
        cell.wire("met3", [(x, y), (x + 0.4, y)], 0.4)
    cell.label("met2", "in", stages[0][0].gate[0], y_mid)
    cell.label("met3", "sb", stages[1][0].gate[0], SB_Y)
    cell.label("met3", "s", stages[1][1], S_Y)
    return cell


# ---------------------------------------------------------------- one path
# A line with its taps flipped onto it, and the tree above: each level a row 9.7 um up, so the
# rows' rails stand 0.52 um apart and a jog to the next level runs on met3 between them. A level's
# inputs stand 4.8 um apart, so every jog of a level has one length.
ROW_PITCH = MUX_HEIGHT + 1.0


def path(layout, name, taps, leaves, selects):
    cell = Cell(layout, name)

    # line and its last element's load
    for k in range(taps + 1):
        cell.place(leaves["cancel_element"], k * ELEMENT_WIDTH, 0)
    x = (taps + 1) * ELEMENT_WIDTH
    load_n = mosfet(cell, x + 0.7, 6.5, 1, 0.15, pad="left")
    load_p = mosfet(cell, x + 0.7, 10.2, 3, 0.15, gate="bottom", pad="left", source_to=ELEMENT_HEIGHT)
    first = load_n.strips["s"][0]
    cell.box("met1", first - 0.115, 0, first + 0.115, load_n.source[3])
    cell.wire("met1", [load_n.gate, load_p.gate], VIA_PAD)
    via1(cell, load_n.gate[0], LINK_Y)
    cell.wire("met1", [(load_n.strips["d"][0], load_n.drain[1]), (load_n.strips["d"][0], load_p.drain[3])])
    rail(cell, x, x + ELEMENT_WIDTH, 0, "p")
    rail(cell, x, x + ELEMENT_WIDTH, ELEMENT_HEIGHT, "n")
    cell.rows += [("vss", 0, 0, x + ELEMENT_WIDTH), ("vdd", ELEMENT_HEIGHT, 0, x + ELEMENT_WIDTH)]
    cell.box("nwell", x, 9.5, x + ELEMENT_WIDTH, ELEMENT_HEIGHT + 0.5)
    cell.box("nsdm", x, 0.33, x + ELEMENT_WIDTH, 9.5)
    cell.box("psdm", x, 9.5, x + ELEMENT_WIDTH, ELEMENT_HEIGHT - 0.33)
    right = x + ELEMENT_WIDTH

    # taps, sharing the line's vdd rail; the first level stands a row gap above them, because the
    # rails' contacts of the two pitches would overlap
    y = ELEMENT_HEIGHT + TAP_HEIGHT
    for j in range(taps):
        cell.place(leaves["cancel_tap"], (j + 1) * ELEMENT_WIDTH, y, mirror_y=True)
    inputs = [(j + 1) * ELEMENT_WIDTH + TAP_OUT_X for j in range(taps)]
    cell.rows.append(("vss", y, ELEMENT_WIDTH, (taps + 1) * ELEMENT_WIDTH))
    cell.box("psdm", ELEMENT_WIDTH, y, inputs[-1] + 2 * ELEMENT_WIDTH + 0.2, y + ROW_PITCH - MUX_HEIGHT)
    y += ROW_PITCH - MUX_HEIGHT

    # tree, one row a level
    left = -SELECT_WIDTH - 1.0
    for level, bit in enumerate(selects):
        if len(inputs) % 2:
            inputs.append(None)
        pairs = [inputs[k:k + 2] for k in range(0, len(inputs), 2)]
        jog = 0 if level == 0 else (pairs[0][1] - pairs[0][0]) / 2 - ELEMENT_WIDTH / 2
        outputs = []
        for a, b in pairs:
            x_mux = snap(a + jog - MUX_A_X)
            cell.place(leaves["cancel_mux"], x_mux, y)
            for source, target in ((a, x_mux + MUX_A_X), (b, x_mux + MUX_B_X)):
                if source is None:
                    via1(cell, target, y)
                elif level:
                    via2(cell, source, y - 0.5)
                    via2(cell, target, y - 0.5)
                    cell.wire("met3", [(source, y - 0.5), (target, y - 0.5)], 0.4)
            outputs.append(snap(x_mux + MUX_OUT_X))
            right = max(right, x_mux + MUX_WIDTH)
        cell.place(leaves["cancel_select"], left, y)
        for rail_y in (y, y + MUX_HEIGHT):
            cell.box("met1", left, rail_y - RAIL / 2, x_mux + MUX_WIDTH, rail_y + RAIL / 2)
        cell.rows += [("vss", y, left, x_mux + MUX_WIDTH), ("vdd", y + MUX_HEIGHT, left, x_mux + MUX_WIDTH)]
        for track in (S_Y, SB_Y):
            cell.wire("met3", [(left + 2.0, y + track), (x_mux + MUX_WIDTH, y + track)], 0.4)
        cell.label("met2", bit, left + 0.365, y + 3.3)
        inputs = outputs
        y += ROW_PITCH

    # output driver on the root
    x = inputs[0] - DRIVE_IN_X
    cell.place(leaves["cancel_drive"], x, y)
    cell.rows += [("vss", y, x, x + DRIVE_WIDTH), ("vdd", y + MUX_HEIGHT, x, x + DRIVE_WIDTH)]
    cell.pins["line"] = (leaves["cancel_element"].pins["in"][0], LINK_Y)
    cell.pins["out"] = (snap(x + leaves["cancel_drive"].pins["out"][0]), snap(y + MUX_HEIGHT + 0.5))
    cell.width = (taps + 1) * ELEMENT_WIDTH
    return cell


# ---------------------------------------------------------------- input buffers and bias
# Rows of the detector's height beside each line's lead element, wired as the detector is: every
# net between devices rises to its own met3 track over the vdd rail.
def fb_input(layout):
    cell = Cell(layout, "cancel_fb_input")
    straps = Straps(cell, ("fb", "fa", "fp", "fq", "ref_buf"), TRACK_FIRST)

    # set edge, fb to fa
    # The p device stands 0.3 um under the row's p devices, so that its fp comb clears the vdd rail.
    set_n = mosfet(cell, 0.7, 4.95, 1, 0.15, pad="left", source_to=0)
    set_p = mosfet(cell, 0.7, 7.2, 4, 0.15, fingers=2, gate="bottom", pad="left")
    cell.wire("met1", [set_n.gate, set_p.gate], VIA_PAD)
    xd = set_n.strips["d"][0]
    cell.box("met1", xd - WIRE / 2, set_n.drain[1], xd + WIRE / 2, set_p.drain[3])
    y = snap((set_n.gate[1] + set_p.gate[1]) / 2)
    straps.strap("fb", set_n.gate[0], y)
    straps.strap("fa", xd, y)
    straps.strap("fp", set_p.strips["s"][-1], middle(set_p.source))

    # hold, fp to vdd through fq or ref_buf, fa to vss through both
    # Each gate pad of the p pair stands over the pad of its n twin, and one column joins them.
    hold_q = mosfet(cell, 2.8, SAFF_P_Y, 4, 0.15, fingers=2, gate="bottom", pad="left", source_to=SAFF_HEIGHT)
    hold_r = mosfet(cell, 4.3, SAFF_P_Y, 4, 0.15, fingers=2, gate="bottom", pad="right", source_to=SAFF_HEIGHT)
    cell.box("met1", hold_q.drain[0], hold_q.drain[1], hold_r.drain[2], hold_q.drain[3])
    straps.strap("fp", 4.1, middle(hold_q.drain))
    low_q = mosfet(cell, 2.8, 0.85, 1, 0.15, pad="left")
    low_r = mosfet(cell, 4.74, 0.55, 1, 0.15, pad="right", source_to=0)
    x_series = 4.1
    cell.box("met1", low_q.source[0], low_q.source[1], x_series + WIRE / 2, low_q.source[3])
    cell.box("met1", x_series - WIRE / 2, low_q.source[1], x_series + WIRE / 2, low_r.drain[3])
    cell.box("met1", x_series - WIRE / 2, low_r.drain[1], low_r.drain[2], low_r.drain[3])
    cell.wire("met1", [low_q.gate, hold_q.gate], VIA_PAD)
    cell.wire("met1", [low_r.gate, hold_r.gate], VIA_PAD)
    straps.strap("fq", low_q.gate[0], 4.6)
    straps.strap("ref_buf", low_r.gate[0], 4.6)
    straps.strap("fa", low_q.strips["d"][0], middle(low_q.drain))

    # fq, and the dummy of the ref_buf driver
    inverter(cell, straps, 6.8, "fa", "fq", 1, 0.5)
    inverter(cell, straps, 8.4, "fa", None, 2, 1)

    straps.draw()
    frame(cell, 9.9, SAFF_HEIGHT, 7.0)
    return cell


def ref_input(layout):
    cell = Cell(layout, "cancel_ref_input")
    straps = Straps(cell, ("ref", "ra", "ref_buf"), TRACK_FIRST)
    inverter(cell, straps, 0.7, "ref", "ra", 2, 1)
    inverter(cell, straps, 2.3, "ra", "ref_buf", 2, 1)
    straps.draw()
    frame(cell, 3.8, SAFF_HEIGHT, 7.0)
    return cell


def bias(layout):
    cell = Cell(layout, "cancel_bias")
    straps = Straps(cell, ("iref_dl", "vp"), TRACK_FIRST)
    diode = mosfet(cell, 0.7, 0.55, 2, 1, source_to=0)
    copy = mosfet(cell, 3.3, 0.55, 2, 1, source_to=0)
    source = mosfet(cell, 0.7, SAFF_P_Y, 4, 1, fingers=2, gate="bottom", source_to=SAFF_HEIGHT)
    for device in (diode, source):
        cell.box("met1", device.drain[0], device.drain[1], device.gate[0], device.drain[3])
    straps.strap("iref_dl", *diode.gate)
    straps.strap("iref_dl", *copy.gate)
    straps.strap("vp", copy.strips["d"][0], middle(copy.drain))
    straps.strap("vp", *source.gate)
    straps.draw()
    frame(cell, 6.1, SAFF_HEIGHT, 7.0)
    return cell


# ---------------------------------------------------------------- top cell
# The fb path stands on its trim, the ref path is mirrored above it, and the detector sits between
# the two roots in the row of the ref path's output driver, so that ref_d and fb_d run about 30 um
# each. Input buffers and the bias mirror stand left of the lead elements. Every row's rails run
# out on met1 to two met3 spines at the left edge, vss outermost, past the vertical routes of vp
# and ref_buf; signals leave the left edge on met2, the trim codes the top and bottom edges.
CELL_GAP = 1.5      # between the top cell's rows and the lines: nwell spacing is 1.27 um
TRIM_DROP = 14.0    # fb trim under the fb line: its vdd rail 2.2 um under the line's vss rail
SPINE = 2.0
SAFF_X = 45.0
PORTS = ("vdd vss ref fb nr2 nr1 nr0 nf4 nf3 nf2 nf1 nf0 trim_r7 trim_r6 trim_r5 trim_r4 trim_r3 trim_r2 "
         "trim_r1 trim_r0 trim_f7 trim_f6 trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 iref_dl early late "
         "ref_buf ref_d fb_d").split()


class Placed:
    """A child placed in the top cell, with its points mapped to the top cell's."""

    def __init__(self, top, child, x, y, mirror_x=False, mirror_y=False):
        top.place(child, x, y, mirror_x=mirror_x, mirror_y=mirror_y)
        self.child, self.x, self.y = child, x, y
        self.sx, self.sy = (-1 if mirror_x else 1), (-1 if mirror_y else 1)

    def at(self, x, y):
        return snap(self.x + self.sx * x), snap(self.y + self.sy * y)

    def pin(self, name):
        return self.at(*self.child.pins[name])

    def track(self, net):
        x1, x2, y = self.child.tracks[net]
        (a, y), (b, _) = self.at(x1, y), self.at(x2, y)
        return min(a, b), max(a, b), y


def spine_contact(cell, x, y):
    """Rail on met1 up to a met3 spine: a row of via1 and via2 under the spine."""
    cell.box("met2", x - SPINE / 2, y - RAIL / 2, x + SPINE / 2, y + RAIL / 2)
    for k in range(5):
        cell.square("via1", x - 0.64 + 0.32 * k, y, 0.15)
    for k in range(4):
        cell.square("via2", x - 0.6 + 0.4 * k, y, 0.2)


def top(layout, cells):
    cell = Cell(layout, "cancel")
    rows = []

    # fb half: trim and bias under the line, input buffer beside the lead element
    fb = Placed(cell, cells["cancel_fb_path"], 0, 0)
    trim_f = Placed(cell, cells["cancel_trim"], 0, -TRIM_DROP)
    bias_mirror = Placed(cell, cells["cancel_bias"], -CELL_GAP - cells["cancel_bias"].width, -TRIM_DROP)
    fb_in = Placed(cell, cells["cancel_fb_input"], -CELL_GAP - cells["cancel_fb_input"].width, 0)

    # detector in the band of the fb driver's vss rail, turned so that data enters on the right
    drive_f = fb.child.rows[-2]
    saff = cells["cancel_saff"]
    detector = Placed(cell, saff, SAFF_X + saff.width, drive_f[1], mirror_x=True)
    saff_vdd = drive_f[1] + SAFF_HEIGHT

    # ref half mirrored above, its driver's vdd rail on the detector's
    ref_top = snap(saff_vdd + cells["cancel_ref_path"].rows[-1][1])
    ref = Placed(cell, cells["cancel_ref_path"], 0, ref_top, mirror_y=True)
    ref_in = Placed(cell, cells["cancel_ref_input"], -CELL_GAP - cells["cancel_ref_input"].width, ref_top,
                    mirror_y=True)
    trim_x = ref.child.width + ELEMENT_WIDTH + 4.0
    trim_r = Placed(cell, cells["cancel_trim"], trim_x, ref_top - 2.0, mirror_y=True)

    # left verticals: ref_buf, vp, the vdd spine and the vss spine
    inner = min(fb_in.x, bias_mirror.x, ref_in.x, -SELECT_WIDTH - 1.0)
    x_ref_buf = snap(inner - 2.0)
    x_vp = snap(x_ref_buf - 1.2)
    x_vdd = snap(x_vp - 1.0 - SPINE / 2)
    x_vss = snap(x_vdd - SPINE - 1.0)
    edge = snap(x_vss - SPINE / 2 - 1.0)
    bottom, roof = -TRIM_DROP - 7.0, ref_top + 7.0

    # ---- supply rails out to the spines
    # The fb driver's vdd rail would cross the detector: it jogs to the detector's rail below.
    for placed, count in ((fb, -1), (ref, None)):
        for net, y, x1, _ in placed.child.rows[:count]:
            rows.append((net, placed.at(x1, y)[1], placed.at(x1, y)[0]))
    rows += [("vss", -TRIM_DROP, 0), ("vdd", -TRIM_DROP + TRIM_HEIGHT, 0),
             ("vdd", bias_mirror.y + SAFF_HEIGHT, bias_mirror.x), ("vdd", SAFF_HEIGHT, fb_in.x),
             ("vdd", ref_top - SAFF_HEIGHT, ref_in.x)]
    for net, y, x1 in rows:
        x_spine = x_vss if net == "vss" else x_vdd
        cell.box("met1", x_spine - SPINE / 2, y - RAIL / 2, x1, y + RAIL / 2)
        spine_contact(cell, x_spine, y)
    for x_spine in (x_vss, x_vdd):
        cell.box("met3", x_spine - SPINE / 2, bottom, x_spine + SPINE / 2, roof)

    # detector and drivers: the fb driver's vdd jogs up to the detector's rail past its end
    drive_r = ref.at(ref.child.rows[-1][2], ref.child.rows[-1][1])
    x_jog = snap(detector.x + 20.0)
    cell.box("met1", drive_r[0], saff_vdd - RAIL / 2, x_jog + 0.5, saff_vdd + RAIL / 2)
    cell.box("met1", x_jog - 0.5, drive_f[1] + MUX_HEIGHT - RAIL / 2, x_jog + 0.5, saff_vdd + RAIL / 2)
    cell.box("met1", x_jog - 0.5, drive_f[1] + MUX_HEIGHT - RAIL / 2, drive_f[2], drive_f[1] + MUX_HEIGHT + RAIL / 2)

    # ref trim: vdd on the line's rail, vss jogs up to the line's
    line_end = ref.child.width + ELEMENT_WIDTH
    cell.box("met1", line_end - 0.1, ref_top - ELEMENT_HEIGHT - RAIL / 2, trim_x, ref_top - ELEMENT_HEIGHT + RAIL / 2)
    cell.box("met1", line_end - 0.1, ref_top - RAIL / 2, line_end + 1.5, ref_top + RAIL / 2)
    cell.box("met1", line_end + 0.9, ref_top - 2.0 - RAIL / 2, trim_x, ref_top - 2.0 + RAIL / 2)
    cell.box("met1", line_end + 0.9, ref_top - 2.0 - RAIL / 2, line_end + 1.5, ref_top + RAIL / 2)

    # ---- starve bias
    # vp leaves the mirror on its track, right to the fb trim and out to the vp vertical, which
    # rises past the ref input buffer to the ref trim.
    x1, x2, y_vp = bias_mirror.track("vp")
    vp_f = trim_f.pin("vp")
    via2(cell, vp_f[0], y_vp)
    cell.wire("met3", [(x_vp, y_vp), (vp_f[0], y_vp)], 0.4)
    vp_r = trim_r.pin("vp")
    y_top = snap(ref_top - 10.0)
    via2(cell, vp_r[0], y_top)
    cell.wire("met3", [(x_vp, y_vp), (x_vp, y_top), (vp_r[0], y_top)], 0.4)

    # vn: the trim's met1 bus up to the line's met2 bus
    x_vn = snap(trim_f.x + cells["cancel_trim"].width + 1.2)
    y_vn = trim_f.pin("vn")[1]
    cell.wire("met1", [(trim_f.x + cells["cancel_trim"].width, y_vn), (x_vn, y_vn)])
    via1(cell, x_vn, y_vn)
    cell.wire("met2", [(x_vn, y_vn), (x_vn, VN_Y)])
    x_vn = snap(trim_x - 0.6)
    y_vn = trim_r.pin("vn")[1]
    cell.wire("met2", [(ref.child.width - ELEMENT_WIDTH, ref_top - VN_Y), (x_vn, ref_top - VN_Y), (x_vn, y_vn)])
    via1(cell, x_vn, y_vn)
    cell.wire("met1", [(x_vn, y_vn), (trim_x, y_vn)])

    # ---- input buffers to the lines, ref_buf down to the fb hold
    for placed, net, line in ((fb_in, "fa", fb), (ref_in, "ra", ref)):
        _, x2, y = placed.track(net)
        x_turn = snap(-CELL_GAP / 2)
        start = line.pin("line")
        cell.wire("met3", [(x2, y), (x_turn, y)], 0.4)
        via2(cell, x_turn, y)
        cell.wire("met2", [(x_turn, y), (x_turn, start[1]), start])
    low, _, y_low = fb_in.track("ref_buf")
    high, _, y_high = ref_in.track("ref_buf")
    cell.wire("met3", [(low, y_low), (x_ref_buf, y_low), (x_ref_buf, y_high), (high, y_high)], 0.4)

    # ---- detector inputs
    # fb_d rises to the data track, which runs right to it; ref_d runs under the detector's vdd rail
    # and climbs to the clk track's far end.
    fb_out = fb.pin("out")
    x1, x2, y_data = detector.track("data")
    cell.wire("met2", [fb_out, (fb_out[0], y_data)])
    via2(cell, fb_out[0], y_data)
    cell.wire("met3", [(x2, y_data), (fb_out[0], y_data)], 0.4)
    ref_out = ref.pin("out")
    via2(cell, *ref_out)
    x1, x2, y_clk = detector.track("clk")
    cell.wire("met3", [ref_out, (x1, ref_out[1]), (x1, y_clk)], 0.4)

    # ---- ports
    right = snap(fb.child.cell.dbbox().right + 1.0)
    ports = {}
    for placed, names in ((fb_in, ("fb",)), (ref_in, ("ref",)), (bias_mirror, ("iref_dl",))):
        for name in names:
            x = placed.track(name)[0]
            y_stub = snap(placed.y + placed.sy * 8.0) if name != "iref_dl" else snap(placed.y + 6.0)
            cell.wire("met2", [(x, y_stub), (edge, y_stub)])
            ports[name] = ("met2", edge + 0.2, y_stub)
    for placed, bits in ((fb, ("nf0", "nf1", "nf2", "nf3", "nf4")), (ref, ("nr0", "nr1", "nr2"))):
        for bit in bits:
            x, y = placed.pin(bit)
            cell.wire("met2", [(x, y), (edge, y)])
            ports[bit] = ("met2", edge + 0.2, y)
    y_stub = snap(y_low + 2.8)
    via2(cell, x_ref_buf, y_stub)
    cell.wire("met2", [(x_ref_buf, y_stub), (edge, y_stub)])
    ports["ref_buf"] = ("met2", edge + 0.2, y_stub)
    for placed, prefix in ((trim_f, "trim_f"), (trim_r, "trim_r")):
        for bit in range(8):
            ports[f"{prefix}{bit}"] = ("met2", *placed.pin(f"t{bit}"))
    for net in ("early", "late"):
        x1, x2, y = detector.track(net)
        cell.wire("met3", [(x2, y), (right, y)], 0.4)
        ports[net] = ("met3", right - 0.2, y)
    ports["ref_d"] = ("met3", snap((ref_out[0] + detector.track("clk")[0]) / 2), ref_out[1])
    ports["fb_d"] = ("met3", snap((fb_out[0] + detector.track("data")[1]) / 2), y_data)
    ports["vss"] = ("met3", x_vss, bottom + 1.0)
    ports["vdd"] = ("met3", x_vdd, bottom + 1.0)
    for name in PORTS:
        cell.label(*ports[name][:1], name, *ports[name][1:])
    cell.box("boundary", edge, bottom, right, roof)
    return cell


# ---------------------------------------------------------------- output
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {"cancel_element": element(layout), "cancel_tap": tap(layout), "cancel_mux": mux(layout),
             "cancel_drive": drive(layout), "cancel_trim": trim(layout),
             "cancel_saff": saff(layout), "cancel_select": select(layout), "cancel_bias": bias(layout),
             "cancel_fb_input": fb_input(layout), "cancel_ref_input": ref_input(layout)}
    cells["cancel_fb_path"] = path(layout, "cancel_fb_path", 23, cells, ("nf0", "nf1", "nf2", "nf3", "nf4"))
    cells["cancel_ref_path"] = path(layout, "cancel_ref_path", 8, cells, ("nr0", "nr1", "nr2"))
    cells["cancel"] = top(layout, cells)
    return layout, cells


def picture(gds, png, top):
    """The top cell in the kit's colours, every level shown."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.active_cellview().cell_name = top
    view.load_layer_props(str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 1000, 700)


def main(argv):
    target = Path(argv[0]) if argv else Path("build/gds/cancel.gds")
    layout, cells = build()
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    print(f"wrote {target}")
    if len(argv) > 1:
        top = "cancel" if "cancel" in cells else list(cells)[-1]
        picture(target, argv[1], top)
        print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
