import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, PSD,  # noqa: E402
                  THICKGATEOX as TGO, VIA1, VIA2, VIA3, VIA_SIZE, VIA_SPACE, box, library, new_layout, nm, write)

# DEVICES
UNIT = {"w": "1u", "l": "42.07u", "b": "0"}
SWITCH = {"w": "6u", "l": "0.45u", "ng": "2"}
GROUPS = range(5, -1, -1)
FIXED = 94

# UNIT ARRAY
PITCH = 2.0                  # unit slots across a row
SLOTS = 55                   # slot 0 and slot 54 hold the end dummies
ROW_UNITS = (51, 53, 53)     # rows A, B, C from the top; row A ends on two spare dummies
Y_A, Y_B, Y_C = 109.4, 65.4, 0.0
TERMINAL_TOP = (42.2, 42.5)  # the rppd cell's Metal1 pads, from its body's lower edge
TERMINAL_BOTTOM = (-0.43, -0.13)

# SWITCH BANK
SWITCH_PITCH = 2.5           # ThickGateOx boxes abut
FINGER = 3.0                 # bus fingers between switch rows
COLUMN = 3.0                 # band columns that join the fingers of one net
SIDE_COLUMN = 4.0            # columns of the group 0 block
LINE = 3.0                   # channel lines under the band, and the vlo line
WIDE_SPACE = 0.6             # between buses of different nets
CHANNEL = (Y_C + 43.1, Y_C + 43.1 + LINE)
BAND = CHANNEL[1] + WIDE_SPACE            # base of the bank between rows B and C
VLO_LINE = (Y_C - 1.05 - LINE, Y_C - 1.05)
X_C0 = 108.0                 # band column between groups 1 and 0
X_B5 = 18.7                  # group 5 sits under its node in row B
X_B0 = 113.2                 # left edge of the group 0 block beside row C
GATE_LEVELS = {5: 15.7, 4: 14.5, 3: 13.3, 2: 12.1, 1: 10.9}  # Metal4 gate lines over the band
TIE = 0.8                    # substrate tie strips over the band and inside the group 0 block (LU.b)

# Maximum sheet resistances in the SG13G2 process specification (rev. 1.2, section 2.13), ohm per square
SHEET = {1: 0.135, 2: 0.103, 3: 0.103}
STACK = (1, 2, 3)

# LAYERS, by metal level, from the OTA's table; pins and labels are purposes 2 and 25 of each metal
METAL = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
VIA = {1: VIA1, 2: VIA2, 3: VIA3}
PIN = {level: (layer[0], 2) for level, layer in METAL.items()}
TEXT = {level: (layer[0], 25) for level, layer in METAL.items()}


class Shapes:
    """Layer regions of the cell. Bus shapes are stacked Metal1 to Metal3, with vias on one grid."""

    def __init__(self):
        self.layers = {}
        self.stack = db.Region()
        self.texts = []

    def add(self, layer, x1, y1, x2, y2):
        self.layers.setdefault(layer, db.Region()).insert(box(x1, y1, x2, y2))

    def bus(self, x1, y1, x2, y2):
        self.stack.insert(box(x1, y1, x2, y2))

    def label(self, level, text, x, y):
        self.texts.append((level, text, x, y))

    def write(self, layout, cell):
        scale = db.ICplxTrans(0.001 / layout.dbu)
        stack = self.stack.merged()
        for level in STACK:
            self.layers.setdefault(METAL[level], db.Region()).insert(stack)
        for level in STACK[:-1]:
            self.layers.setdefault(VIA[level], db.Region()).insert(via_grid(stack))
        for layer, region in self.layers.items():
            cell.shapes(layout.layer(*layer)).insert(region.merged(), scale)
        for level, text, x, y in self.texts:
            cell.shapes(layout.layer(*TEXT[level])).insert(db.Text(text, db.Trans(nm(x), nm(y))).transformed(scale))


