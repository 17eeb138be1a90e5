import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, THICKGATEOX, VIA1, Row, bar,  # noqa: E402
                  bar_via, cuts, landing, new_layout, pin, rect, tap, track, via, write)

DIGISUB = (60, 0)   # the kit's marker that gives the substrate under it a net of its own
DIGIBND = (16, 0)   # the same region as Magic reads it

# FLOORPLAN
# Every matched group is centred on one vertical axis. The input selector sits at the upper edge,
# the pair under it, then the NMOS loads, the PMOS on avdd, and the 1.2 V output stage at the
# lower edge, as far from the pair as the block allows.
AXIS = 16.5
WIDTH = 33.0
HEIGHT = 47.0
TRACK = 0.6         # vertical Metal3 width

OUT_Y = 2.0         # output PMOS
WELL_Y = 6.5        # lower edge of the avdd well
BIAS_Y = 9.3        # tail and bias mirror
HYST_Y = 14.4       # hysteresis switches and the small switches beside them
MIRROR_Y = 18.3     # gain stage PMOS mirror
TIE_Y = 23.0        # avss tie under the loads
LOAD_Y = 24.2       # NMOS loads and gain stage
PAIR_Y = 28.6       # lower pair row; the upper one is GAP above it
GAP = 1.3
SELECT_Y = 43.0     # input selector

# Metal3 tracks (x centres)
SUPPLY_TRACK = 0.8              # avdd below the loads, avss from the loads up
TAIL_TRACK = AXIS - 9.7
MIRROR_TRACK = AXIS - 13.14     # over the gain stage's outer strips
STAGE_TRACK = AXIS + 13.14
LEFT_TRACK = AXIS - 4.38        # over the loads' drain strips
RIGHT_TRACK = AXIS + 4.38
INN_TRACK = AXIS + 9.7
STAGE_BAR_TRACK = AXIS + 14.14  # over the inverter NMOS drain

# Metal2 lines across the PMOS (y centres)
STAGE_LOW = HYST_Y + 1.65       # level with the gate heads of the switches
STAGE_BAR_LINE = HYST_Y + 2.45
STAGE_HIGH = HYST_Y + 3.25


def drop(cell, x, y1, y2):
    """Metal2 and Metal3 with Via2 between, where a bus meets a track."""
    via(cell, x - TRACK / 2, y1, x + TRACK / 2, y2, 2, 3)


def head(cell, row, gate, side):
    """Contacted poly head at one end of a single gate, with a Metal2 landing; returns its centre."""
    x1, x2 = row.gates[gate]
    edge = row.edge(side)
    center = (x1 + x2) / 2
    rect(cell, GATPOLY, x1, edge, x2, edge + side * 0.9)
    rect(cell, CONT, center - 0.08, edge + side * 0.57, center + 0.08, edge + side * 0.73)
    landing(cell, center, edge + side * 0.65)
    return center, edge + side * 0.65


def strap(cell, row, strip, y):
    """A diffusion strip's Metal1 carried on to y."""
    x = row.strips[strip]
    rect(cell, METAL1, x - 0.13, min(y, row.bottom), x + 0.13, max(y, row.top))


def short_bar_end(cell, found, y1):
    """Poly and Metal1 past a bar's last contact, which overhangs a gate shorter than 0.41."""
    rect(cell, GATPOLY, found.right, y1, found.right + 0.2, y1 + 0.5)
    rect(cell, METAL1, found.right, y1 + 0.12, found.right + 0.2, y1 + 0.38)


def centred(count, length):
    return AXIS - (count * (length + 0.38) + 0.3) / 2


# OUTPUT STAGE

