import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, THICKGATEOX,  # noqa: E402
                  TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Row, bar, bar_via, box, cuts, input_pair,
                  label, new_layout, pcell, place, rect, tap, track, via, write)

# COMPENSATION SIZES
MILLER_W = 45.0  # cap_cmim w (um)
MILLER_L = 45.0  # cap_cmim l (um)
ZERO_W = 1.0     # rppd w (um)
ZERO_L = 6.0     # rppd l (um)

# FLOORPLAN
# The transistors stand in one column under the Miller capacitor, shielded from its bottom plate by
# an avss sheet on Metal4. The resistor and the top plate's via stack sit in a strip right of it.
CENTER = 22.57          # axis of every matched row
COLUMN = 46.2           # right edge of the column and of the capacitor's Metal5
WIDTH = 48.4
GAP = 1.3               # between two rows that share a gate bar
TRACK = 0.8             # vertical Metal3 width
SPINE = (44.6, 45.8)    # out on Metal3

# Metal3 tracks (x centres)
INP_TRACK = 0.4
TAIL_TRACK = 2.0
MIRROR_TRACK = 3.6
AVDD_TRACKS = (12.0, 33.0)
FIRST_TRACK = 36.0

# SWITCHES (lower left corner of each PCell)
PULLDOWN = (38.5, 11.0)      # Xoffout
MIRROR_OFF = (42.6, 40.0)    # Xoffmirror

SHIELD_TIES = (8.0, 26.0, 41.0)   # middle substrate tie up to the Metal4 sheet
OUT_STACK = (20.0, 21.2)          # bottom plate down to the spine
SHIELD_GAPS = (15.4, 30.8)        # x centres of the cuts in the Metal4 sheet


def gate_pad(cell, x1, x2, y):
    """Poly from a switch's gate up to a contact at y, with Metal1 and one Via1 on it; returns the Via1 centre."""
    center = (x1 + x2) / 2
    rect(cell, GATPOLY, x1, y - 1.0, x2, y + 0.25)
    rect(cell, GATPOLY, center - 0.25, y - 0.25, center + 0.25, y + 0.25)
    rect(cell, CONT, center - 0.08, y - 0.08, center + 0.08, y + 0.08)
    rect(cell, METAL1, center - 0.2, y - 0.2, center + 0.2, y + 0.2)
    rect(cell, VIA1, center - 0.095, y - 0.095, center + 0.095, y + 0.095)
    return center