def via_grid(region, margin=0.1):
    """Vias on one global grid wherever a via fits inside the region with the margin."""
    inner = region.sized(-nm(margin))
    pitch, size = nm(VIA_SIZE + VIA_SPACE), nm(VIA_SIZE)
    bounds = inner.bbox()
    vias = db.Region()
    for i in range(bounds.left // pitch, bounds.right // pitch + 1):
        for j in range(bounds.bottom // pitch, bounds.top // pitch + 1):
            vias.insert(db.Box(i * pitch, j * pitch, i * pitch + size, j * pitch + size))
    return vias.inside(inner)


def via_row(shapes, level, x1, y1, x2, y2):
    """As many vias of one level as fit in a small pad, centred."""
    pitch = VIA_SIZE + 0.22
    across = max(1, int((x2 - x1 - VIA_SIZE) / pitch + 1e-6) + 1)
    up = max(1, int((y2 - y1 - VIA_SIZE) / pitch + 1e-6) + 1)
    left = (x1 + x2 - (across - 1) * pitch - VIA_SIZE) / 2
    bottom = (y1 + y2 - (up - 1) * pitch - VIA_SIZE) / 2
    for i in range(across):
        for j in range(up):
            x, y = left + i * pitch, bottom + j * pitch
            shapes.add(VIA[level], x, y, x + VIA_SIZE, y + VIA_SIZE)


# CHAIN
def chain():
    """The node after each unit, from x to vlo."""
    nodes = [f"fixed{index}" for index in range(1, FIXED)] + ["group5"]
    for group in GROUPS:
        nodes += [f"group{group}_{index}" for index in range(1, 2 ** group)]
        nodes.append(f"group{group - 1}" if group else "vlo")
    return nodes


def placement():
    """(row base, slot, entry edge) of each unit in chain order. Row A runs right, B left, C right."""
    rows = ((Y_A, range(1, 1 + ROW_UNITS[0])), (Y_B, range(ROW_UNITS[1], 0, -1)), (Y_C, range(1, 1 + ROW_UNITS[2])))
    places = []
    for y, slots in rows:
        entry = "top"
        for slot in slots:
            places.append((y, slot, entry))
            entry = other(entry)
    return places


def other(edge):
    return "bottom" if edge == "top" else "top"


def terminal(y, slot, edge):
    low, high = TERMINAL_TOP if edge == "top" else TERMINAL_BOTTOM
    return slot * PITCH + 0.02, y + low, slot * PITCH + 0.98, y + high


def joined(first, second):
    return min(first[0], second[0]), first[1], max(first[2], second[2]), first[3]


# SWITCH BLOCKS
def block_width(count):
    return count * SWITCH_PITCH + 1.28


BAND_HEIGHT = 3 * FINGER + 7.2


def band_rows(base):
    """Active bases of the lower and upper switch rows and the spans of the three fingers of a block."""
    rows = {"lower": base + FINGER + 0.3, "upper": base + 2 * FINGER + 3.9}
    fingers = {"bottom": (base, base + FINGER), "middle": (base + FINGER + 3.6, base + 2 * FINGER + 3.6),
               "top": (base + 2 * FINGER + 7.2, base + BAND_HEIGHT)}
    return rows, fingers


def middle_of(span):
    return (span[0] + span[1]) / 2


def switch_block(shapes, top, switch, left, base, count, rows=("lower", "upper")):
    """Switch rows under and over the middle finger. Outer strips go to the bottom and top fingers (left comb),
    the middle strip to the middle finger (right comb). Both gate bars end in a pocket at the middle finger's
    left end, where one via stack lifts the gate to Metal4. Returns the left comb's end, the right column's
    left edge and the Metal4 pad."""
    actives, spans = band_rows(base)
    first = left + 1.23
    last = first + (count - 1) * SWITCH_PITCH
    outer_end = last + 1.95
    right = outer_end + WIDE_SPACE
    contacts = []
    for row in rows:
        y = actives[row]
        for index in range(count):
            x = first + index * SWITCH_PITCH
            top.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(x, y)))
            outward = (y - 0.5, y) if row == "lower" else (y + 3.0, y + 3.5)
            inward = (y + 3.0, y + 3.5) if row == "lower" else (y - 0.5, y)
            for strip in (0.07, 1.73):
                shapes.add(METAL[1], x + strip, outward[0], x + strip + 0.16, outward[1])
            shapes.add(METAL[1], x + 0.90, inward[0], x + 1.06, inward[1])
        bar = (y + 3.18, y + 3.58) if row == "lower" else (y - 0.58, y - 0.18)
        shapes.add(GATPOLY, left + 0.6, bar[0], last + 1.62, bar[1])
        shapes.add(TGO, first - 0.27, min(bar[0], y - 0.52) - 0.1, last + 2.23, max(bar[1], y + 3.52) + 0.1)
        contact = middle_of(bar)
        shapes.add(CONT, left + 0.72, contact - 0.08, left + 0.88, contact + 0.08)
        contacts.append(contact)
    centre = middle_of(spans["middle"])
    pad = (left + 0.6, centre - 0.6, left + 1.0, centre + 0.6)
    shapes.add(METAL[1], pad[0], min(contacts + [pad[1]]) - 0.13, pad[2], max(contacts + [pad[3]]) + 0.13)
    for level in (1, 2, 3):
        via_row(shapes, level, pad[0], pad[1] + 0.1, pad[2], pad[3] - 0.1)
    for level in (2, 3, 4):
        shapes.add(METAL[level], *pad)
    shapes.bus(left + 1.3, spans["middle"][0], right + 0.01, spans["middle"][1])
    for row, finger in (("lower", "bottom"), ("upper", "top")):
        if row in rows:
            shapes.bus(left - 0.01, spans[finger][0], outer_end, spans[finger][1])
    return outer_end, right, pad


