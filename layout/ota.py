import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (METAL1, METAL2, METAL3, METAL5, NWELL, PSD, THICKGATEOX, TOPMETAL1, TOPVIA1, VIA1,  # noqa: E402
                  VIA2, VIA4, Row, bar, bar_via, cuts, input_pair, label, new_layout, rect, tap, track,
                  via, write)

# COMPENSATION SIZES
MILLER_W = 42.0  # cap_cmim w (um)
MILLER_L = 42.0  # cap_cmim l (um)
ZERO_W = 1.0     # rppd w (um)
ZERO_L = 32.0    # rppd l (um)

# OUTPUT STAGE
DRIVE_W = 64.0      # Xdrive w (um)
DRIVE_L = 2.0       # Xdrive l (um)
DRIVE_FINGERS = 8
SOURCE_UNITS = 8    # Xsource fingers, each one 4u x 4u like Xref

# FLOORPLAN
CENTER = 19.2           # axis of every transistor row
COLUMN = 38.4           # right edge of the transistor column
GAP = 1.3               # between two rows that share a gate bar
TRACK = 0.8             # vertical Metal3 width
SPINE = (36.2, 37.4)    # out on Metal3

# Metal3 tracks (x centers)
INP_TRACK = 0.4
SUPPLY_TRACK = 1.0
TAIL_TRACK = 2.4
MIRROR_TRACK = 3.8
AVSS_RIGHT_TRACK = 32.8
FIRST_TRACK = 34.2