def draw_output(top, layout):
    """Inverter on dvdd and dvss: the NMOS in its own substrate region, the PMOS in its own well."""
    nmos = Row(layout, top, "nmosHV", 1, 0.45, AXIS - 4.63, OUT_Y + 1.0, 1)
    pmos = Row(layout, top, "pmosHV", 2, 0.4, AXIS + 3.5, OUT_Y, 1)

    # out between the two drains, down to the lower edge
    band = (OUT_Y + 1.3, OUT_Y + 1.7)
    nmos.bus(top, *band, [1], extend=[AXIS])
    pmos.bus(top, *band, [0], extend=[AXIS])
    pin(top, METAL2, "out", AXIS - 0.3, 0.0, AXIS + 0.3, band[1])

    # stage on both gates
    gates = [head(top, row, 0, +1) for row in (nmos, pmos)]
    rect(top, METAL2, gates[0][0] - 0.2, gates[0][1] - 0.2, STAGE_TRACK + TRACK / 2, gates[0][1] + 0.2)
    drop(top, STAGE_TRACK, gates[0][1] - 0.2, gates[0][1] + 0.2)

    # dvss tie beside the NMOS, inside the marker
    tie = (nmos.left - 1.4, nmos.left - 0.5)
    tap(top, tie[0], OUT_Y - 0.5, tie[1], nmos.top, well=False)
    rect(top, METAL1, tie[0], nmos.bottom, nmos.strips[0] + 0.13, nmos.top)
    landing(top, sum(tie) / 2, OUT_Y)
    pin(top, METAL2, "dvss", sum(tie) / 2 - 0.3, 0.0, sum(tie) / 2 + 0.3, OUT_Y + 0.2)
    for marker in (DIGISUB, DIGIBND):
        rect(top, marker, tie[0] - 0.8, OUT_Y - 1.3, nmos.right + 0.9, nmos.top + 1.3)

    # dvdd tie beside the PMOS, in the same well
    well_tie = (pmos.right + 0.5, pmos.right + 1.4)
    tap(top, well_tie[0], OUT_Y - 0.5, well_tie[1], pmos.top, well=True)
    rect(top, METAL1, pmos.strips[1] - 0.13, pmos.bottom, well_tie[1], pmos.top)
    landing(top, sum(well_tie) / 2, OUT_Y)
    pin(top, METAL2, "dvdd", sum(well_tie) / 2 - 0.3, 0.0, sum(well_tie) / 2 + 0.3, OUT_Y + 0.2)
    rect(top, NWELL, pmos.left - 0.62, OUT_Y - 1.12, well_tie[1] + 0.62, pmos.top + 0.62)


# PMOS ON AVDD