# RING
def ring(shapes, x1, y1, x2, y2):
    """Substrate tie ring: Metal1 1 um wide over a contacted p+ strip."""
    for inset, layer in ((0.0, METAL[1]), (0.1, PSD), (0.2, ACTIV)):
        outer = db.Region(box(x1 + inset, y1 + inset, x2 - inset, y2 - inset))
        inner = db.Region(box(x1 + 1.0 - inset, y1 + 1.0 - inset, x2 - 1.0 + inset, y2 - 1.0 + inset))
        shapes.layers.setdefault(layer, db.Region()).insert(outer - inner)
    sides = ((True, y1 + 0.5, x1 + 1.2, x2 - 1.2), (True, y2 - 0.5, x1 + 1.2, x2 - 1.2),
             (False, x1 + 0.5, y1 + 0.3, y2 - 0.3), (False, x2 - 0.5, y1 + 0.3, y2 - 0.3))
    for horizontal, fixed, start, end in sides:
        for index in range(int((end - start - 0.16) / 0.4) + 1):
            at = start + index * 0.4
            if horizontal:
                shapes.add(CONT, at, fixed - 0.08, at + 0.16, fixed + 0.08)
            else:
                shapes.add(CONT, fixed - 0.08, at, fixed + 0.08, at + 0.16)


