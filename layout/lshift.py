import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, VIA2,  # noqa: E402
                  new_layout, pcell, pin, place, rect, tap, write)

# OUTLINE
# The rails run the full width, so cells abut side by side, and a mirrored row can share avss.
# The avdd well and the ThickGateOx on the right meet the edges and merge with a neighbour's.
WIDTH = 15.4
HEIGHT = 8.94
AXIS = 9.1              # mirror line of the latch and both output buffers

# ROWS
NMOS_Y = 1.25           # the PCells' ThickGateOx reaches 0.52 below, 0.27 clear of the substrate tie
PMOS_Y = 4.95
WELL_Y = 3.87           # avdd well, 0.62 above the pull-down diffusion (NW.d1)
THICK_Y = (0.73, 8.07)  # ThickGateOx band, the union of the PCells' own
BAR_Y = 3.58            # gate bars of the pull-downs and of the second inverters
NODE_Y = {+1: 4.54, -1: 4.06}   # node_b and node_a lines, each crossing to the other side's load gate

# RAILS
AVSS = (0.0, 0.56)
AVDD = (8.22, HEIGHT)
DVDD = (1.01, 1.51)     # Metal3
DVSS = (2.13, 2.63)     # Metal3
IN_Y = (3.43, 3.73)     # Metal2 from the input to the pull_a bar
INB_Y = (2.90, 3.20)    # Metal2 from the input inverter to the pull_b bar

# INPUT INVERTER (1.2 V)
INV_X = 0.63            # Xinv_p, two fingers of 0.5u
INV_Y = 1.01
INV_N = (1.14, 2.13)    # Xinv_n, its gate in line with the second pmos finger
LOW_WELL = (0.32, 0.70, 2.76, 1.82)   # dvdd well, 2.05 below the avdd well (NW.b1 1.8)
LOW_TIE = (2.16, 1.08, 2.52, 1.44)
INPUT_X = (0.35, 0.64)  # in, Metal1 up from the gate contact and Metal2 up to the top edge


def fingers(top, kind, width, length, x, y, count=1):
    """Single-finger PCells at the poly pitch, neighbours sharing a diffusion strip. Returns the strip
    centres and the gate spans."""
    finger = pcell(top.layout(), kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    pitch = round(length + 0.38, 3)
    for i in range(count):
        place(top, finger, x + i * pitch, y)
    strips = [x + 0.15 + i * pitch for i in range(count + 1)]
    gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + length) for i in range(count)]
    return strips, gates