def draw_pmos(top, layout):
    """Bias mirror and tail, the hysteresis source and switches, the power-down switches, the
    inverter PMOS and the gain stage mirror, in one well on avdd with a tie row below and above."""
    lower_tie, upper_tie = (WELL_Y + 0.7, WELL_Y + 1.5), (MIRROR_Y + 2.5, MIRROR_Y + 3.3)
    rect(top, NWELL, 0.3, WELL_Y, WIDTH - 0.3, upper_tie[1] + 0.7)
    for y1, y2 in (lower_tie, upper_tie):
        tap(top, 1.0, y1, WIDTH - 1.0, y2, well=True)
        via(top, SUPPLY_TRACK - TRACK / 2, y1, SUPPLY_TRACK + TRACK / 2, y2, 1, 3)
    track(top, SUPPLY_TRACK, lower_tie[0], upper_tie[1], TRACK)
    pin(top, METAL3, "avdd", 0.0, lower_tie[0], SUPPLY_TRACK + TRACK / 2, lower_tie[1])

    # BIAS MIRROR
    # dummy, Xtail, Xtail, Xbias, Xbias, Xtail, Xtail, dummy on one gate bar with Xhyst_src above
    # strips: 2 and 6 tail, 4 pbias, the rest avdd
    bias = Row(layout, top, "pmosHV", 2, 2, centred(8, 2), BIAS_Y, 8)
    bias.dummy(top, 0, 0, -1)
    bias.dummy(top, 7, 8, -1)
    for strip in (0, 1, 3, 5, 7, 8):
        strap(top, bias, strip, lower_tie[1])
    tail_band = (BIAS_Y + 0.6, BIAS_Y + 1.4)
    bias.bus(top, *tail_band, [2, 6], extend=[TAIL_TRACK])
    drop(top, TAIL_TRACK, *tail_band)

    source = Row(layout, top, "pmosHV", 1, 16, centred(1, 16), bias.top + 1.3, 1)
    # The source's long gate reaches down to the bar, whose contacts sit on the mirror's fingers only.
    pbias_bar = bias.top + 0.4
    bar(top, [(bias, i) for i in range(1, 7)], pbias_bar)
    x1, x2 = source.gates[0]
    rect(top, GATPOLY, x1, pbias_bar, x2, source.bottom)
    rect(top, METAL1, x1, pbias_bar + 0.12, bias.gates[1][0], pbias_bar + 0.38)
    strap(top, bias, 4, pbias_bar + 0.38)

    # HYSTERESIS
    # Xhyst_left and Xhyst_right share hyst; their drains go out to the left and right tracks.
    switches = Row(layout, top, "pmosHV", 1, 0.4, centred(2, 0.4), HYST_Y, 2)
    band = (HYST_Y + 0.25, HYST_Y + 0.75)
    switches.bus(top, *band, [0], extend=[LEFT_TRACK])
    switches.bus(top, *band, [2], extend=[RIGHT_TRACK])
    drop(top, LEFT_TRACK, *band)
    drop(top, RIGHT_TRACK, *band)
    stage_bar_gate = head(top, switches, 0, +1)
    stage_gate = head(top, switches, 1, +1)

    # hyst from the source's left strip to the middle strip, under the switches
    source_band = (source.bottom + 0.25, source.bottom + 0.75)
    source.bus(top, *source_band, [0], extend=[AXIS])
    strap(top, switches, 1, sum(source_band) / 2)
    landing(top, AXIS, sum(source_band) / 2)

    # INVERTER PMOS
    # stage_bar on its left strip; its avdd strip drops to the lower tie past the bias row
    inverter = Row(layout, top, "pmosHV", 1, 0.4, AXIS + 10.3, HYST_Y, 1)
    inverter.bus(top, *band, [0], extend=[STAGE_BAR_TRACK])
    drop(top, STAGE_BAR_TRACK, *band)
    strap(top, inverter, 1, lower_tie[1])
    head(top, inverter, 0, +1)
    source.bus(top, *source_band, [1], extend=[inverter.strips[1]])
    cuts(top, VIA1, inverter.strips[1] - 0.1, source_band[0] + 0.06, inverter.strips[1] + 0.1, source_band[1] - 0.06,
         0.19, 0.29)

    # stage and stage_bar lines over to their tracks
    rect(top, METAL2, stage_gate[0] - 0.2, STAGE_LOW - 0.2, STAGE_TRACK + TRACK / 2, STAGE_LOW + 0.2)
    drop(top, STAGE_TRACK, STAGE_LOW - 0.2, STAGE_LOW + 0.2)
    rect(top, METAL2, stage_bar_gate[0] - 0.2, stage_bar_gate[1], stage_bar_gate[0] + 0.2, STAGE_BAR_LINE + 0.2)
    rect(top, METAL2, stage_bar_gate[0] - 0.2, STAGE_BAR_LINE - 0.2, STAGE_BAR_TRACK + TRACK / 2, STAGE_BAR_LINE + 0.2)
    drop(top, STAGE_BAR_TRACK, STAGE_BAR_LINE - 0.2, STAGE_BAR_LINE + 0.2)

    # POWER-DOWN SWITCHES
    # Xbias_sw in series with ib; Xbias_off and Xstage_off share avdd and one en bar below them.
    series = Row(layout, top, "pmosHV", 2, 0.4, 2.6, HYST_Y, 1)
    pulls = Row(layout, top, "pmosHV", 0.5, 0.4, 5.0, HYST_Y, 2)
    rect(top, METAL1, series.strips[1] - 0.13, HYST_Y + 0.05, pulls.strips[0] + 0.13, HYST_Y + 0.45)
    en_bar = HYST_Y - 0.9
    found = bar(top, [(pulls, 0), (pulls, 1)], en_bar)
    short_bar_end(top, found, en_bar)
    en_stub = bar_via(top, pulls.gates[0][0] + 0.3, en_bar, to_x=0.0)
    pin(top, METAL2, "en", 0.0, en_stub.bottom, 0.6, en_stub.top)

    ib_y = HYST_Y + 1.1
    landing(top, series.strips[0], ib_y)
    rect(top, METAL2, 0.0, ib_y - 0.2, series.strips[0] + 0.2, ib_y + 0.2)
    pin(top, METAL2, "ib", 0.0, ib_y - 0.2, 0.6, ib_y + 0.2)
    enb_gate = head(top, series, 0, +1)
    rect(top, METAL2, 0.0, enb_gate[1] - 0.2, enb_gate[0], enb_gate[1] + 0.2)
    pin(top, METAL2, "enb", 0.0, enb_gate[1] - 0.2, 0.6, enb_gate[1] + 0.2)

    # pbias from the bar's left end up to the switches
    pbias_x = source.left - 0.7
    bar_via(top, source.gates[0][0] + 0.3, pbias_bar, to_x=pbias_x)
    rect(top, METAL2, pbias_x - 0.2, pbias_bar + 0.05, pbias_x + 0.2, HYST_Y + 0.45)
    rect(top, METAL2, pulls.strips[0] - 0.2, HYST_Y + 0.05, pbias_x + 0.2, HYST_Y + 0.45)
    cuts(top, VIA1, pulls.strips[0] - 0.1, HYST_Y + 0.1, pulls.strips[0] + 0.1, HYST_Y + 0.4, 0.19, 0.29)

    # avdd of the pull-ups over to the supply track, stage up to the upper stage line
    avdd_y = HYST_Y + 2.0
    strap(top, pulls, 1, avdd_y)
    landing(top, pulls.strips[1], avdd_y)
    rect(top, METAL2, SUPPLY_TRACK - TRACK / 2, avdd_y - 0.2, pulls.strips[1] + 0.2, avdd_y + 0.2)
    drop(top, SUPPLY_TRACK, avdd_y - 0.2, avdd_y + 0.2)
    strap(top, pulls, 2, STAGE_HIGH)
    landing(top, pulls.strips[2], STAGE_HIGH)
    rect(top, METAL2, pulls.strips[2] - 0.2, STAGE_HIGH - 0.2, STAGE_TRACK + TRACK / 2, STAGE_HIGH + 0.2)
    drop(top, STAGE_TRACK, STAGE_HIGH - 0.2, STAGE_HIGH + 0.2)

    # GAIN STAGE MIRROR
    # strips: mirror, avdd, stage; the diode's gate bar lies below the row
    mirror = Row(layout, top, "pmosHV", 2, 1, centred(2, 1), MIRROR_Y, 2)
    mirror_band = (MIRROR_Y + 0.6, MIRROR_Y + 1.4)
    mirror.bus(top, *mirror_band, [0], extend=[MIRROR_TRACK])
    mirror.bus(top, *mirror_band, [2], extend=[STAGE_TRACK])
    drop(top, MIRROR_TRACK, *mirror_band)
    drop(top, STAGE_TRACK, *mirror_band)
    strap(top, mirror, 1, upper_tie[0])
    mirror_bar = MIRROR_Y - 0.9
    bar(top, [(mirror, 0), (mirror, 1)], mirror_bar, left=mirror.strips[0] - 0.13)
    strap(top, mirror, 0, mirror_bar + 0.38)