def tie(shapes, x1, y1, x2, y2):
    """Contacted p+ strip with Metal1 on it."""
    shapes.add(METAL[1], x1, y1, x2, y2)
    shapes.add(PSD, x1, y1, x2, y2)
    shapes.add(ACTIV, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    middle = (y1 + y2) / 2
    for index in range(int((x2 - x1 - 0.6) / 0.4) + 1):
        at = x1 + 0.3 + index * 0.4
        shapes.add(CONT, at, middle - 0.08, at + 0.16, middle + 0.08)


# BYPASS BUS RESISTANCE
def ohms(path):
    """Sum over the pieces of a path: (metal levels in parallel, length along the current, width)."""
    return sum(abs(length) / width / sum(1 / SHEET[level] for level in levels) for levels, length, width in path)


# DRAWING
def draw(layout):
    library()
    top = layout.create_cell("trimres")
    unit = layout.create_cell("rppd", "SG13_dev", UNIT)
    switch = layout.create_cell("nmosHV", "SG13_dev", SWITCH)
    shapes = Shapes()
    nodes, places = chain(), placement()

    # UNITS WITH THEIR END DUMMIES
    for y in (Y_A, Y_B, Y_C):
        for slot in range(SLOTS):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(slot * PITCH, y)))

    # SERIES STRAPS
    strap = {}
    for index, (y, slot, entry) in enumerate(places[:-1]):
        next_y, next_slot, _ = places[index + 1]
        if next_y == y:
            strap[nodes[index]] = joined(terminal(y, slot, other(entry)), terminal(y, next_slot, other(entry)))
            shapes.add(METAL[1], *strap[nodes[index]])

    # TURN FROM ROW A TO ROW B ON METAL2
    a_end, b_start = terminal(Y_A, ROW_UNITS[0], "bottom"), terminal(Y_B, ROW_UNITS[1], "top")
    shapes.add(METAL[2], a_end[0] + 0.1, b_start[1], b_start[2] - 0.1, a_end[3])
    for pad in (a_end, b_start):
        via_row(shapes, 1, pad[0] + 0.1, pad[1] + 0.05, pad[2] - 0.1, pad[3] - 0.05)

    # TURN FROM ROW B TO ROW C ON METAL1, DOWN THE LEFT END OF THE BAND
    b_end, c_start = terminal(Y_B, 1, "bottom"), terminal(Y_C, 1, "top")
    shapes.add(METAL[1], c_start[0], c_start[1], c_start[2], b_end[3])

    # RING
    right_edge = X_B0 + block_width(8) + SIDE_COLUMN + WIDE_SPACE + 1.0
    frame = (-2.5, VLO_LINE[0] - WIDE_SPACE - 1.0, right_edge, Y_A + TERMINAL_TOP[1] + 2.1)
    ring(shapes, *frame)

    # DUMMIES ON AVSS: left ends to the ring, right ends of rows A and B to a strap from the ring
    for y in (Y_A, Y_B, Y_C):
        for edge in ("top", "bottom"):
            pad = terminal(y, 0, edge)
            shapes.add(METAL[1], frame[0] + 0.5, pad[1], pad[2], pad[3])
    strap_x = (SLOTS - 1) * PITCH + 2.5
    tie_low = BAND + BAND_HEIGHT + WIDE_SPACE
    band_tie = (strap["group5"][2] + 1.0, tie_low, strap_x + 1.0, tie_low + TIE)
    tie(shapes, *band_tie)
    avss_strap = (strap_x, band_tie[1], strap_x + 1.0, frame[3] - 0.5)
    shapes.add(METAL[1], *avss_strap)
    for y, first in ((Y_A, ROW_UNITS[0] + 1), (Y_B, SLOTS - 1)):
        for edge in ("top", "bottom"):
            pad = terminal(y, first, edge)
            shapes.add(METAL[1], pad[0], pad[1], avss_strap[2], pad[3])

    # GROUP 0 BLOCK BESIDE ROW C: g0 column on the left, vlo column on the right, a tie between its halves
    upper_base = CHANNEL[0] - 2 * FINGER - 7.2
    block_tie = (X_B0 + 0.6, upper_base - WIDE_SPACE - TIE, None, upper_base - WIDE_SPACE)
    lower_base = block_tie[1] - WIDE_SPACE - BAND_HEIGHT
    pads0 = []
    for base in (upper_base, lower_base):
        end0, right0, pad = switch_block(shapes, top, switch, X_B0, base, 8)
        pads0.append(pad)
    upper_fingers, lower_fingers = band_rows(upper_base)[1], band_rows(lower_base)[1]
    vlo_column = (right0, VLO_LINE[0], right0 + SIDE_COLUMN, upper_fingers["middle"][1])
    g0_column = (X_B0 - SIDE_COLUMN, lower_base, X_B0, CHANNEL[1])
    shapes.bus(*vlo_column)
    shapes.bus(*g0_column)
    block_tie = (block_tie[0], block_tie[1], right0 - WIDE_SPACE, block_tie[3])
    tie(shapes, *block_tie)
    bridge = (block_tie[2] - 1.0, block_tie[1], block_tie[2], block_tie[3])
    landing = (frame[2] - 0.9, block_tie[1], frame[2] - 0.1, block_tie[3])
    for pad in (bridge, landing):
        for level in (1, 2, 3):
            via_row(shapes, level, pad[0], pad[1] + 0.1, pad[2], pad[3] - 0.1)
        for level in (2, 3):
            shapes.add(METAL[level], *pad)
    shapes.add(METAL[4], bridge[0], bridge[1], landing[2], bridge[3])

    # RIGHT DUMMY OF ROW C, SHORTED ONTO THE g0 COLUMN
    dummy = [terminal(Y_C, SLOTS - 1, edge) for edge in ("bottom", "top")]
    shapes.add(METAL[1], g0_column[0], dummy[0][1], g0_column[0] + 1.0, CHANNEL[0] + 0.5)
    for pad in dummy:
        shapes.add(METAL[1], pad[0], pad[1], g0_column[0] + 0.5, pad[3])

    # g0 LINE OVER ROW C AND vlo LINE UNDER IT
    g0_strap = strap["group0"]
    shapes.add(METAL[1], g0_strap[0], g0_strap[3], g0_strap[2], CHANNEL[0] + 0.2)
    shapes.bus(g0_strap[0], CHANNEL[0], end0, CHANNEL[1])
    vlo_pad = terminal(Y_C, places[-1][1], "bottom")
    shapes.add(METAL[1], vlo_pad[0], VLO_LINE[1] - 0.2, vlo_pad[2], vlo_pad[1])
    shapes.bus(vlo_pad[0], VLO_LINE[0], vlo_column[2], VLO_LINE[1])

    # BAND BLOCKS, RIGHT TO LEFT FROM COLUMN 0
    columns = {0: (X_C0, X_C0 + COLUMN)}
    blocks, gate_pads = {}, {}
    right = X_C0
    for group in (1, 2, 3, 4):
        count = 2 ** (5 - group) // 2
        left = right - block_width(count)
        end, _, gate_pads[group] = switch_block(shapes, top, switch, left, BAND, count)
        blocks[group] = (left, end)
        columns[group] = (left - COLUMN, left)
        right = left - COLUMN
    end5, right5, gate_pads[5] = switch_block(shapes, top, switch, X_B5, BAND, 1, rows=("upper",))
    blocks[5] = (X_B5, end5)
    columns[4] = (right5, blocks[4][0])
    for group, (x1, x2) in columns.items():
        shapes.bus(x1, CHANNEL[0] if group == 0 else BAND, x2, BAND + BAND_HEIGHT)
    fingers = band_rows(BAND)[1]

    # NODES OF ROW C INTO THE BAND: g1 and g4 straight up, g2 and g3 along the channel first
    for group in (1, 2, 3, 4):
        node = strap[f"group{group}"]
        shapes.add(METAL[1], node[0], node[3], node[2], CHANNEL[0] + 0.2)
    for group in (1, 4):
        node = strap[f"group{group}"]
        shapes.bus(node[0], CHANNEL[0], node[2], BAND + 0.2)
    feeds = {}
    for group in (2, 3):
        node = strap[f"group{group}"]
        feeds[group] = (blocks[group][1] - LINE, blocks[group][1])
        shapes.bus(feeds[group][0], CHANNEL[0], node[2], CHANNEL[1])
        shapes.bus(feeds[group][0], CHANNEL[1] - 0.2, feeds[group][1], BAND + 0.2)

    # g5 FROM ROW B DOWN ONTO ITS FINGER
    g5_strap = strap["group5"]
    g5_drop = (g5_strap[0], fingers["top"][1] - 0.2, min(g5_strap[2], end5), g5_strap[1] + 0.1)
    shapes.add(METAL[1], *g5_drop)

    # GATE LINES ON METAL4 TO THE RIGHT EDGE
    edge = frame[2]
    for group, pad in gate_pads.items():
        level = BAND + GATE_LEVELS[group]
        shapes.add(METAL[4], pad[0], pad[1], pad[2], level + 0.2)
        shapes.add(METAL[4], pad[0], level - 0.2, edge, level + 0.2)
        shapes.add(PIN[4], edge - 0.4, level - 0.2, edge, level + 0.2)
        shapes.label(4, f"t{group}b", edge - 0.2, level)
    level0 = middle_of(pads0[0][1::2])
    shapes.add(METAL[4], pads0[0][0], pads0[1][1], pads0[0][2], pads0[0][3])
    shapes.add(METAL[4], pads0[0][0], level0 - 0.2, edge, level0 + 0.2)
    shapes.add(PIN[4], edge - 0.4, level0 - 0.2, edge, level0 + 0.2)
    shapes.label(4, "t0b", edge - 0.2, level0)

    # PINS: x on Metal2 at the top edge, vlo on Metal3 at the bottom edge, avss on the ring
    x_pad = terminal(*places[0][:2], "top")
    shapes.add(METAL[1], x_pad[0], x_pad[1], x_pad[2], x_pad[3] + 0.45)
    via_row(shapes, 1, x_pad[0] + 0.1, x_pad[3] + 0.03, x_pad[2] - 0.1, x_pad[3] + 0.39)
    shapes.add(METAL[2], x_pad[0] + 0.08, x_pad[3] - 0.05, x_pad[2] - 0.08, frame[3])
    shapes.add(PIN[2], x_pad[0] + 0.08, frame[3] - 0.4, x_pad[2] - 0.08, frame[3])
    shapes.label(2, "x", middle_of(x_pad[::2]), frame[3] - 0.2)
    vlo_pin = (vlo_column[0] + 0.5, frame[1], vlo_column[2] - 0.5, VLO_LINE[0] + 0.5)
    for level in (2, 3):
        shapes.add(METAL[level], *vlo_pin)
    shapes.add(PIN[3], vlo_pin[0], frame[1], vlo_pin[2], frame[1] + 0.4)
    shapes.label(3, "vlo", middle_of(vlo_pin[::2]), frame[1] + 0.2)
    avss_y = (Y_B + Y_C) / 2
    shapes.add(PIN[1], frame[0], avss_y - 0.5, frame[0] + 1.0, avss_y + 0.5)
    shapes.label(1, "avss", frame[0] + 0.5, avss_y)

    shapes.write(layout, top)

    # BYPASS BUSES: each group's node to its farthest switch and on to the other node
    def riser(node):
        return (1,), CHANNEL[0] - node[3], node[2] - node[0]

    def centre(span):
        return middle_of(span[::2]) if len(span) == 4 else middle_of(span)

    def entry(group):
        """Where a node of row C reaches the bottom finger of its band block, and the path there."""
        node = strap[f"group{group}"]
        if group in feeds:
            return centre(feeds[group]), [riser(node), (STACK, centre(node) - centre(feeds[group]), LINE),
                                          (STACK, middle_of(fingers["bottom"]) - middle_of(CHANNEL), LINE)]
        return centre(node), [riser(node), (STACK, middle_of(fingers["bottom"]) - CHANNEL[0], node[2] - node[0])]

    def comb(group):
        return STACK, blocks[group][1] - blocks[group][0], FINGER

    up_column = (STACK, middle_of(fingers["top"]) - middle_of(fingers["bottom"]), COLUMN)
    down_column = (STACK, middle_of(fingers["middle"]) - middle_of(fingers["bottom"]), COLUMN)
    paths = {
        # the lowest row of the group 0 block: down the whole g0 column, then down the vlo column
        0: [riser(g0_strap), (STACK, centre(g0_column) - centre(g0_strap), LINE),
            (STACK, middle_of(CHANNEL) - middle_of(lower_fingers["bottom"]), SIDE_COLUMN),
            (STACK, end0 - X_B0, FINGER),
            (STACK, middle_of(lower_fingers["middle"]) - middle_of(VLO_LINE), SIDE_COLUMN),
            (STACK, centre(vlo_column) - centre(vlo_pad), LINE), ((1,), vlo_pad[1] - VLO_LINE[1], 0.96)],
    }
    # groups 1 to 3: the upper row, reached through the block's left column
    for group in (1, 2, 3):
        x, feed = entry(group)
        path = feed + [(STACK, x - centre(columns[group]), FINGER), up_column, comb(group)]
        if group == 1:
            path += [(STACK, middle_of(fingers["middle"]) - middle_of(CHANNEL), COLUMN),
                     (STACK, centre(columns[0]) - centre(g0_strap), LINE), riser(g0_strap)]
        else:
            x_next, feed_next = entry(group - 1)
            path += [down_column, (STACK, x_next - centre(columns[group - 1]), FINGER), *feed_next[::-1]]
        paths[group] = path
    x3, feed3 = entry(3)
    plate = (STACK, blocks[4][0] - centre(strap["group4"]), BAND_HEIGHT)
    paths[4] = entry(4)[1] + [plate, comb(4), down_column, (STACK, x3 - centre(columns[3]), FINGER), *feed3[::-1]]
    paths[5] = [((1,), g5_strap[1] - fingers["top"][1], g5_drop[2] - g5_drop[0]), comb(5),
                (STACK, centre(strap["group4"]) - right5, BAND_HEIGHT), *entry(4)[1][::-1]]
    for group in range(6):
        print(f"group {group} bypass bus {ohms(paths[group]):.2f} ohm")
    return top


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    write(layout, "trimres")
    print(f"trimres {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um, box {cell.dbbox()}")
