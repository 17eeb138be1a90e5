import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import ota  # noqa: E402
import trim  # noqa: E402
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, VIA1, VIA2,  # noqa: E402
                  cuts, label, landing, new_layout, pcell, pin, place, rect, stack, tap, write)

# CINT
# Four cap_cmim of 2.5 pF in a 2 x 2 block; the bottom plates (Metal5) are vint, the top plates x.
CINT_SIDE = 40.73
CINT_PITCH = 43.0
CINT_ORIGIN = (12.6, 70.6)      # lower left MIM corner

# PLACEMENT
# The OTA and Cint stand in a column left of the trim array; the left margin carries x down to the
# OTA between two avss shields, and holds the reset switch, away from every gate line.
OTA_ORIGIN = (12.0, 8.0)
TRIM_ORIGIN = (102.5, 5.65)
TOP = 162.0

# LEFT MARGIN (x centres)
SHIELD_OUTER = 3.0
X_TRACK = 6.0
SHIELD_INNER = 9.0
TRACK = 0.8
X_TAB = (120.0, 124.0)          # Cint top plate to the x stack
X_STACK = (6.0, 122.0)
INN_Y = 38.85                   # OTA inn pin

# RESET SWITCH
SWITCH_ORIGIN = (4.0, 130.0)
DUMMY_ORIGIN = (7.5, 130.0)
X_BAR = (128.6, 129.2)          # Metal2 joining the x strips
VINT_STACK = (4.7, 126.3)
TAP_ORIGIN = (2.5, 125.8)


# CINT

def draw_cint(top):
    unit = pcell(top.layout(), "cmim", w=f"{CINT_SIDE}u", l=f"{CINT_SIDE}u")
    x0, y0 = CINT_ORIGIN
    for i in range(2):
        for j in range(2):
            place(top, unit, x0 + i * CINT_PITCH, y0 + j * CINT_PITCH)

    # one bottom plate sheet, and top plate bridges across the gaps
    far = CINT_PITCH + CINT_SIDE
    rect(top, METAL5, x0 - 0.6, y0 - 0.6, x0 + far + 0.6, y0 + far + 0.6)
    for k in range(2):
        low = k * CINT_PITCH
        rect(top, TOPMETAL1, x0 + CINT_SIDE - 1.0, y0 + low + 15.0, x0 + CINT_PITCH + 1.0, y0 + low + 25.0)
        rect(top, TOPMETAL1, x0 + low + 15.0, y0 + CINT_SIDE - 1.0, x0 + low + 25.0, y0 + CINT_PITCH + 1.0)


# RESET SWITCH

def draw_reset(top):
    """The switch (x to vint) and its half-size dummy on x, gates contacted above the channel."""
    layout = top.layout()
    devices = [(pcell(layout, "nmosHV", w="2u", l="0.45u", ng=1), SWITCH_ORIGIN, 2.0),
               (pcell(layout, "nmosHV", w="1u", l="0.45u", ng=1), DUMMY_ORIGIN, 1.0)]
    strips = []
    for cell, (x, y), width in devices:
        place(top, cell, x, y)
        rect(top, GATPOLY, x + 0.34, y + width + 0.18, x + 0.79, y + width + 0.75)
        rect(top, CONT, x + 0.485, y + width + 0.42, x + 0.645, y + width + 0.58)
        rect(top, METAL1, x + 0.4, y + width + 0.35, x + 0.73, y + width + 0.65)
        strips.append((x + 0.15, x + 0.98, y))

    # x strips down to the Metal2 bar
    (switch_x, switch_vint, base), (dummy_left, dummy_right, _) = strips
    for strip in (switch_x, dummy_left, dummy_right):
        rect(top, METAL1, strip - 0.08, X_BAR[0] - 0.2, strip + 0.08, base + 0.5)
        landing(top, strip, sum(X_BAR) / 2)
    rect(top, METAL2, switch_x - 0.2, X_BAR[0], dummy_right + 0.2, X_BAR[1])
    rect(top, METAL2, X_STACK[0] - 0.3, X_STACK[1], X_STACK[0] + 0.3, X_BAR[1])

    # switch source to the bottom plate
    rect(top, METAL1, switch_vint - 0.08, VINT_STACK[1], switch_vint + 0.08, base + 0.5)
    stack(top, *VINT_STACK, "Metal1", "Metal5")
    rect(top, METAL5, VINT_STACK[0] - 0.35, VINT_STACK[1] - 0.4, CINT_ORIGIN[0], VINT_STACK[1] + 0.4)

    # gates up to the core's upper edge
    for (x, y), width, name in ((SWITCH_ORIGIN, 2.0, "rst"), (DUMMY_ORIGIN, 1.0, "rstb")):
        gate = x + 0.565
        landing(top, gate, y + width + 0.5)
        rect(top, METAL2, gate - 0.3, y + width + 0.3, gate + 0.3, TOP)
        pin(top, METAL2, name, gate - 0.3, TOP - 1.0, gate + 0.3, TOP)

    # substrate tie beside the switch, on the outer shield
    tap(top, TAP_ORIGIN[0], TAP_ORIGIN[1], TAP_ORIGIN[0] + 1.0, TAP_ORIGIN[1] + 1.0, well=False)
    stack(top, SHIELD_OUTER, TAP_ORIGIN[1] + 0.5, "Metal1", "Metal4")