# NMOS LOADS AND GAIN STAGE

def draw_loads(top, layout):
    """Xgain_left, Xload_left (two fingers), Xload_right (two fingers), Xgain_right in one row, mirror
    images about the axis; the inverter NMOS beside it on the stage side."""
    tap(top, 1.0, TIE_Y, WIDTH - 1.0, TIE_Y + 0.7, well=False)
    via(top, SUPPLY_TRACK - TRACK / 2, TIE_Y, SUPPLY_TRACK + TRACK / 2, TIE_Y + 0.7, 1, 3)
    pin(top, METAL3, "avss", 0.0, TIE_Y, SUPPLY_TRACK + TRACK / 2, TIE_Y + 0.7)

    # strips: 0 mirror, 2 left, 4 right, 6 stage, the rest avss
    loads = Row(layout, top, "nmosHV", 2, 4, centred(6, 4), LOAD_Y, 6)
    for strip in (1, 3, 5):
        strap(top, loads, strip, TIE_Y + 0.35)
    band = (LOAD_Y + 0.6, LOAD_Y + 1.4)
    for strip, x in ((0, MIRROR_TRACK), (6, STAGE_TRACK)):
        via(top, x - TRACK / 2, band[0], x + TRACK / 2, band[1], 1, 3)
    gate_bar = loads.top + 0.4
    for fingers, strip, x in (((0, 1, 2), 2, LEFT_TRACK), ((3, 4, 5), 4, RIGHT_TRACK)):
        bar(top, [(loads, i) for i in fingers], gate_bar)
        strap(top, loads, strip, gate_bar + 0.38)
        via(top, x - TRACK / 2, gate_bar + 0.05, x + TRACK / 2, gate_bar + 0.45, 1, 3)

    # INVERTER NMOS
    inverter = Row(layout, top, "nmosHV", 0.5, 0.45, loads.right + 0.7, LOAD_Y, 1)
    strap(top, inverter, 1, TIE_Y + 0.35)
    via(top, STAGE_BAR_TRACK - TRACK / 2, LOAD_Y, STAGE_BAR_TRACK + TRACK / 2, inverter.top, 1, 3)
    gate = head(top, inverter, 0, +1)
    rect(top, METAL2, STAGE_TRACK - TRACK / 2, gate[1] - 0.2, gate[0] + 0.2, gate[1] + 0.2)
    return band