def draw(layout):
    top = layout.create_cell("buffer")

    # DEVICE ROWS (bottom to top)
    # Xdrive is split in two halves of ten 5u fingers either side of the mirror load.
    load = Row(layout, top, "nmosHV", 5, 1, CENTER - (10 * 1.38 + 0.3) / 2, 2.5, 10)
    drive_left = Row(layout, top, "nmosHV", 5, 1, load.left - 0.6 - (10 * 1.38 + 0.3), 2.5, 10)
    drive_right = Row(layout, top, "nmosHV", 5, 1, load.right + 0.6, 2.5, 10)
    first_bar = load.top + 0.4
    ptap_y = load.top + 1.5
    pair_low = Row(layout, top, "pmosHV", 8, 1, CENTER - (14 * 1.38 + 0.3) / 2, ptap_y + 0.8 + 1.9, 14)
    pair_high = Row(layout, top, "pmosHV", 8, 1, pair_low.left, pair_low.top + GAP, 14)
    bias_low = Row(layout, top, "pmosHV", 5, 2, CENTER - (18 * 2.38 + 0.3) / 2, pair_high.top + 3.8, 18)
    bias_high = Row(layout, top, "pmosHV", 5, 2, CENTER - (16 * 2.38 + 0.3) / 2, bias_low.top + GAP, 16)
    ntap_y = bias_high.top + 1.3
    ntap_right = MIRROR_OFF[0] + 1.7
    height = ntap_y + 0.8 + 1.4
    assert drive_right.right < SPINE[0] and bias_low.right + 0.62 < SPINE[1], "the rows are wider than the column"

    # WELLS AND IMPLANTS
    # The pair sits in a well of its own on tail, 1.9 from the avdd well (NW.b1).
    rect(top, THICKGATEOX, 0.5, 0.3, COLUMN - 0.2, height - 0.3)
    pair_well = rect(top, NWELL, pair_low.left - 1.82, pair_low.bottom - 1.2, pair_low.right + 1.82, pair_high.top + 1.2)
    rect(top, NWELL, bias_low.left - 0.62, bias_low.bottom - 0.7, ntap_right + 0.62, height - 0.7)
    rect(top, PSD, pair_low.left - 0.18, pair_low.bottom - 1.0, pair_low.right + 0.18, pair_high.top + 1.0)
    rect(top, PSD, bias_low.left - 0.18, bias_low.bottom - 1.0, bias_low.right + 0.18, bias_high.top + 0.95)
    assert bias_low.bottom - 0.7 - pair_well.top >= 1.8

    # SUPPLY STRAPS AND TAPS
    tap(top, 1.0, 0.6, SPINE[1] - 0.3, 1.4, well=False)
    rect(top, METAL1, 0.6, 0.3, SPINE[1], 1.7)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, 0.0, SPINE[0] - 0.6, 2.5)
    cuts(top, VIA1, 0.7, 0.4, SPINE[0] - 0.9, 1.6, 0.19, 0.29)
    cuts(top, VIA2, 0.3, 0.3, SPINE[0] - 0.9, 2.2, 0.19, 0.29)
    cuts(top, VIA3, 0.3, 0.3, SPINE[0] - 0.9, 2.2, 0.19, 0.29)

    tap(top, 1.0, ptap_y, SPINE[1] - 0.3, ptap_y + 0.8, well=False)
    for x in SHIELD_TIES:
        via(top, x - 0.4, ptap_y, x + 0.4, ptap_y + 0.8, 1, 4)

    tap(top, bias_low.left, ntap_y, ntap_right, ntap_y + 0.8, well=True)
    rect(top, METAL1, bias_low.left, ntap_y - 0.1, ntap_right, ntap_y + 0.9)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, height - 2.5, WIDTH, height)
    cuts(top, VIA1, bias_low.left + 0.1, ntap_y, ntap_right - 0.1, ntap_y + 0.8, 0.19, 0.29)
    cuts(top, VIA2, 0.3, height - 2.2, WIDTH - 0.3, height - 0.3, 0.19, 0.29)

    # OUTPUT DRIVE AND MIRROR LOAD
    # Drive sources and load sources drop straight onto the substrate tie under the avss strap.
    # The load row holds drain-sharing pairs in the order dummy, Xloadd, Xload, Xload, Xloadd, dummy.
    # Strips 2 and 8 carry mirror, 4 and 6 first, and the rest avss.
    for row in (drive_left, drive_right):
        for i in range(0, 11, 2):
            rect(top, METAL1, row.strips[i] - 0.13, 1.0, row.strips[i] + 0.13, row.bottom)
    for i in (0, 1, 3, 5, 7, 9, 10):
        rect(top, METAL1, load.strips[i] - 0.13, 1.0, load.strips[i] + 0.13, load.bottom)
    load.dummy(top, 0, 0, +1)
    load.dummy(top, 9, 10, +1)

    drive_out = (load.bottom + 0.25, load.bottom + 1.25)
    load_first = (load.bottom + 2.0, load.bottom + 3.0)
    load_mirror = (load.bottom + 3.75, load.bottom + 4.75)
    drive_left.bus(top, *drive_out, [1, 3, 5, 7, 9], extend=[SPINE[1] - 0.3])
    drive_right.bus(top, *drive_out, [1, 3, 5, 7, 9])
    load.bus(top, *load_first, [4, 6], extend=[FIRST_TRACK])
    load.bus(top, *load_mirror, [2, 8], extend=[MIRROR_TRACK])

    # Xloadd's drains rise into the mirror bar, which makes it the diode.
    bar(top, [(load, i) for i in range(1, 9)], first_bar)
    for i in (2, 8):
        rect(top, METAL1, load.strips[i] - 0.13, load.top, load.strips[i] + 0.13, first_bar + 0.38)

    # Both drive halves on one Metal2 line at their bars, which passes over the mirror bar
    for row in (drive_left, drive_right):
        bar(top, [(row, i) for i in range(10)], first_bar)
        for gate in (1, 4, 8):
            x = sum(row.gates[gate]) / 2
            rect(top, VIA1, x - 0.095, first_bar + 0.155, x + 0.095, first_bar + 0.345)
    first_line = (first_bar + 0.05, first_bar + 0.45)
    rect(top, METAL2, drive_left.gates[0][0], first_line[0], drive_right.gates[8][1] + 0.2, first_line[1])

    # INPUT PAIR
    buses, inn_stub = input_pair(top, pair_low, pair_high, TAIL_TRACK, MIRROR_TRACK, FIRST_TRACK, INP_TRACK)

    # BIAS MIRROR
    # Fifteen drain-sharing pairs of 5u x 2u fingers between end dummies, symmetric about the axis:
    # SSTSSTSS in the lower row, STSRSTS in the upper one (S Xsource, T Xtail, R Xref).
    bias = {bias_low: "SSTSSTSS", bias_high: "STSRSTS"}
    drains = {}
    for row, sequence in bias.items():
        side = +1 if row is bias_high else -1
        count = len(row.gates)
        row.dummy(top, 0, 0, side)
        row.dummy(top, count - 1, count, side)
        drains[row] = {kind: [2 + 2 * k for k, one in enumerate(sequence) if one == kind] for kind in "STR"}
    sources_low = [0] + list(range(1, 18, 2)) + [18]
    bias_out = {bias_low: (bias_low.bottom + 0.25, bias_low.bottom + 1.25),
                bias_high: (bias_high.bottom + 0.4, bias_high.bottom + 1.6)}
    bias_tail = {bias_low: (bias_low.bottom + 2.0, bias_low.bottom + 3.0),
                 bias_high: (bias_high.bottom + 2.4, bias_high.bottom + 3.6)}
    bias_avdd = (bias_low.bottom + 3.75, bias_low.bottom + 4.75)
    for row in bias:
        row.bus(top, *bias_out[row], drains[row]["S"], extend=[SPINE[1] - 0.3])
        row.bus(top, *bias_tail[row], drains[row]["T"], extend=[TAIL_TRACK])
    bias_low.bus(top, *bias_avdd, sources_low, extend=list(AVDD_TRACKS))
    for i in [0] + list(range(1, 16, 2)) + [16]:
        rect(top, METAL1, bias_high.strips[i] - 0.13, bias_high.top, bias_high.strips[i] + 0.13, ntap_y)

    ib_bar = bias_low.top + 0.4
    fingers_ib = [(bias_low, i) for i in range(1, 17)] + [(bias_high, i) for i in range(1, 15)]
    bar(top, fingers_ib, ib_bar)
    ib_stub = bar_via(top, bias_low.gates[1][0] + 0.3, ib_bar, to_x=0.0)
    ref = bias_high.strips[drains[bias_high]["R"][0]]
    rect(top, METAL1, ref - 0.13, ib_bar + 0.12, ref + 0.13, bias_high.bottom)

    # POWER-DOWN SWITCHES
    # Xoffout has its source on the middle substrate tie and its drain on the spine. Its gate leaves
    # at the right edge as enb.
    x, y = PULLDOWN
    place(top, pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1"), x, y)
    rect(top, METAL1, x + 0.05, ptap_y + 0.4, x + 0.25, y + 0.5)
    rect(top, METAL1, x + 0.85, y + 0.5, x + 1.11, y + 1.5)
    cuts(top, VIA1, x + 0.88, y + 0.56, x + 1.08, y + 1.44, 0.19, 0.29)
    pulldown_out = (y + 0.6, y + 1.4)
    rect(top, METAL2, x + 0.78, pulldown_out[0], SPINE[1], pulldown_out[1])
    enb_y = y + 2.8
    enb_x = gate_pad(top, x + 0.34, x + 0.79, enb_y)
    enb_stub = rect(top, METAL2, enb_x - 0.2, enb_y - 0.2, WIDTH, enb_y + 0.2)

    # Xoffmirror has its drain on the ib bar and its source taken round its gate to the n-well tap.
    # Its gate leaves at the right edge as en.
    x, y = MIRROR_OFF
    place(top, pcell(layout, "pmosHV", w="1u", l="0.4u", ng="1"), x, y)
    rect(top, METAL1, fingers_ib[15][0].gates[15][1] - 0.1, ib_bar + 0.12, x + 0.23, ib_bar + 0.38)
    rect(top, METAL1, x + 0.07, ib_bar + 0.12, x + 0.23, y + 0.5)
    rect(top, METAL1, x + 0.85, y + 0.2, x + 1.6, y + 0.8)
    rect(top, METAL1, x + 1.3, y + 0.2, x + 1.6, ntap_y)
    en_y = y + 1.8
    en_x = gate_pad(top, x + 0.34, x + 0.74, en_y)
    en_stub = rect(top, METAL2, en_x - 0.2, en_y - 0.2, WIDTH, en_y + 0.2)

    # VERTICAL TRACKS
    tails = [buses[pair_low]["tail"], buses[pair_high]["tail"], bias_tail[bias_low], bias_tail[bias_high]]
    mirrors = [load_mirror, buses[pair_low]["mirror"], buses[pair_high]["mirror"]]
    firsts = [load_first, first_line, buses[pair_low]["first"], buses[pair_high]["first"]]
    for x, spans in ((TAIL_TRACK, tails), (MIRROR_TRACK, mirrors), (FIRST_TRACK, firsts)):
        track(top, x, min(y1 for y1, _ in spans), max(y2 for _, y2 in spans))
        for y1, y2 in spans:
            via(top, x - 0.4, y1, x + 0.4, y2, 2, 3)
    for x in AVDD_TRACKS:
        track(top, x, bias_avdd[0], height)
        via(top, x - 0.4, bias_avdd[0], x + 0.4, bias_avdd[1], 2, 3)

    rect(top, METAL3, SPINE[0], 0.0, SPINE[1], bias_out[bias_high][1])
    for y1, y2 in (drive_out, pulldown_out, bias_out[bias_low], bias_out[bias_high]):
        via(top, SPINE[0], y1, SPINE[1], y2, 2, 3)

    # COMPENSATION
    # The resistor's lower head lies on the upper row's first bus, which runs on to it.
    resistor_x = COLUMN + 0.6
    head = buses[pair_high]["first"]
    resistor_y = (head[0] + head[1]) / 2 + 0.28
    place(top, pcell(layout, "rppd", w=f"{ZERO_W:g}u", l=f"{ZERO_L:g}u"), resistor_x, resistor_y)
    rect(top, METAL2, FIRST_TRACK, head[0], resistor_x + ZERO_W, head[1])
    cuts(top, VIA1, resistor_x + 0.02, resistor_y - 0.43, resistor_x + ZERO_W - 0.02, resistor_y - 0.13, 0.19, 0.29)

    zero_y = resistor_y + ZERO_L + 0.13
    rect(top, METAL1, resistor_x + 0.02, zero_y, resistor_x + ZERO_W - 0.02, zero_y + 1.2)
    via(top, resistor_x + 0.02, zero_y + 0.3, resistor_x + ZERO_W - 0.02, zero_y + 1.2, 1, 4)
    island = rect(top, METAL5, resistor_x - 0.2, zero_y + 0.2, resistor_x + ZERO_W + 0.2, zero_y + 1.4)
    cuts(top, VIA4, resistor_x + 0.08, zero_y + 0.36, resistor_x + ZERO_W - 0.08, zero_y + 1.14, 0.19, 0.29)
    center = island.center()
    rect(top, TOPVIA1, center.x - 0.21, center.y - 0.21, center.x + 0.21, center.y + 0.21)

    # Miller capacitor over the column
    # The bottom plate (Metal5, the PCell's MINUS) goes on out. out is the low-impedance side, held
    # against avss by Xdrive and loaded by the 5 pF columns anyway, so the plate's capacitance to the
    # shield and substrate below only adds to that load. On the other side it would load first, the
    # high-impedance node behind the zero resistor.
    miller_y = (height - MILLER_L) / 2
    place(top, pcell(layout, "cmim", w=f"{MILLER_W:g}u", l=f"{MILLER_L:g}u"), 0.6, miller_y)
    rect(top, TOPMETAL1, COLUMN - 2.2, center.y - 0.9, WIDTH - 0.2, center.y + 0.9)
    via(top, SPINE[0], OUT_STACK[0], SPINE[1], OUT_STACK[1], 3, 5)

    # SHIELD
    # Metal4 on avss between the bottom plate and every wire under it, open round the out stack
    sheet = db.Region(box(0.0, 0.0, COLUMN, height))
    sheet -= db.Region(box(SPINE[0] - 1.0, OUT_STACK[0] - 1.0, COLUMN, OUT_STACK[1] + 1.0))
    # Two 1 um cuts keep every part of the sheet narrower than the 30 um that needs slits (Slt.c.M4).
    for x in SHIELD_GAPS:
        sheet -= db.Region(box(x - 0.5, 3.0, x + 0.5, height - 3.0))
    top.shapes(layout.layer(*METAL4)).insert(sheet)

    # PINS
    label(top, METAL3, "avss", rect(top, METAL3, 0.0, 0.0, 1.0, 2.5))
    label(top, METAL3, "avdd", rect(top, METAL3, 0.0, height - 2.5, 1.0, height))
    label(top, METAL3, "out", rect(top, METAL3, SPINE[0], 0.0, SPINE[1], 1.0))
    label(top, METAL3, "inp", rect(top, METAL3, 0.0, pair_low.bottom + 1.0, 0.8, pair_low.bottom + 2.0))
    label(top, METAL2, "inn", rect(top, METAL2, 0.0, inn_stub.bottom, 0.6, inn_stub.top))
    label(top, METAL2, "ib", rect(top, METAL2, 0.0, ib_stub.bottom, 0.6, ib_stub.top))
    label(top, METAL2, "enb", rect(top, METAL2, WIDTH - 0.6, enb_stub.bottom, WIDTH, enb_stub.top))
    label(top, METAL2, "en", rect(top, METAL2, WIDTH - 0.6, en_stub.bottom, WIDTH, en_stub.top))
    return top


if __name__ == "__main__":
    layout = new_layout()
    cell = draw(layout)
    write(layout, "buffer")
    print(f"buffer {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")