def contact(top, x, y):
    """Poly pad with one contact and its Metal1 at x, y."""
    rect(top, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(top, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def via1(top, x, y):
    rect(top, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(top, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(top, x, y):
    rect(top, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# INPUT INVERTER

def draw_input(top):
    strips, gates = fingers(top, "pmos", 0.5, 0.13, INV_X, INV_Y, 2)   # dvdd, inb, dvdd
    drain, source = fingers(top, "nmos", 0.5, 0.13, *INV_N)[0]
    rect(top, NWELL, *LOW_WELL)
    tap(top, *LOW_TIE, well=True)

    # The tie's and the pmos' pSD are closer than pSD.b, so they are joined.
    rect(top, PSD, INV_X - 0.18, AVSS[1] - 0.06, strips[-1] + 0.33, INV_Y - 0.3)

    # one gate bar for both pmos fingers and the nmos, contacted at its left end
    bar = (INV_Y + 0.66, INV_Y + 0.96)
    rect(top, GATPOLY, INPUT_X[0], bar[0], gates[1][1], bar[1])
    contact(top, 0.48, sum(bar) / 2)
    rect(top, METAL1, INPUT_X[0], bar[0] + 0.02, INPUT_X[1], IN_Y[1])
    via1(top, sum(INPUT_X) / 2, sum(IN_Y) / 2)

    # inb straight up from the pmos drain through the nmos drain
    rect(top, METAL1, drain - 0.08, INV_Y, drain + 0.08, INB_Y[1])
    via1(top, drain, sum(INB_Y) / 2)

    # dvdd rail to both pmos sources and the tie
    middle = sum(DVDD) / 2
    for x in (strips[0], strips[2]):
        via1(top, x, middle)
    rect(top, METAL2, strips[0] - 0.145, middle - 0.145, strips[2] + 0.145, middle + 0.145)
    via2(top, strips[1], middle)
    rect(top, METAL1, strips[2], *LOW_TIE[1:])

    # dvss rail to the nmos source
    middle = sum(DVSS) / 2
    via1(top, source, middle)
    rect(top, METAL2, source - 0.145, DVSS[0], source + 0.145, DVSS[1])
    via2(top, source, middle)


# LATCH AND OUTPUT BUFFERS

def draw_side(top, side):
    """One half of the mirror image: side +1 carries node_b, mid_b and out, side -1 node_a, mid_a and outb."""
    layout = top.layout()

    def x(u):
        return AXIS + side * u

    def span(u1, u2):
        return min(x(u1), x(u2))

    def box(layer, u1, y1, u2, y2):
        rect(top, layer, x(u1), y1, x(u2), y2)

    # devices (the pull-down pair is drawn with the other side's in draw_latch)
    place(top, pcell(layout, "pmosHV", w="0.3u", l="0.8u", ng="1"), span(0.68, 2.16), PMOS_Y)
    place(top, pcell(layout, "nmosHV", w="0.5u", l="0.45u", ng="1"), span(2.385, 3.515), NMOS_Y)
    place(top, pcell(layout, "pmosHV", w="1u", l="0.4u", ng="1"), span(2.41, 3.49), PMOS_Y)
    fingers(top, "nmosHV", 1.0, 0.45, span(3.73, 5.69), NMOS_Y, 2)
    fingers(top, "pmosHV", 2.5, 0.4, span(3.78, 5.64), PMOS_Y, 2)

    # sources down to avss and up to avdd
    for u in (1.66, 2.535, 3.88, 5.54):
        box(METAL1, u - 0.08, AVSS[1], u + 0.08, NMOS_Y)
    for u, bottom in ((2.01, PMOS_Y + 0.3), (2.56, PMOS_Y + 1.0), (3.93, PMOS_Y + 2.5), (5.49, PMOS_Y + 2.5)):
        box(METAL1, u - 0.08, bottom, u + 0.08, AVDD[0])

    # latch node from the pull-down drain to the load drain, the other load's gate and the first inverter
    node = NODE_Y[side]
    box(METAL1, 0.75, NMOS_Y, 0.91, PMOS_Y + 0.3)
    box(METAL1, -0.45, node - 0.13, 3.01, node + 0.13)
    box(GATPOLY, 2.725, NMOS_Y + 0.68, 3.175, PMOS_Y - 0.18)
    contact(top, x(2.88), node)

    # this load's gate, contacted at the middle on the other node's line
    other = NODE_Y[-side]
    box(GATPOLY, 0.15, other - 0.15, 1.82, other + 0.15)
    box(GATPOLY, 1.02, other - 0.15, 1.82, PMOS_Y - 0.18)
    contact(top, x(0.3), other)

    # first inverter output (mid) to the second inverter's gate bar
    box(METAL1, 3.26, NMOS_Y, 3.445, PMOS_Y + 1.0)
    box(METAL1, 3.26, BAR_Y - 0.13, 3.87, BAR_Y + 0.13)
    for u1, u2 in ((4.07, 4.52), (4.90, 5.35)):
        box(GATPOLY, u1, NMOS_Y + 1.18, u2, PMOS_Y - 0.18)
    box(GATPOLY, 3.59, BAR_Y - 0.15, 5.35, BAR_Y + 0.15)
    contact(top, x(3.74), BAR_Y)

    # output drains joined, Metal2 up to the top edge
    box(METAL1, 4.63, NMOS_Y, 4.79, PMOS_Y + 2.5)
    via1(top, x(4.71), 6.65)
    box(METAL2, 4.56, 6.5, 4.86, HEIGHT)
    pin(top, METAL2, "out" if side > 0 else "outb", min(x(4.56), x(4.86)), HEIGHT - 0.6, max(x(4.56), x(4.86)), HEIGHT)


def draw_latch(top):
    # pull_a twice, then pull_b twice, on strips avss, node_a, avss, node_b, avss
    _, gates = fingers(top, "nmosHV", 2.0, 0.45, AXIS - 1.81, NMOS_Y, 4)
    rect(top, METAL1, AXIS - 0.08, AVSS[1], AXIS + 0.08, NMOS_Y)

    for side, pair in ((-1, gates[:2]), (+1, gates[2:])):
        rect(top, GATPOLY, pair[0][0], BAR_Y - 0.15, pair[1][1], BAR_Y + 0.15)
        x = AXIS + side * 1.245
        contact(top, x, BAR_Y)
        via1(top, x, BAR_Y)
        rect(top, METAL1, x - 0.15, BAR_Y - 0.15, x + 0.15, BAR_Y + 0.15)

    # in runs on its own line from the left, and inb runs lower and turns up to its bar
    rect(top, METAL2, INPUT_X[0], IN_Y[0], AXIS - 1.095, IN_Y[1])
    rect(top, METAL2, INV_N[0] + 0.005, INB_Y[0], AXIS + 1.395, INB_Y[1])
    rect(top, METAL2, AXIS + 1.095, INB_Y[0], AXIS + 1.395, BAR_Y + 0.15)


# WELLS, TIES AND RAILS

def draw_supplies(top):
    rect(top, NWELL, 0.0, WELL_Y, WIDTH, HEIGHT)
    rect(top, THICKGATEOX, AXIS - 6.26, THICK_Y[0], WIDTH, THICK_Y[1])
    rect(top, PSD, AXIS - 5.82, PMOS_Y - 0.4, AXIS + 5.82, PMOS_Y + 2.9)

    # Only avss ties the substrate, and dvss reaches the input nmos' source alone.
    tap(top, 0.3, 0.105, WIDTH - 0.3, 0.46, well=False)
    rect(top, PSD, 0.2, 0.0, WIDTH - 0.2, AVSS[1])
    tap(top, 0.3, 8.34, WIDTH - 0.3, 8.70, well=True)
    for name, layer, (y1, y2) in (("avss", METAL1, AVSS), ("avdd", METAL1, AVDD),
                                  ("dvdd", METAL3, DVDD), ("dvss", METAL3, DVSS)):
        pin(top, layer, name, 0.0, y1, WIDTH, y2)

    rect(top, METAL2, INPUT_X[0], IN_Y[0], INPUT_X[1], HEIGHT)
    pin(top, METAL2, "in", INPUT_X[0], HEIGHT - 0.6, INPUT_X[1], HEIGHT)


def draw(layout):
    top = layout.create_cell("lshift")
    draw_input(top)
    draw_latch(top)
    for side in (-1, +1):
        draw_side(top, side)
    draw_supplies(top)
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    print(write(layout, "lshift"))
