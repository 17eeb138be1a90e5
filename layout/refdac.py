import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, PSD, THICKGATEOX, VIA1, VIA3,  # noqa: E402
                  Row, cuts, hline, library, new_layout, pcell, pin, rect, via, write)

# STRING
SEGMENT = {"w": "5.5u", "l": "5.02u", "b": "0"}
WIDTH = 5.5                        # across the row; current runs along x, so the heads of a row face each other
PITCH = 6.2                        # slots across a row; the implants of facing heads merge
ROW_GAP = 0.82                     # between rows that abut, 0.42 of SalBlock (Sal.b)
SLOTS = 18                         # slot 0 and slot 17 hold the end dummies
PER_ROW = 16
ROWS = 8

# TAPS
VLO_TAP = 8                        # code 0 of each wiper
VS_TAP = 40
WINDOW_LOW_TAP = 64                # input of Xwin_512
WINDOW_HG_TAP = 48                 # input of Xwin_384

# SWITCH BANDS
SWITCH_L = 0.45
VLO_SWITCH = (5.0, 2)              # finger width (um), fingers
VS_SWITCH = (2.0, 1)
MARGIN = 1.05                      # row body to switch activ, and back
MIDDLE = 2.64                      # lower activ top to upper activ bottom: two gate bars and a tie
STEP = PITCH / 2                   # switch positions lie half a junction apart
LEVELS = (0.2, 0.5, 0.8)           # node tracks over a switch, as fractions of its width

# EDGES
RAIL = (-2.0, -0.95)               # substrate ties under Metal1, over 0.31 from the dummies' EXTBlock (EXTB.c)
RIGHT_RAIL = (111.4, 112.5)
GATES = ["s0b", "s0", "s1b", "s1", "s2b", "s2", "s3b", "s3"]
GATE_LINES = [0.3 + 0.6 * k for k in range(8)]   # Metal3 over the left dummies from one band's tracks to the other's
VREF_X = (2.6, 3.4)


# STRING

def slot_x(slot):
    return slot * PITCH


def junction_x(index):
    """Centre of the strap between slot index and the next; a row end has only its segment's own head."""
    if index == 0:
        return slot_x(1) - 0.28
    if index == PER_ROW:
        return slot_x(PER_ROW) + 5.3
    return slot_x(index) + 5.61


def tap_place(number):
    """(row, junction) of a tap, on the row that ends at it. Rows 0, 2, 4 and 6 run left to right."""
    if number == 0:
        return 0, 0
    row, step = (number - 1) // PER_ROW, (number - 1) % PER_ROW + 1
    return row, step if row % 2 == 0 else PER_ROW - step


def band_height(size):
    return 2 * size[0] + 2 * MARGIN + MIDDLE


def row_bottoms():
    """Body bottoms of the rows; the vlo switches lie over row 0 and the vs switches over row 2."""
    bottoms, y = [], 0.9
    for row in range(ROWS):
        bottoms.append(y)
        y += WIDTH + {0: band_height(VLO_SWITCH), 2: band_height(VS_SWITCH)}.get(row, ROW_GAP)
    return bottoms


def terminal(slot, side, y):
    """Metal1 head of a segment, side -1 left or +1 right."""
    x = slot_x(slot) + (-0.43 if side < 0 else 5.15)
    return x, y + 0.02, x + 0.3, y + 5.48


def draw_string(top, bottoms):
    unit = pcell(top.layout(), "rppd", **SEGMENT)
    for row, y in enumerate(bottoms):
        for slot in range(SLOTS):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(slot_x(slot), y + WIDTH))))

        # STRAPS
        for index in range(1, PER_ROW):
            rect(top, METAL1, slot_x(index) + 5.15, y + 0.02, slot_x(index) + 6.07, y + 5.48)

        # DUMMIES: outer heads onto the rails, inner heads out through the gap that this row has to itself
        line = (y + WIDTH + 0.23, y + WIDTH + 0.63) if row == 2 else (y - 0.63, y - 0.23)
        for slot, outer, rail in ((0, -1, RAIL), (SLOTS - 1, +1, RIGHT_RAIL)):
            x1, y1, x2, y2 = terminal(slot, outer, y)
            rect(top, METAL1, min(x1, rail[0]), y1, max(x2, rail[1]), y2)
            x1, y1, x2, y2 = terminal(slot, -outer, y)
            rect(top, METAL1, x1, min(y1, line[0]), x2, max(y2, line[1]))
            rect(top, METAL1, min(x1, rail[0]), line[0], max(x2, rail[1]), line[1])

    # ROW ENDS: tap 0 onto the left dummy, then a riser at every turn, across the switch bands too
    x1, y1, x2, y2 = terminal(1, -1, bottoms[0])
    rect(top, METAL1, x1 - 0.4, y1, x2, y2)
    for row in range(ROWS - 1):
        side = +1 if row % 2 == 0 else -1
        slot = PER_ROW if side > 0 else 1
        low, high = terminal(slot, side, bottoms[row]), terminal(slot, side, bottoms[row + 1])
        rect(top, METAL1, low[0] - (0.3 if side > 0 else 0.0), low[3], low[2], high[1])


