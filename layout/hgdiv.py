import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, THICKGATEOX, TOPMETAL1,  # noqa: E402
                  TOPVIA1, VIA2, VIA4, cuts, landing, new_layout, pcell, pin, place, rect, snap, stack, tap, write)

# CAPACITOR UNITS
C1_SIDE = 36.46         # cap_cmim w = l (um), 2.00 pF
C2_SIDE = 36.335        # smaller by the load on hg
GAP = 1.8               # MIM to MIM: two Metal5 enclosures of 0.6 and the wide-metal space
PITCH = C1_SIDE + GAP
PATTERN = ("BBAB",      # row 0 at the bottom; A is a C1 unit, B a C2 unit
           "BABB")

# DUMMY RING
DUMMY_WIDTH = 2.4       # narrowest cap_cmim whose TopMetal1 meets TM1.a
RING = GAP + DUMMY_WIDTH + 0.6
HG_CUT = 3.6            # the two strips at the hg corner stop short of it

COLUMNS, ROWS = len(PATTERN[0]), len(PATTERN)
WIDTH = 2 * RING + COLUMNS * PITCH - GAP
HEIGHT = 2 * RING + ROWS * PITCH - GAP

# RESET PATH (lower left, under the ring and unit (0, 0))
DEVICE_Y = 6.0
DUMMY_X = 7.5           # gate lines clear of the hg corner above them
SWITCH_X = 10.0
RESISTOR_X = 13.0
TIE_X = 15.0
HG_STACK = (2.0, 2.0)
HG_BUS = (8.6, 9.0)


def slot(column, row):
    return RING + column * PITCH, RING + row * PITCH


def unit_corner(column, row, side):
    """Lower left MIM corner of a unit centred in its slot."""
    x, y = slot(column, row)
    inset = snap((C1_SIDE - side) / 2)
    return x + inset, y + inset


# UNITS AND TOP PLATES

def draw_units(top):
    layout = top.layout()
    cells = {"A": pcell(layout, "cmim", w=f"{C1_SIDE:g}u", l=f"{C1_SIDE:g}u"),
             "B": pcell(layout, "cmim", w=f"{C2_SIDE:g}u", l=f"{C2_SIDE:g}u")}
    units = {(column, row): kind for row, line in enumerate(PATTERN) for column, kind in enumerate(line)}
    for (column, row), kind in units.items():
        place(top, cells[kind], *unit_corner(column, row, C1_SIDE if kind == "A" else C2_SIDE))

    # hg bridges across the gaps, kept clear of the centre where vint crosses below
    for (column, row) in units:
        x, y = slot(column, row)
        if (column + 1, row) in units:
            middle = x + PITCH - GAP / 2
            rect(top, TOPMETAL1, middle - 1.5, y + C1_SIDE / 2 - 3.0, middle + 1.5, y + C1_SIDE / 2 + 3.0)
        if (column, row + 1) in units and column in (0, COLUMNS - 1):
            middle = y + PITCH - GAP / 2
            rect(top, TOPMETAL1, x + C1_SIDE / 2 - 3.0, middle - 1.5, x + C1_SIDE / 2 + 3.0, middle + 1.5)

    # C2 bottom plates onto the ring across their outer gap
    for (column, row), kind in units.items():
        if kind != "B":
            continue
        x, y = slot(column, row)
        center = x + C1_SIDE / 2
        if row == 0:
            rect(top, METAL5, center - 3.0, RING - 1.4, center + 3.0, RING - 0.4)
        else:
            rect(top, METAL5, center - 3.0, HEIGHT - RING + 0.4, center + 3.0, HEIGHT - RING + 1.4)
    return units


# VINT

