"""Drawing helpers shared by every block's layout script: the layer table, rectangles, cut arrays,
metal stacks, pins, the kit's PCells and the transistor rows built from them."""
import os
import sys
from pathlib import Path

import klayout.db as db

# LAYERS (GDS layer, datatype 0 drawing; pins are purpose 2 and labels purpose 25 of a metal)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
VIA_SIZE, VIA_SPACE = 0.19, 0.29   # Via1 to Via4, square, at the space that holds in any array
GRID = 0.005                       # the kit's manufacturing grid (um)


def snap(value):
    return round(value / GRID) * GRID


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    """Integer box in database units of 1 nm, corners in either order."""
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*layer)
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(shape)
    return shape


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box at the pitch, centred."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    left = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            rect(cell, layer, x, y, x + size, y + size)


def via(cell, x1, y1, x2, y2, lower, upper):
    """Metal from level lower to level upper (Metal1 is 1) over one box, with the cuts between."""
    for level in range(lower, upper + 1):
        rect(cell, METALS[level - 1], x1, y1, x2, y2)
    for level in range(lower, upper):
        cuts(cell, CUTS[level - 1], x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, VIA_SIZE, VIA_SPACE)


def label(cell, layer, name, shape):
    """Pin shape and its text on the metal's pin and label purposes."""
    layout = cell.layout()
    cell.shapes(layout.layer(layer[0], 2)).insert(shape)
    cell.shapes(layout.layer(layer[0], 25)).insert(db.DText(name, shape.center().x, shape.center().y))


def pin(cell, layer, name, x1, y1, x2, y2):
    label(cell, layer, name, rect(cell, layer, x1, y1, x2, y2))