def draw(layout):
    top = layout.create_cell("ota")

    # DEVICE ROWS (bottom to top)
    drive_pitch = DRIVE_L + 0.38
    drive = Row(layout, top, "nmosHV", DRIVE_W / DRIVE_FINGERS, DRIVE_L,
                CENTER - (DRIVE_FINGERS * drive_pitch + 0.3) / 2, 2.5, DRIVE_FINGERS)
    load = Row(layout, top, "nmosHV", 6, 3, CENTER - (10 * 3.38 + 0.3) / 2, 12.0, 10)
    pair_low = Row(layout, top, "pmosHV", 8, 2, CENTER - (14 * 2.38 + 0.3) / 2, 22.2, 14)
    pair_high = Row(layout, top, "pmosHV", 8, 2, pair_low.left, pair_low.top + GAP, 14)
    bias_low = Row(layout, top, "pmosHV", 4, 4, CENTER - (8 * 4.38 + 0.3) / 2, 43.3, 8)
    bias_high = Row(layout, top, "pmosHV", 4, 4, CENTER - (SOURCE_UNITS * 4.38 + 0.3) / 2, bias_low.top + GAP, SOURCE_UNITS)
    bias_left, bias_right = min(bias_low.left, bias_high.left), max(bias_low.right, bias_high.right)
    height = bias_high.top + 2.9
    assert max(drive.right, load.right, bias_right + 0.62) < COLUMN - 0.3, "the rows are wider than the column"

    # WELLS AND IMPLANTS
    # The pair sits in a well of its own on tail, 1.8 from the avdd well (NW.b1).
    rect(top, THICKGATEOX, 0.5, 0.3, COLUMN, height - 0.3)
    rect(top, NWELL, pair_low.left - 1.82, pair_low.bottom - 1.2, pair_low.right + 1.82, pair_high.top + 1.2)
    rect(top, NWELL, bias_left - 0.62, bias_low.bottom - 0.7, bias_right + 0.62, height - 0.7)
    rect(top, PSD, pair_low.left - 0.18, pair_low.bottom - 1.0, pair_low.right + 0.18, pair_high.top + 1.0)
    rect(top, PSD, bias_left - 0.18, bias_low.top, bias_right + 0.18, bias_high.bottom)

    # SUPPLY STRAPS AND TAPS
    tap(top, 1.0, 0.6, COLUMN - 1.0, 1.4, well=False)
    rect(top, METAL1, 0.6, 0.3, COLUMN - 0.6, 1.7)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, 0.0, SPINE[0] - 0.6, 2.5)
    cuts(top, VIA1, 0.7, 0.4, COLUMN - 3.0, 1.6, 0.19, 0.29)
    cuts(top, VIA2, 0.3, 0.3, SPINE[0] - 0.9, 2.2, 0.19, 0.29)

    ptap_y = load.top + 1.5
    tap(top, 1.0, ptap_y, COLUMN - 1.0, ptap_y + 0.8, well=False)

    ntap_y = bias_high.top + 0.7
    tap(top, bias_left, ntap_y, bias_right, ntap_y + 0.8, well=True)
    rect(top, METAL1, bias_left, ntap_y - 0.1, bias_right, ntap_y + 0.9)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, height - 2.5, COLUMN, height)
    cuts(top, VIA1, bias_left + 0.1, ntap_y, bias_right - 0.1, ntap_y + 0.8, 0.19, 0.29)
    cuts(top, VIA2, 0.3, height - 2.2, COLUMN - 0.3, height - 0.3, 0.19, 0.29)

    # OUTPUT DRIVE
    # Sources drop straight onto the substrate tie under the avss strap.
    for i in range(0, DRIVE_FINGERS + 1, 2):
        rect(top, METAL1, drive.strips[i] - 0.13, 1.0, drive.strips[i] + 0.13, drive.bottom)
    drive_out = (drive.bottom + 0.8, drive.top - 0.8)
    drive.bus(top, *drive_out, list(range(1, DRIVE_FINGERS + 1, 2)), extend=[SPINE[1] - 0.3])
    first_bar = drive.top + 0.4
    bar(top, [(drive, i) for i in range(DRIVE_FINGERS)], first_bar)
    bar_via(top, FIRST_TRACK, first_bar)

    # MIRROR LOAD
    # dummy, Xloadd, Xload, Xload, Xloadd, dummy in drain-sharing pairs
    # strips: 2 and 8 mirror, 4 and 6 first, the rest avss
    load.dummy(top, 0, 0, +1)
    load.dummy(top, 9, 10, +1)
    load_first = (load.bottom + 0.3, load.bottom + 1.5)
    load_mirror = (load.bottom + 2.4, load.bottom + 3.6)
    load_avss = (load.bottom + 4.5, load.bottom + 5.7)
    load.bus(top, *load_first, [4, 6], extend=[FIRST_TRACK])
    load.bus(top, *load_mirror, [2, 8], extend=[MIRROR_TRACK])
    load.bus(top, *load_avss, [0, 1, 3, 5, 7, 9, 10], extend=[SUPPLY_TRACK, AVSS_RIGHT_TRACK])
    mirror_bar = load.top + 0.4
    bar(top, [(load, i) for i in range(1, 9)], mirror_bar)
    bar_via(top, load.gates[1][0] + 0.3, mirror_bar, to_x=MIRROR_TRACK)

    # INPUT PAIR
    buses, inn_stub = input_pair(top, pair_low, pair_high, TAIL_TRACK, MIRROR_TRACK, FIRST_TRACK, INP_TRACK)

    # BIAS MIRROR
    # lower row: Xref then Xtail, strips ib, avdd, tail, avdd, ... tail
    # upper row: Xsource, avdd on even strips and out on odd ones
    bias_avdd = (bias_low.bottom + 0.2, bias_low.bottom + 1.6)
    bias_tail = (bias_low.bottom + 2.3, bias_low.bottom + 3.7)
    bias_low.bus(top, *bias_avdd, [1, 3, 5, 7], extend=[SUPPLY_TRACK, FIRST_TRACK])
    bias_low.bus(top, *bias_tail, [2, 4, 6, 8], extend=[TAIL_TRACK])
    ib_bar = bias_low.top + 0.4
    fingers_ib = [(bias_low, i) for i in range(8)] + [(bias_high, i) for i in range(SOURCE_UNITS)]
    bar(top, fingers_ib, ib_bar, left=min(bias_low.strips[0], bias_high.left) - 0.13)
    ib_stub = bar_via(top, bias_low.gates[0][0] + 0.3, ib_bar, to_x=0.0)
    rect(top, METAL1, bias_low.strips[0] - 0.13, bias_low.top, bias_low.strips[0] + 0.13, ib_bar + 0.38)
    for i in range(0, SOURCE_UNITS + 1, 2):
        rect(top, METAL1, bias_high.strips[i] - 0.13, bias_high.top, bias_high.strips[i] + 0.13, ntap_y)
    bias_out = (bias_high.bottom + 0.6, bias_high.bottom + 2.6)
    bias_high.bus(top, *bias_out, list(range(1, SOURCE_UNITS + 1, 2)), extend=[SPINE[1] - 0.3])

    # VERTICAL TRACKS
    for x in (SUPPLY_TRACK, AVSS_RIGHT_TRACK):
        track(top, x, 0.0, ptap_y + 1.0)
        via(top, x - 0.4, load_avss[0], x + 0.4, load_avss[1], 2, 3)
        via(top, x - 0.4, ptap_y, x + 0.4, ptap_y + 0.8, 1, 3)
    for x in (SUPPLY_TRACK, FIRST_TRACK):
        track(top, x, bias_avdd[0], height)
        via(top, x - 0.4, bias_avdd[0], x + 0.4, bias_avdd[1], 2, 3)

    tails = [buses[pair_low]["tail"], buses[pair_high]["tail"], bias_tail]
    mirrors = [(mirror_bar + 0.05, mirror_bar + 0.45), load_mirror, buses[pair_low]["mirror"], buses[pair_high]["mirror"]]
    firsts = [(first_bar + 0.05, first_bar + 0.45), load_first, buses[pair_low]["first"], buses[pair_high]["first"]]
    for x, spans in ((TAIL_TRACK, tails), (MIRROR_TRACK, mirrors), (FIRST_TRACK, firsts)):
        track(top, x, min(y1 for y1, _ in spans), max(y2 for _, y2 in spans))
        for y1, y2 in spans:
            via(top, x - 0.4, y1, x + 0.4, y2, 2, 3)

    rect(top, METAL3, SPINE[0], 0.0, SPINE[1], bias_out[1])
    for y1, y2 in (drive_out, bias_out):
        via(top, SPINE[0], y1, SPINE[1], y2, 2, 3)

    # COMPENSATION
    # Sized by the constants at the top only, and kept right of the column so a new
    # size moves nothing else. The lower head of the resistor is level with the bar
    # that carries first.
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": f"{ZERO_W:g}u", "l": f"{ZERO_L:g}u"})
    resistor_x = COLUMN + 0.8
    resistor_y = first_bar + 0.25 + 0.28
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(db.DVector(resistor_x, resistor_y))))
    rect(top, METAL1, drive.gates[-1][0], first_bar + 0.12, resistor_x + ZERO_W - 0.02, first_bar + 0.38)

    zero_y = resistor_y + ZERO_L + 0.13
    rect(top, METAL1, resistor_x + 0.02, zero_y, resistor_x + ZERO_W - 0.02, zero_y + 1.2)
    via(top, resistor_x + 0.02, zero_y + 0.3, resistor_x + ZERO_W - 0.02, zero_y + 1.2, 1, 4)
    island = rect(top, METAL5, resistor_x - 0.2, zero_y + 0.2, resistor_x + ZERO_W + 0.2, zero_y + 1.4)
    cuts(top, VIA4, resistor_x + 0.08, zero_y + 0.36, resistor_x + ZERO_W - 0.08, zero_y + 1.14, 0.19, 0.29)
    center = island.center()
    rect(top, TOPVIA1, center.x - 0.21, center.y - 0.21, center.x + 0.21, center.y + 0.21)

    miller = layout.create_cell("cmim", "SG13_dev", {"w": f"{MILLER_W:g}u", "l": f"{MILLER_L:g}u"})
    miller_x = island.right + 0.7 + 0.6
    top.insert(db.DCellInstArray(miller.cell_index(), db.DTrans(db.DVector(miller_x, 0.6))))
    plate_top = 0.6 + MILLER_L - 0.17
    rect(top, TOPMETAL1, center.x - 0.9, min(center.y - 0.9, plate_top - 1.8), miller_x + 2.0, center.y + 0.9)

    # Bottom plate to the spine, below the resistor
    rect(top, METAL5, SPINE[0], drive_out[0], miller_x, drive_out[1])
    via(top, SPINE[0], drive_out[0], SPINE[1], drive_out[1], 3, 5)

    # PINS
    label(top, METAL3, "avss", rect(top, METAL3, 0.0, 0.0, 1.0, 2.5))
    label(top, METAL3, "avdd", rect(top, METAL3, 0.0, height - 2.5, 1.0, height))
    label(top, METAL3, "out", rect(top, METAL3, SPINE[0], 0.0, SPINE[1], 1.0))
    label(top, METAL3, "inp", rect(top, METAL3, 0.0, pair_low.bottom + 1.0, 0.8, pair_low.bottom + 2.0))
    label(top, METAL2, "inn", rect(top, METAL2, 0.0, inn_stub.bottom, 0.6, inn_stub.top))
    label(top, METAL2, "ib", rect(top, METAL2, 0.0, ib_stub.bottom, 0.6, ib_stub.top))
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, "ota")