# INPUT PAIR

def draw_pair(top, layout):
    """Two rows of drain-sharing pairs between dummies, in a well on tail. The rows are mirror images
    (AB over BA, A is XMinn), so both devices share one centroid."""
    low = Row(layout, top, "pmosHV", 5, 2, centred(6, 2), PAIR_Y, 6)
    high = Row(layout, top, "pmosHV", 5, 2, low.left, low.top + GAP, 6)
    pattern = {high: "AB", low: "BA"}

    # WELL AND TIES
    rect(top, NWELL, low.left - 1.82, low.bottom - 1.2, low.right + 1.82, high.top + 1.2)
    rect(top, PSD, low.left - 0.18, low.bottom - 1.0, low.right + 0.18, high.top + 1.0)
    ties = (low.left - 1.2, low.right + 0.6)
    for x in ties:
        tap(top, x, low.bottom, x + 0.6, high.top, well=True)

    # DRAINS AND TAIL
    # lower row: drains of both nets on one band, each towards its own track
    # upper row: the two drains cross, so each has a band
    bands = {low: {"tail": (PAIR_Y + 3.7, PAIR_Y + 4.7), "A": (PAIR_Y + 2.0, PAIR_Y + 3.0), "B": (PAIR_Y + 2.0, PAIR_Y + 3.0)},
             high: {"tail": (high.bottom + 0.3, high.bottom + 1.3), "A": (high.bottom + 2.0, high.bottom + 3.0),
                    "B": (high.bottom + 3.7, high.bottom + 4.7)}}
    tracks = {"A": RIGHT_TRACK, "B": LEFT_TRACK}
    for row, sequence in pattern.items():
        side = +1 if row is high else -1
        row.dummy(top, 0, 0, side)
        row.dummy(top, 5, 6, side)
        tail = bands[row]["tail"]
        row.bus(top, *tail, [0, 1, 3, 5, 6], extend=[TAIL_TRACK, ties[1] + 0.6])
        drop(top, TAIL_TRACK, *tail)
        for x in ties:
            cuts(top, VIA1, x + 0.1, tail[0] + 0.06, x + 0.5, tail[1] - 0.06, 0.19, 0.29)
        for k, kind in enumerate(sequence):
            row.bus(top, *bands[row][kind], [2 + 2 * k], extend=[tracks[kind]])
            drop(top, tracks[kind], *bands[row][kind])

    def fingers(row, kind):
        return [(row, i) for i in range(1, 5) if pattern[row][(i - 1) // 2] == kind]

    # GATES
    # XMinn on the middle bar, XMinp on the outer bars, which meet the inp track on the axis
    inn_bar = low.top + 0.4
    middle = bar(top, fingers(low, "A") + fingers(high, "A"), inn_bar)
    bar_via(top, middle.right - 0.3, inn_bar, to_x=INN_TRACK)
    drop(top, INN_TRACK, inn_bar + 0.05, inn_bar + 0.45)
    outer = []
    for row, y1 in ((low, low.bottom - 0.9), (high, high.top + 0.4)):
        found = bar(top, fingers(row, "B"), y1)
        rect(top, METAL1, min(found.left, AXIS - 0.3), y1 + 0.12, max(found.right, AXIS + 0.3), y1 + 0.38)
        bar_via(top, AXIS, y1)
        drop(top, AXIS, y1 + 0.05, y1 + 0.45)
        outer.append(y1)
    return high, inn_bar, outer


# INPUT SELECTOR

def draw_selector(top, layout):
    """XMsel_out (ramp, selb) and XMsel_hg (ramp_hg, sel), mirror images about the axis: the same
    device and the same route for either ramp. Their inner strips are inp."""
    left = Row(layout, top, "nmosHV", 2, 0.45, AXIS - 1.0 - 1.13, SELECT_Y, 1)
    right = Row(layout, top, "nmosHV", 2, 0.45, AXIS + 1.0, SELECT_Y, 1)

    # inp between the inner strips, on the axis
    rect(top, METAL1, left.strips[1] - 0.13, SELECT_Y + 0.6, right.strips[0] + 0.13, SELECT_Y + 1.4)
    via(top, AXIS - TRACK / 2, SELECT_Y + 0.6, AXIS + TRACK / 2, SELECT_Y + 1.4, 1, 3)

    # ramps straight up from the outer strips, gates out and up on Metal3
    for row, strip, name, gate_name, side in ((left, 0, "ramp", "selb", -1), (right, 1, "ramp_hg", "sel", +1)):
        x = row.strips[strip]
        landing(top, x, SELECT_Y + 1.5)
        pin(top, METAL2, name, x - 0.2, SELECT_Y + 1.3, x + 0.2, HEIGHT)
        center, y = head(top, row, 0, -1)
        gate_x = AXIS + side * 5.0
        rect(top, METAL2, min(center, gate_x) - 0.3, y - 0.2, max(center, gate_x) + 0.3, y + 0.2)
        drop(top, gate_x, y - 0.2, y + 0.2)
        pin(top, METAL3, gate_name, gate_x - TRACK / 2, y - 0.2, gate_x + TRACK / 2, HEIGHT)

    # avss ties on both sides, joined over the switches, and out to the supply track
    ties = [(left.left - 1.6, left.left - 0.9), (right.right + 0.9, right.right + 1.6)]
    for x1, x2 in ties:
        tap(top, x1, SELECT_Y, x2, SELECT_Y + 2.0, well=False)
    rect(top, METAL1, ties[0][0], SELECT_Y + 2.4, ties[1][1], SELECT_Y + 2.8)
    for x1, x2 in ties:
        rect(top, METAL1, x1, SELECT_Y, x2, SELECT_Y + 2.8)
    tie_y = SELECT_Y + 0.5
    landing(top, sum(ties[0]) / 2, tie_y)
    rect(top, METAL2, SUPPLY_TRACK - TRACK / 2, tie_y - 0.2, sum(ties[0]) / 2 + 0.2, tie_y + 0.2)
    drop(top, SUPPLY_TRACK, tie_y - 0.2, tie_y + 0.2)
    return SELECT_Y + 1.0


def draw(layout):
    top = layout.create_cell("comparator")
    draw_output(top, layout)
    draw_pmos(top, layout)
    load_band = draw_loads(top, layout)
    high, inn_bar, outer = draw_pair(top, layout)
    inp_y = draw_selector(top, layout)

    # VERTICAL TRACKS
    track(top, SUPPLY_TRACK, TIE_Y, SELECT_Y + 0.7, TRACK)
    track(top, TAIL_TRACK, BIAS_Y + 0.6, high.bottom + 1.3, TRACK)
    track(top, MIRROR_TRACK, MIRROR_Y + 0.6, load_band[1], TRACK)
    track(top, STAGE_TRACK, OUT_Y + 2.45, load_band[1], TRACK)
    track(top, STAGE_BAR_TRACK, HYST_Y + 0.25, LOAD_Y + 0.5, TRACK)
    for x in (LEFT_TRACK, RIGHT_TRACK):
        track(top, x, HYST_Y + 0.25, high.bottom + 4.7, TRACK)
    track(top, AXIS, outer[0] + 0.05, inp_y + 0.4, TRACK)
    track(top, INN_TRACK, inn_bar + 0.05, HEIGHT, TRACK)
    pin(top, METAL3, "inn", INN_TRACK - TRACK / 2, HEIGHT - 1.0, INN_TRACK + TRACK / 2, HEIGHT)

    rect(top, THICKGATEOX, 0.3, 0.3, WIDTH - 0.3, HEIGHT - 0.3)
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, "comparator")