def draw_vint(top):
    """C1's bottom plates, joined under the centre of the block and brought out at the upper edge."""
    cx, cy = RING + 2 * PITCH - GAP / 2, RING + PITCH - GAP / 2
    rect(top, METAL4, cx - 5.0, cy - 5.0, cx + 5.0, cy + 5.0)
    cuts(top, VIA4, cx - 4.6, cy + 0.6, cx - 0.6, cy + 4.6, 0.19, 0.29)
    cuts(top, VIA4, cx + 0.6, cy - 4.6, cx + 4.6, cy - 0.6, 0.19, 0.29)

    x, y = slot(1, 1)
    exit_x = x + C1_SIDE / 2
    rect(top, METAL4, exit_x - 1.5, y + C1_SIDE - 6.5, exit_x + 1.5, HEIGHT)
    cuts(top, VIA4, exit_x - 1.3, y + C1_SIDE - 6.1, exit_x + 1.3, y + C1_SIDE + 0.1, 0.19, 0.29)
    pin(top, METAL4, "vint", exit_x - 1.5, HEIGHT - 1.0, exit_x + 1.5, HEIGHT)


# DUMMY RING

def draw_ring(top):
    layout = top.layout()
    inner = GAP + DUMMY_WIDTH
    side_length = HEIGHT - 2 * RING
    span = WIDTH - 2 * RING

    left = pcell(layout, "cmim", w=f"{DUMMY_WIDTH:g}u", l=f"{side_length - HG_CUT:g}u")
    right = pcell(layout, "cmim", w=f"{DUMMY_WIDTH:g}u", l=f"{side_length:g}u")
    bottom = pcell(layout, "cmim", w=f"{span - HG_CUT:g}u", l=f"{DUMMY_WIDTH:g}u")
    upper = pcell(layout, "cmim", w=f"{span:g}u", l=f"{DUMMY_WIDTH:g}u")
    place(top, left, RING - inner, RING + HG_CUT)
    place(top, right, WIDTH - RING + GAP, RING)
    place(top, bottom, RING + HG_CUT, RING - inner)
    place(top, upper, RING, HEIGHT - RING + GAP)

    # Three corners join two strips' plates and tie the top plates down to avss; the fourth holds hg.
    for sx, sy in ((-1, +1), (+1, +1), (+1, -1)):
        ox = 0.0 if sx < 0 else WIDTH
        oy = 0.0 if sy < 0 else HEIGHT

        def corner(u1, v1, u2, v2, layer):
            rect(top, layer, ox - sx * u1, oy - sy * v1, ox - sx * u2, oy - sy * v2)

        corner(0.0, 0.0, 3.6, RING, METAL5)
        corner(0.0, 0.0, RING, 3.6, METAL5)
        corner(0.54, 0.54, 3.06, RING + 1.0, TOPMETAL1)
        corner(0.54, 0.54, RING + 1.0, 3.06, TOPMETAL1)
        for u in (1.0, 1.84):
            for v in (1.0, 1.84):
                corner(u, v, u + 0.42, v + 0.42, TOPVIA1)

    pin(top, METAL5, "avss", 20.0, 0.0, 24.0, 1.0)


# RESET PATH