# SWITCHES

class Switch:
    """sg13_hv_nmos of one finger (input left) or two (input in the middle, output on both sides). Its gate bar
    faces the band's middle, above the activ for side +1, and a pad on the bar lifts the gate to Metal3."""

    def __init__(self, top, centre, y, size, side):
        width, fingers = size
        self.row = Row(top.layout(), top, "nmosHV", width, SWITCH_L, centre - (fingers * 0.83 + 0.3) / 2, y, fingers)
        strips = self.row.strips
        self.inputs, self.outputs = ([strips[1]], [strips[0], strips[2]]) if fingers == 2 else ([strips[0]], [strips[1]])
        self.bottom, self.top = y, y + width
        self.pad_x = centre - (1.0 if fingers == 2 else 1.1) * side
        if side > 0:
            bar, reach = (self.top + 0.4, self.top + 0.9), (self.top, self.top + 0.4)
        else:
            bar, reach = (y - 0.9, y - 0.4), (y - 0.4, y)
        for x1, x2 in self.row.gates:
            rect(top, GATPOLY, x1, reach[0], x2, reach[1])
        xs = [x for gate in self.row.gates for x in gate] + [self.pad_x - 0.2, self.pad_x + 0.2]
        rect(top, GATPOLY, min(xs), bar[0], max(xs), bar[1])
        self.pad_y = (bar[0] + bar[1]) / 2
        rect(top, CONT, self.pad_x - 0.08, self.pad_y - 0.08, self.pad_x + 0.08, self.pad_y + 0.08)
        via(top, self.pad_x - 0.2, self.pad_y - 0.2, self.pad_x + 0.2, self.pad_y + 0.2, 1, 3)

    def gate_to(self, top, y):
        """Metal3 riser from the pad to a Metal4 track at y."""
        low, high = min(self.pad_y, y) - 0.15, max(self.pad_y, y) + 0.15
        rect(top, METAL3, self.pad_x - 0.15, low, self.pad_x + 0.15, max(high, low + 0.5))
        rect(top, VIA3, self.pad_x - 0.095, y - 0.095, self.pad_x + 0.095, y + 0.095)