# X AND THE SHIELDS

def draw_x(top):
    x0, y0 = CINT_ORIGIN

    # left: Cint top plate down to the OTA, between avss shields on Metal4
    rect(top, TOPMETAL1, X_STACK[0] - 0.82, X_TAB[0], x0 + 1.0, X_TAB[1])
    stack(top, *X_STACK, "Metal1", "TopMetal1")
    rect(top, METAL4, X_TRACK - TRACK / 2, INN_Y - 0.35, X_TRACK + TRACK / 2, X_STACK[1])
    stack(top, X_TRACK, INN_Y, "Metal2", "Metal4")
    rect(top, METAL2, X_TRACK, INN_Y - 0.2, OTA_ORIGIN[0] + 0.6, INN_Y + 0.2)
    for shield, high in ((SHIELD_OUTER, TAP_ORIGIN[1] + 0.5), (SHIELD_INNER, X_TAB[0] - 2.0)):
        rect(top, METAL4, shield - TRACK / 2, 8.0, shield + TRACK / 2, high)
        stack(top, shield, 9.25, "Metal3", "Metal4")

    # right: Cint top plate over to the trim array's first unit
    trim_x = TRIM_ORIGIN[0] + 2.5
    trim_top = TRIM_ORIGIN[1] + 154.0
    rect(top, TOPMETAL1, x0 + CINT_PITCH + 30.0, y0 + CINT_PITCH + 35.0, x0 + CINT_PITCH + 40.0, trim_top + 2.3)
    rect(top, TOPMETAL1, x0 + CINT_PITCH + 30.0, trim_top + 0.5, trim_x + 0.82, trim_top + 2.5)
    stack(top, trim_x, trim_top + 1.5, "Metal2", "TopMetal1")
    rect(top, METAL2, trim_x - 0.4, trim_top - 0.4, trim_x + 0.4, trim_top + 1.5)


# SUPPLIES AND PINS

def draw_pins(top):
    ox, oy = OTA_ORIGIN
    tx, ty = TRIM_ORIGIN

    # OTA edge pins out to the left edge
    pin(top, METAL3, "avss", 0.0, oy, ox + 0.5, oy + 2.5)
    pin(top, METAL3, "avdd", 0.0, oy + 53.0, ox + 0.5, oy + 55.5)
    pin(top, METAL3, "vs", 0.0, oy + 22.0, ox + 0.8, oy + 23.0)
    pin(top, METAL2, "ib", 0.0, oy + 47.75, ox + 0.6, oy + 48.15)
    pin(top, METAL3, "ota_out", ox + 36.2, 0.0, ox + 37.4, oy + 1.0)

    # avss strap under the OTA to the trim array's ring
    rect(top, METAL3, 0.0, 2.0, 6.0, oy + 2.5)
    rect(top, METAL2, 0.0, 2.0, tx - 1.6, 5.0)
    cuts(top, VIA2, 0.2, 2.2, 5.8, 4.8, 0.19, 0.29)
    cuts(top, VIA1, tx - 2.4, 2.2, tx - 1.7, 4.8, 0.19, 0.29)

    # vint at the upper edge, from the bottom plate sheet
    pin(top, METAL5, "vint", 40.0, CINT_ORIGIN[1] + CINT_PITCH + CINT_SIDE, 43.0, TOP)

    # trim array pins, labelled again in the top cell
    pin(top, METAL3, "vlo", tx + 134.98, ty - 5.65, tx + 137.98, ty - 5.25)
    for name, y in (("t0b", 37.8), ("t1b", 57.4), ("t2b", 58.6), ("t3b", 59.8), ("t4b", 61.0), ("t5b", 62.2)):
        pin(top, METAL4, name, tx + 139.68, ty + y, tx + 140.08, ty + y + 0.4)

    # x, brought out for the trim bench only
    label(top, METAL2, "x", db.DBox(X_TRACK - 0.3, INN_Y - 0.2, X_TRACK + 0.3, INN_Y + 0.2))


def draw(layout):
    top = layout.create_cell("core")
    place(top, ota.draw(layout), *OTA_ORIGIN)
    place(top, trim.draw(layout), *TRIM_ORIGIN)
    draw_cint(top)
    draw_reset(top)
    draw_x(top)
    draw_pins(top)
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, "core")