def draw_reset(top):
    """The switch (path to hg) and its dummy on hg, gates contacted below the channel, and the rppd from vs."""
    layout = top.layout()
    devices = [(pcell(layout, "nmosHV", w="1.6u", l="0.45u", ng=1), DUMMY_X, 1.6, "rstb"),
               (pcell(layout, "nmosHV", w="2u", l="0.45u", ng=1), SWITCH_X, 2.0, "rst")]
    y = DEVICE_Y
    rect(top, THICKGATEOX, DUMMY_X - 0.27, y - 0.9, SWITCH_X + 1.4, y + 2.52)
    for cell, x, width, name in devices:
        place(top, cell, x, y)
        rect(top, GATPOLY, x + 0.34, y - 0.75, x + 0.79, y - 0.18)
        rect(top, CONT, x + 0.485, y - 0.58, x + 0.645, y - 0.42)
        rect(top, METAL1, x + 0.4, y - 0.65, x + 0.73, y - 0.35)
        gate = x + 0.565
        landing(top, gate, y - 0.5)
        rect(top, METAL2, gate - 0.3, 0.0, gate + 0.3, y - 0.3)
        pin(top, METAL2, name, gate - 0.3, 0.0, gate + 0.3, 1.0)

    # hg: both dummy strips and the switch drain up to the bus
    for strip in (DUMMY_X + 0.15, DUMMY_X + 0.98, SWITCH_X + 0.15):
        rect(top, METAL1, strip - 0.08, y + 1.0, strip + 0.08, sum(HG_BUS) / 2)
        landing(top, strip, sum(HG_BUS) / 2)
    rect(top, METAL2, HG_STACK[0] - 0.3, HG_BUS[0], SWITCH_X + 0.35, HG_BUS[1])
    rect(top, METAL2, HG_STACK[0] - 0.3, HG_STACK[1], HG_STACK[0] + 0.3, HG_BUS[1])

    # avss shields on both sides of the hg run, down to the Metal3 shields at the corner
    left, right = HG_STACK[0] - 1.2, HG_STACK[0] + 0.9
    rect(top, METAL2, left, 3.0, left + 0.6, HG_BUS[1] + 1.2)
    rect(top, METAL2, left, HG_BUS[1] + 0.6, SWITCH_X + 0.8, HG_BUS[1] + 1.2)
    rect(top, METAL2, right, 3.0, right + 0.6, HG_BUS[0] - 0.4)
    rect(top, METAL2, right, HG_BUS[0] - 0.8, SWITCH_X - 0.1, HG_BUS[0] - 0.4)
    for x in (left, right):
        cuts(top, VIA2, x, 3.0, x + 0.6, 3.7, 0.19, 0.29)

    # switch source to the resistor's upper head
    resistor = pcell(layout, "rppd", w="1u", l="3u")
    place(top, resistor, RESISTOR_X, y)
    source = SWITCH_X + 0.98
    rect(top, METAL1, source - 0.08, y + 1.0, source + 0.08, y + 3.43)
    rect(top, METAL1, source - 0.08, y + 3.13, RESISTOR_X + 0.98, y + 3.43)

    # vs from the lower head
    head = RESISTOR_X + 0.5
    landing(top, head, y - 0.28)
    rect(top, METAL2, head - 0.3, 0.0, head + 0.3, y - 0.08)
    pin(top, METAL2, "vs", head - 0.3, 0.0, head + 0.3, 1.0)

    # substrate tie, down to the bottom strip's plate
    tap(top, TIE_X, y, TIE_X + 1.0, y + 2.0, well=False)
    rect(top, METAL1, TIE_X + 0.35, 1.8, TIE_X + 0.65, y)
    stack(top, TIE_X + 0.5, 1.8, "Metal1", "Metal5")


# HG CORNER

def draw_hg(top):
    """hg drops from unit (0, 0)'s top plate to Metal3 in the free corner, between avss shields."""
    x, y = HG_STACK
    rect(top, TOPMETAL1, 1.0, 1.0, 6.7, 6.7)
    stack(top, x, y, "Metal1", "TopMetal1")
    pin(top, METAL3, "hg", 0.0, y - 0.3, x + 0.35, y + 0.3)

    rect(top, METAL3, 0.0, 0.3, 4.95, 1.0)
    rect(top, METAL3, 0.0, 3.0, 4.2, 3.7)
    rect(top, METAL3, 3.5, 0.3, 4.2, 3.7)
    stack(top, 4.6, 0.65, "Metal3", "Metal5")
    rect(top, METAL5, 3.0, 0.0, RING + HG_CUT, 1.2)


def draw(layout):
    top = layout.create_cell("hgdiv")
    draw_units(top)
    draw_vint(top)
    draw_ring(top)
    draw_reset(top)
    draw_hg(top)
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, "hgdiv")