def tap(cell, x1, y1, x2, y2, well):
    """Contacted diffusion strip with Metal1 on it: an n-well tap, or a substrate tie with p+."""
    rect(cell, ACTIV, x1, y1, x2, y2)
    if not well:
        rect(cell, PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    cuts(cell, CONT, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.2)
    rect(cell, METAL1, x1, y1, x2, y2)


def landing(cell, x, y):
    """Metal1 pad with one Via1 up to Metal2."""
    rect(cell, METAL1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# KIT PCELLS

def library():
    """The kit's device library, registered from its Python cells when klayout runs without the kit's macros."""
    found = db.Library.library_by_name("SG13_dev")
    if found is None:
        base = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
        sys.path += [str(base), str(base / "pycell4klayout-api" / "source" / "python")]
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        found = db.Library.library_by_name("SG13_dev")
    return found


def pcell(layout, name, **parameters):
    library()
    return layout.create_cell(name, "SG13_dev", parameters)


def place(top, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def stack(top, x, y, bottom, upper):
    """The kit's via stack of 2 x 2 cuts, centred at x, y."""
    place(top, pcell(top.layout(), "via_stack", b_layer=bottom, t_layer=upper, vn_columns=2, vn_rows=2), x, y)


# TRANSISTOR ROWS

class Row:
    """Single-finger PCells placed at the poly pitch, so that neighbours share a diffusion."""

    def __init__(self, layout, cell, kind, width, length, x, y, count):
        finger = pcell(layout, kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
        self.pitch = snap(length + 0.38)
        self.bottom, self.top, self.length = y, y + width, length
        for i in range(count):
            trans = db.DTrans(db.DVector(snap(x + i * self.pitch), y))
            cell.insert(db.DCellInstArray(finger.cell_index(), trans))
        self.strips = [snap(x + 0.15 + i * self.pitch) for i in range(count + 1)]
        self.gates = [(snap(x + 0.34 + i * self.pitch), snap(x + 0.34 + i * self.pitch + length)) for i in range(count)]
        self.left, self.right = x, snap(x + count * self.pitch + 0.3)

        # Widen the diffusion straps so that Via1 lands on them
        for strip in self.strips:
            rect(cell, METAL1, strip - 0.13, self.bottom, strip + 0.13, self.top)

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def bus(self, cell, y1, y2, strips, extend=()):
        """Metal2 across the row at y1..y2, with Via1 down onto the given strips."""
        xs = [self.strips[i] for i in strips] + list(extend)
        rect(cell, METAL2, min(xs) - 0.3, y1, max(xs) + 0.3, y2)
        for i in strips:
            cuts(cell, VIA1, self.strips[i] - 0.1, y1 + 0.06, self.strips[i] + 0.1, y2 - 0.06, VIA_SIZE, VIA_SPACE)

    def dummy(self, cell, gate, strip, side):
        """Gate tied to its outer diffusion."""
        x1, x2 = self.gates[gate]
        edge = self.edge(side)
        center = (x1 + x2) / 2
        rect(cell, GATPOLY, x1, edge, x2, edge + side * 0.9)
        rect(cell, CONT, center - 0.08, edge + side * 0.57, center + 0.08, edge + side * 0.73)
        rect(cell, METAL1, self.strips[strip] - 0.13, edge, self.strips[strip] + 0.13, edge + side * 0.78)
        rect(cell, METAL1, min(self.strips[strip] - 0.13, center - 0.13), edge + side * 0.52,
             max(self.strips[strip] + 0.13, center + 0.13), edge + side * 0.78)


def bar(cell, fingers, y1, left=None):
    """A poly bar at y1..y1+0.5 that collects (row, gate) fingers from the rows above and below it.
    Gates of the other net stop 0.18 short of the activ, which leaves 0.22 of poly space."""
    xs = []
    for row, gate in fingers:
        x1, x2 = row.gates[gate]
        edge = row.top if row.top < y1 + 0.25 else row.bottom
        rect(cell, GATPOLY, x1, edge, x2, y1 if edge > y1 else y1 + 0.5)
        xs += [x1, x2]
        for x in [x1 + 0.25 + 0.5 * k for k in range(int((x2 - x1 - 0.41) / 0.5) + 1)]:
            rect(cell, CONT, x, y1 + 0.17, x + 0.16, y1 + 0.33)
    rect(cell, GATPOLY, min(xs), y1, max(xs), y1 + 0.5)
    return rect(cell, METAL1, min(xs) if left is None else left, y1 + 0.12, max(xs), y1 + 0.38)


def bar_via(cell, x, y1, to_x=None):
    """Via1 on a bar at x, with a Metal2 stub out to to_x."""
    rect(cell, VIA1, x - 0.095, y1 + 0.155, x + 0.095, y1 + 0.345)
    stub_x = x if to_x is None else to_x
    return rect(cell, METAL2, max(0.0, min(x, stub_x) - 0.2), y1 + 0.05, max(x, stub_x) + 0.2, y1 + 0.45)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, name):
    """build/layout/NAME.gds under the project's root."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.gds")
    layout.write(path)
    return path


def track(cell, x, y1, y2, width=0.8):
    """A vertical Metal3 track centred on x."""
    return rect(cell, METAL3, x - width / 2, y1, x + width / 2, y2)


def hline(cell, layer, x1, x2, y, width=0.3):
    """A horizontal track of width centred on y, from x1 to x2 in either order (0.3 as the string draws
    them)."""
    return rect(cell, layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def input_pair(top, pair_low, pair_high, tail_track, mirror_track, first_track, inp_track):
    """The common-centroid PMOS input pair of the OTA and the buffer on two rows of 14 fingers, with
    its tail, mirror and first buses; returns the buses of each row and the stub of the inn bar."""
    # Each row holds six drain-sharing pairs between two dummies. The rows are mirror
    # images (ABBAAB over BAABBA, A is Xinn), so both devices share one centroid.
    pattern = {pair_high: "ABBAAB", pair_low: "BAABBA"}
    buses = {}
    for row, sequence in pattern.items():
        side = +1 if row is pair_high else -1
        row.dummy(top, 0, 0, side)
        row.dummy(top, 13, 14, side)
        drains = {kind: [2 + 2 * k for k, one in enumerate(sequence) if one == kind] for kind in "AB"}
        sources = [0, 1] + [3 + 2 * k for k in range(6)] + [14]
        inner, outer = (row.top - 2.0, row.top - 0.4), (row.bottom + 0.4, row.bottom + 2.0)
        if row is pair_high:
            inner, outer = (row.bottom + 0.4, row.bottom + 2.0), (row.top - 2.0, row.top - 0.4)
        buses[row] = {"tail": inner, "mirror": (row.bottom + 3.2, row.bottom + 4.8), "first": outer}
        row.bus(top, *inner, sources, extend=[row.left - 0.9, row.right + 0.9, tail_track])
        row.bus(top, *buses[row]["mirror"], drains["A"], extend=[mirror_track])
        row.bus(top, *outer, drains["B"], extend=[first_track])
        for x in (row.left - 1.2, row.right + 0.6):
            cuts(top, VIA1, x + 0.1, inner[0] + 0.06, x + 0.5, inner[1] - 0.06, 0.19, 0.29)

    for x in (pair_low.left - 1.2, pair_low.right + 0.6):
        tap(top, x, pair_low.bottom, x + 0.6, pair_high.top, well=True)

    def fingers(row, kind):
        return [(row, i) for i in range(1, 13) if pattern[row][(i - 1) // 2] == kind]

    # Xinn gates on the middle bar, Xinp gates on the outer bars
    inn_bar = bar(top, fingers(pair_low, "A") + fingers(pair_high, "A"), pair_low.top + 0.4)
    inn_stub = bar_via(top, inn_bar.left + 0.3, pair_low.top + 0.4, to_x=0.0)
    start = pair_low.gates[1][0]
    low_bar, high_bar = pair_low.bottom - 0.9, pair_high.top + 0.4
    bar(top, fingers(pair_low, "B"), low_bar, left=start)
    bar(top, fingers(pair_high, "B"), high_bar, left=start)
    for y in (low_bar, high_bar):
        bar_via(top, start + 0.3, y, to_x=inp_track)
        via(top, inp_track - 0.4, y + 0.05, inp_track + 0.4, y + 0.45, 2, 3)
    rect(top, METAL3, 0.0, low_bar, 0.8, high_bar + 0.5)
    return buses, inn_stub