def via1_at(top, x, y):
    rect(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tree(offset):
    """(position, lower half, input, gate, output) of each switch of a wiper whose code 0 is tap offset.
    Codes 0 to 7 come from the row below and 8 to 15 from the row above. Each half is an in-order binary
    tree along the junctions, so every node joins neighbours."""
    def gate(bit, index):
        return f"s{bit}" + ("b" if index % 2 == 0 else "")

    switches = []
    for code in range(16):
        position = 8 + code if code < 8 else 24 - code
        switches.append((position, code < 8, f"tap{offset + code}", gate(0, code), f"a{code // 2}"))
    for node in range(8):
        position = 8.5 + 2 * node if node < 4 else 15.5 - 2 * (node - 4)
        switches.append((position, node < 4, f"a{node}", gate(1, node), f"b{node // 2}"))
    for node in range(4):
        position = 9.5 + 4 * node if node < 2 else 14.5 - 4 * (node - 2)
        switches.append((position, node < 2, f"b{node}", gate(2, node), f"c{node // 2}"))
    for node in range(2):
        switches.append((11.5 + node, node == 0, f"c{node}", gate(3, node), "out"))
    return switches


def position_x(position, size):
    """Centre of a switch whose input strip lies on its junction."""
    shift = 0.0 if size[1] == 2 else 0.415
    if position == PER_ROW:
        return junction_x(PER_ROW) + shift
    return slot_x(position) + 5.61 + shift


def draw_band(top, base, offset, size, tracks):
    """One wiper between the row whose body ends at base and the next. Returns the Metal2 spine of its
    output, the upper activ base and the right end of each gate track."""
    width = size[0]
    lower_y = base + MARGIN
    upper_y = lower_y + width + MIDDLE
    switches = []
    for position, lower, source, gate, output in tree(offset):
        switch = Switch(top, position_x(position, size), lower_y if lower else upper_y, size, +1 if lower else -1)
        switches.append((position, lower, switch, source, gate, output))

    # THICK OXIDE, AND A SUBSTRATE TIE BETWEEN THE GATE BARS
    rect(top, THICKGATEOX, 0.0, lower_y - 0.52, junction_x(PER_ROW) + 2.0, upper_y + width + 0.52)
    tie = (lower_y + width + 1.12, lower_y + width + 1.52)
    tie_end = junction_x(PER_ROW) - 0.9
    rect(top, ACTIV, 0.3, tie[0], tie_end, tie[1])
    rect(top, PSD, 0.25, tie[0] - 0.05, tie_end + 0.05, tie[1] + 0.05)
    cuts(top, CONT, 0.37, tie[0] + 0.07, tie_end - 0.07, tie[1] - 0.07, 0.16, 0.2)
    rect(top, METAL1, RAIL[0], tie[0], tie_end, tie[1])

    # TAPS: straight from the junction onto the input strip; the row end is the riser across the band
    for position, lower, switch, source, _, _ in switches:
        if not source.startswith("tap"):
            continue
        x = switch.inputs[0]
        assert abs(junction_x(tap_place(int(source[3:]))[1]) - x) < 1e-6, f"{source} is not over its switch"
        if position == PER_ROW:
            continue
        if lower:
            rect(top, METAL1, x - 0.2, base - 0.02, x + 0.2, switch.bottom)
        else:
            rect(top, METAL1, x - 0.2, switch.top, x + 0.2, upper_y + width + MARGIN + 0.02)

    # NODE TRACKS ON METAL2: c, b, a upwards over the lower half, a, b, c over the upper half
    for lower, y in ((True, lower_y), (False, upper_y)):
        levels = dict(zip("cba" if lower else "abc", (y + width * fraction for fraction in LEVELS)))
        nets = {}
        for _, half, switch, source, _, output in switches:
            if half == lower:
                for net, strips in ((source, switch.inputs), (output, switch.outputs)):
                    if net[0] in levels:
                        nets.setdefault(net, []).extend(strips)
        for net, strips in nets.items():
            hline(top, METAL2, min(strips) - 0.2, max(strips) + 0.2, levels[net[0]])
            for x in strips:
                via1_at(top, x, levels[net[0]])

    # OUTPUT: the two last switches, from the level that is free at each, onto a spine over the tie
    spine = sum(tie) / 2
    risers = []
    for _, lower, switch, _, _, output in switches:
        if output != "out":
            continue
        level = switch.bottom + width * (LEVELS[2] if lower else LEVELS[0])
        hline(top, METAL2, min(switch.outputs) - 0.2, max(switch.outputs) + 0.2, level)
        for x in switch.outputs:
            via1_at(top, x, level)
        x = max(switch.outputs) if lower else min(switch.outputs)
        rect(top, METAL2, x - 0.15, min(level, spine), x + 0.15, max(level, spine))
        risers.append(x)
    hline(top, METAL2, RAIL[0], max(risers) + 0.15, spine, 0.4)

    # GATES
    ends = {}
    for _, _, switch, _, gate, _ in switches:
        switch.gate_to(top, tracks[gate])
        ends[gate] = max(ends.get(gate, 0.0), switch.pad_x + 0.2)
    return spine, upper_y, ends


def draw_window(top, upper_y, low_x, top_edge):
    """Xwin_512, Xwin_384, Xwin_low and Xwin_high from the left on the vs band's upper activ base, the first
    input on the 512 mV tap at low_x. Returns the gate lines' levels and Xwin_384."""
    width = VS_SWITCH[0]
    switches = [Switch(top, low_x + 0.415 + k * STEP, upper_y, VS_SWITCH, -1) for k in range(4)]
    x512, x384, xlow, xhigh = switches
    levels = [upper_y + width * fraction for fraction in LEVELS]

    # vwin_low, vwin and vref on the three levels
    hline(top, METAL2, x512.outputs[0] - 0.2, xlow.inputs[0] + 0.2, levels[0])
    for x in (x512.outputs[0], x384.outputs[0], xlow.inputs[0]):
        via1_at(top, x, levels[0])
    hline(top, METAL2, RAIL[0], xhigh.outputs[0] + 0.2, levels[1])
    for x in (xlow.outputs[0], xhigh.outputs[0]):
        via1_at(top, x, levels[1])
    hline(top, METAL2, VREF_X[0], xhigh.inputs[0] + 0.2, levels[2])
    via1_at(top, xhigh.inputs[0], levels[2])
    rect(top, METAL2, VREF_X[0], levels[2] - 0.15, VREF_X[1], top_edge)

    # GATES ON METAL3 TO THE LEFT EDGE, the rightmost switch highest so that no line crosses a riser
    lines = {}
    for k, (switch, name) in enumerate(zip(switches, ["winhgb", "winhg", "winb", "win"])):
        y = upper_y + 0.15 + 0.6 * k
        rect(top, METAL3, switch.pad_x - 0.15, switch.pad_y - 0.15, switch.pad_x + 0.15, y + 0.15)
        hline(top, METAL3, RAIL[0], switch.pad_x + 0.15, y)
        lines[name] = y
    return lines, x384


def draw(layout):
    library()
    top = layout.create_cell("refdac")
    bottoms = row_bottoms()
    top_edge = bottoms[-1] + WIDTH + 0.6
    draw_string(top, bottoms)

    # WIPERS
    vlo_base, vs_base = bottoms[0] + WIDTH, bottoms[2] + WIDTH
    vlo_tracks = {gate: vlo_base + MARGIN + 0.5 + 1.6 * k for k, gate in enumerate(GATES)}
    vs_tracks = {gate: vs_base + MARGIN + 0.15 + 0.56 * k for k, gate in enumerate(GATES)}
    vlo_spine, _, vlo_ends = draw_band(top, vlo_base, VLO_TAP, VLO_SWITCH, vlo_tracks)
    vs_spine, vs_upper, vs_ends = draw_band(top, vs_base, VS_TAP, VS_SWITCH, vs_tracks)

    # GATE TRACKS: the vlo band's run to the left edge as pins, the vs band's end on the lines over the dummies
    for gate, x in zip(GATES, GATE_LINES):
        hline(top, METAL4, RAIL[0], vlo_ends[gate], vlo_tracks[gate])
        hline(top, METAL4, x - 0.15, vs_ends[gate], vs_tracks[gate])
        rect(top, METAL3, x - 0.15, vlo_tracks[gate] - 0.15, x + 0.15, vs_tracks[gate] + 0.15)
        for y in (vlo_tracks[gate], vs_tracks[gate]):
            rect(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pin(top, METAL4, gate, RAIL[0], vlo_tracks[gate] - 0.15, RAIL[0] + 0.4, vlo_tracks[gate] + 0.15)

    # WINDOW SELECTOR, fed from the row over the vs band
    row, index = tap_place(WINDOW_LOW_TAP)
    assert row == 3, "the 512 mV tap must lie on the row over the vs band"
    low_x = junction_x(index)
    width = VS_SWITCH[0]
    rect(top, METAL1, low_x - 0.15, vs_upper + width, low_x + 0.15, bottoms[row] + 0.02)
    lines, x384 = draw_window(top, vs_upper, low_x, top_edge)

    # tap 48 on Metal4 from the row end, over the upper half
    level = vs_upper + width + 0.6
    strip = x384.inputs[0]
    hg_x = junction_x(tap_place(WINDOW_HG_TAP)[1])
    rect(top, METAL1, strip - 0.13, vs_upper + width, strip + 0.13, level)
    for x in (strip, hg_x):
        via(top, x - 0.2, level - 0.2, x + 0.2, level + 0.2, 1, 4)
    hline(top, METAL4, strip, hg_x, level, 0.4)

    # vref from the end of the top row
    x1, y1, x2, y2 = terminal(1, -1, bottoms[-1])
    rect(top, METAL2, VREF_X[0], y1 + 0.3, x2, y2 - 0.3)
    cuts(top, VIA1, x1 + 0.05, y1 + 0.35, x2 - 0.05, y2 - 0.35, 0.19, 0.29)

    # SUBSTRATE RAILS
    for x1, x2 in (RAIL, RIGHT_RAIL):
        rect(top, PSD, x1, 0.0, x2, top_edge)
        rect(top, ACTIV, x1 + 0.1, 0.1, x2 - 0.1, top_edge - 0.1)
        cuts(top, CONT, x1 + 0.17, 0.17, x2 - 0.17, top_edge - 0.17, 0.16, 0.2)
        rect(top, METAL1, x1, 0.0, x2, top_edge)

    # PINS, all on the left edge but vref
    pin(top, METAL1, "avss", RAIL[0], bottoms[1], RAIL[1], bottoms[1] + 1.0)
    pin(top, METAL2, "vref", VREF_X[0], top_edge - 0.4, VREF_X[1], top_edge)
    pin(top, METAL2, "vlo", RAIL[0], vlo_spine - 0.2, RAIL[0] + 0.4, vlo_spine + 0.2)
    pin(top, METAL2, "vs", RAIL[0], vs_spine - 0.2, RAIL[0] + 0.4, vs_spine + 0.2)
    vwin_y = vs_upper + width * LEVELS[1]
    pin(top, METAL2, "vwin", RAIL[0], vwin_y - 0.15, RAIL[0] + 0.4, vwin_y + 0.15)
    for name, y in lines.items():
        pin(top, METAL3, name, RAIL[0], y - 0.15, RAIL[0] + 0.4, y + 0.15)
    return top


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    write(layout, "refdac")
    box = cell.dbbox()
    print(f"refdac {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
