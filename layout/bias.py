import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, THICKGATEOX, VIA1, VIA2,  # noqa: E402
                  Row, bar, bar_via, cuts, landing, new_layout, pcell, pin, place, rect, tap, track, via, write)

# FLOORPLAN
WIDTH = 52.7
UNIT_W, UNIT_L = 4.0, 4.0      # NMOS mirror unit
PAIR_W = 2.0                   # PMOS pair fingers, two for each device
CORE_Y = 3.6                   # core NMOS row: the 1:4 pair
OUT_Y = CORE_Y + UNIT_W + 1.3  # output row, across the vbn bar from the core row
ISLANDS = (1.2, 19.62, 33.66)  # left W, N, right W (x of each diffusion)
OUT_X = 8.67                   # centres the output row on the core row
PAIR_Y = 29.2                  # PMOS pair row
HEIGHT = PAIR_Y + PAIR_W + 2.9

# RPPD ARRAY (horizontal, dummy at each side)
RPPD_W, RPPD_L = 1.0, 27.7
RPPD_X = 31.73                 # right end of each body
RPPD_Y = 15.2                  # lower edge of the first (dummy) body
RPPD_PITCH = 2.0

# MIDDLE-RIGHT DEVICES (power-down, hg switch and start-up)
SMALL_Y = 19.3
SMALL = {                       # x, w, l
    "hg_on": (37.5, 2.0, 0.45),
    "offn": (40.5, 1.0, 0.45),
    "offkick": (43.5, 1.0, 0.45),
    "sense": (46.5, 2.0, 1.0),
    "start": (49.5, 1.0, 0.45),
}
# Metal2 lines under the devices (drains and sources) and over them (gates), y of the lower edge
UNDER = {"ib_hg": 15.5, "hg_tail": 16.2, "kick": 16.9, "vbn": 17.6, "vbp": 18.3}
OVER = {"hgen": 22.6, "enb": 23.3, "vbn": 24.0, "kick": 24.7}
LINE = 0.4
TIE_Y = (14.3, 15.1)

# PULL-UP (three series devices of 0.3u x 20u, stacked)
PULL_X = 31.0
PULL_L = 20.0
PULL_Y = (PAIR_Y + 1.5, PAIR_Y + 0.3, PAIR_Y - 0.9)   # avdd end first
OFFP_X = 28.5

# Metal3 tracks (x of the left edge, 0.8 wide)
AVSS_LEFT = 1.0
DEGEN = 2.3
AVSS_RIGHT = 32.5
VBP = 33.7
VBN = 34.9
HG_TAIL = 36.5
ENB = 49.5
KICK = 50.9
TRACK = 0.8


def riser(cell, x, y1, y2):
    """Metal1 0.26 wide, centred on x."""
    rect(cell, METAL1, x - 0.13, y1, x + 0.13, y2)


def single(cell, x, y, width, length, kind="nmosHV"):
    """One finger with widened strips; returns the strips' x and the gate's centre."""
    device = pcell(cell.layout(), kind, w=f"{width:g}u", l=f"{length:g}u", ng="1")
    place(cell, device, x, y)
    left, right = x + 0.15, x + 0.15 + length + 0.38
    for strip in (left, right):
        riser(cell, strip, y, y + width)
    return left, right, x + 0.34 + length / 2


def gate_up(cell, x, y, width, length, to_y):
    """Poly pad over the channel with its contact, and Metal1 up to a line at to_y."""
    center = x + 0.34 + length / 2
    top = y + width
    rect(cell, GATPOLY, x + 0.34, top + 0.18, x + 0.34 + length, top + 0.75)
    rect(cell, CONT, center - 0.08, top + 0.42, center + 0.08, top + 0.58)
    rect(cell, METAL1, center - 0.165, top + 0.35, center + 0.165, to_y + 0.2)
    landing(cell, center, to_y + LINE / 2)


def draw(layout):
    top = layout.create_cell("bias")
    ntap_y = PAIR_Y + PAIR_W + 0.7

    # WELLS AND THICK OXIDE
    rect(top, THICKGATEOX, 0.3, 0.3, WIDTH - 0.3, 14.0)
    rect(top, THICKGATEOX, 35.9, 13.9, WIDTH - 0.3, 27.1)
    rect(top, THICKGATEOX, 0.3, 27.0, WIDTH - 0.3, HEIGHT - 0.3)
    rect(top, NWELL, 0.5, PAIR_Y - 1.9, WIDTH - 0.5, HEIGHT - 0.3)

    # SUPPLY STRAPS AND TAPS
    tap(top, 1.0, 0.6, WIDTH - 1.0, 1.4, well=False)
    rect(top, METAL1, 0.6, 0.3, WIDTH - 0.6, 1.7)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, 0.0, WIDTH, 2.5)
    cuts(top, VIA1, 0.7, 0.4, WIDTH - 0.7, 1.6, 0.19, 0.29)
    cuts(top, VIA2, 0.3, 0.3, WIDTH - 0.3, 2.2, 0.19, 0.29)

    tap(top, 1.2, ntap_y, WIDTH - 1.2, ntap_y + 0.8, well=True)
    rect(top, METAL1, 0.8, ntap_y - 0.1, WIDTH - 0.8, ntap_y + 0.9)
    for metal in (METAL2, METAL3):
        rect(top, metal, 0.0, HEIGHT - 2.5, WIDTH, HEIGHT)
    cuts(top, VIA1, 0.9, ntap_y, WIDTH - 0.9, ntap_y + 0.8, 0.19, 0.29)
    cuts(top, VIA2, 0.3, HEIGHT - 2.2, WIDTH - 0.3, HEIGHT - 0.3, 0.19, 0.29)

    tap(top, 36.3, TIE_Y[0], WIDTH - 0.8, TIE_Y[1], well=False)
    rect(top, METAL1, AVSS_RIGHT, TIE_Y[0] - 0.1, WIDTH - 0.8, TIE_Y[1] + 0.1)

    # CORE ROW
    # Each W island holds two drain-sharing pairs on degen between dummies tied to degen. The N
    # island is a dummy on vbn, the diode, and a dummy on avss, so W's four units and N share
    # one centroid.
    w_left = Row(layout, top, "nmosHV", UNIT_W, UNIT_L, ISLANDS[0], CORE_Y, 4)
    n_row = Row(layout, top, "nmosHV", UNIT_W, UNIT_L, ISLANDS[1], CORE_Y, 3)
    w_right = Row(layout, top, "nmosHV", UNIT_W, UNIT_L, ISLANDS[2], CORE_Y, 4)
    for row in (w_left, w_right):
        row.dummy(top, 0, 0, -1)
        row.dummy(top, 3, 4, -1)
    n_row.dummy(top, 2, 3, -1)
    degen_bus = (CORE_Y + 0.3, CORE_Y + 1.5)
    vbp_bus = (CORE_Y + 2.4, CORE_Y + 3.6)
    rect(top, METAL2, w_left.strips[0] - 0.3, degen_bus[0], w_right.strips[4] + 0.3, degen_bus[1])
    rect(top, METAL2, w_left.strips[2] - 0.3, vbp_bus[0], w_right.strips[2] + 0.3, vbp_bus[1])
    for row in (w_left, w_right):
        for i in (0, 1, 3, 4):
            cuts(top, VIA1, row.strips[i] - 0.1, degen_bus[0] + 0.06, row.strips[i] + 0.1, degen_bus[1] - 0.06, 0.19, 0.29)
        cuts(top, VIA1, row.strips[2] - 0.1, vbp_bus[0] + 0.06, row.strips[2] + 0.1, vbp_bus[1] - 0.06, 0.19, 0.29)
    bar_y = CORE_Y + UNIT_W + 0.4
    for i in (0, 1):
        riser(top, n_row.strips[i], n_row.top, bar_y + 0.3)
    for i in (2, 3):
        riser(top, n_row.strips[i], 1.0, n_row.bottom)

    # OUTPUT ROW
    # strips: ib_ota ib_ota avss ib_buf avss hg_tail avss ib_cmp ib_cmp
    out = Row(layout, top, "nmosHV", UNIT_W, UNIT_L, OUT_X, OUT_Y, 8)
    out.dummy(top, 0, 0, +1)
    out.dummy(top, 7, 8, +1)
    level_a = (OUT_Y + 0.3, OUT_Y + 1.1)
    level_b = (OUT_Y + 1.6, OUT_Y + 2.4)
    level_c = (OUT_Y + 3.0, OUT_Y + 3.7)
    out.bus(top, *level_a, [2, 4, 6], extend=[AVSS_LEFT, AVSS_RIGHT + TRACK])
    out.bus(top, *level_b, [0, 1], extend=[0.3])
    out.bus(top, *level_b, [7, 8], extend=[WIDTH - 0.3])
    out.bus(top, *level_c, [3], extend=[0.3])
    out.bus(top, *level_c, [5], extend=[HG_TAIL + TRACK - 0.3])

    # VBN BAR
    fingers = [(w_left, 1), (w_left, 2), (n_row, 0), (n_row, 1), (w_right, 1), (w_right, 2)]
    bar(top, fingers, bar_y)
    for i in range(1, 7):
        x1, x2 = out.gates[i]
        rect(top, GATPOLY, x1, bar_y + 0.5, x2, out.bottom)
    bar_via(top, VBN + TRACK / 2, bar_y)
    via(top, VBN, bar_y + 0.05, VBN + TRACK, bar_y + 0.45, 2, 3)

    # RPPD ARRAY
    # Bodies from the bottom: dummy, Xset0 (degen on the left), Xset1, Xset2, Xset3 (avss on the
    # left), dummy. The ends alternate so that the chain is strapped on Metal1 at the sides.
    resistor = pcell(layout, "rppd", w=f"{RPPD_W:g}u", l=f"{RPPD_L:g}u", b="0")
    pads = []
    for k in range(6):
        y = RPPD_Y + k * RPPD_PITCH
        top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(1, False, RPPD_X, y)))
        pads.append(((RPPD_X - 28.13, RPPD_X - 27.83), (RPPD_X + 0.13, RPPD_X + 0.43), (y + 0.02, y + 0.98)))

    def strap(k, side):
        x1, x2 = pads[k][side]
        rect(top, METAL1, x1, pads[k][2][0], x2, pads[k + 1][2][1])

    strap(1, 1)
    strap(2, 0)
    strap(3, 1)
    strap(4, 0)
    left_x1 = pads[0][0][1]
    for k in (0, 5):
        y1, y2 = pads[k][2]
        rect(top, METAL1, AVSS_LEFT, y1, left_x1, y2)
        via(top, AVSS_LEFT, y1, AVSS_LEFT + TRACK, y2, 1, 3)
        rect(top, METAL1, pads[k][1][0], y1, AVSS_RIGHT + TRACK, y2)
    via(top, AVSS_RIGHT, TIE_Y[0] - 0.1, AVSS_RIGHT + TRACK, pads[0][2][1], 1, 3)
    via(top, AVSS_RIGHT, pads[5][2][0], AVSS_RIGHT + TRACK, pads[5][2][1], 1, 3)
    degen_y = pads[1][2]
    rect(top, METAL1, DEGEN, degen_y[0], left_x1, degen_y[1])
    via(top, DEGEN, degen_y[0] + 0.08, DEGEN + TRACK, degen_y[1] - 0.08, 1, 3)

    # SMALL DEVICES
    # Sources on avss drop to the tie below; the other strips drop to their Metal2 line, and each
    # gate rises to its own.
    under = {
        "hg_on": ("hg_tail", "ib_hg"),
        "offn": (None, "vbn"),
        "offkick": (None, "kick"),
        "sense": (None, "kick"),
        "start": ("vbn", "vbp"),
    }
    over = {"hg_on": "hgen", "offn": "enb", "offkick": "enb", "sense": "vbn", "start": "kick"}
    reach = {}
    for name, (x, width, length) in SMALL.items():
        left, right, center = single(top, x, SMALL_Y, width, length)
        for strip, net in zip((left, right), under[name]):
            if net is None:
                riser(top, strip, TIE_Y[0], SMALL_Y)
            else:
                y = UNDER[net]
                riser(top, strip, y, SMALL_Y)
                landing(top, strip, y + LINE / 2)
                reach.setdefault(("under", net), []).append(strip)
        gate_up(top, x, SMALL_Y, width, length, OVER[over[name]])
        reach.setdefault(("over", over[name]), []).append(center)

    ends = {
        ("under", "ib_hg"): [WIDTH],
        ("under", "hg_tail"): [HG_TAIL],
        ("under", "kick"): [KICK + TRACK],
        ("under", "vbn"): [VBN],
        ("under", "vbp"): [VBP],
        ("over", "hgen"): [WIDTH],
        ("over", "enb"): [WIDTH],
        ("over", "vbn"): [VBN],
        ("over", "kick"): [KICK + TRACK],
    }
    for (side, net), xs in reach.items():
        y = (UNDER if side == "under" else OVER)[net]
        span = xs + ends[(side, net)]
        rect(top, METAL2, max(0.0, min(span) - 0.2), y, min(WIDTH, max(span) + 0.2), y + LINE)
    for x, y in ((HG_TAIL, UNDER["hg_tail"]), (KICK, UNDER["kick"]), (VBN, UNDER["vbn"]), (VBP, UNDER["vbp"]),
                 (ENB, OVER["enb"]), (VBN, OVER["vbn"]), (KICK, OVER["kick"])):
        via(top, x, y, x + TRACK, y + LINE, 2, 3)
    via(top, HG_TAIL, level_c[0], HG_TAIL + TRACK, level_c[1], 2, 3)

    # PMOS PAIR
    # strips: vbp vbp avdd vbn avdd vbp vbp; every gate is vbp, so the end dummies are shorted
    pair = Row(layout, top, "pmosHV", PAIR_W, UNIT_L, 1.2, PAIR_Y, 6)
    pair_bar = PAIR_Y - 0.9
    bar(top, [(pair, i) for i in range(6)], pair_bar, left=pair.strips[0] - 0.13)
    rect(top, METAL1, pair.gates[5][1] - 0.2, pair_bar + 0.12, pair.strips[6] + 0.13, pair_bar + 0.38)
    for i in (0, 1, 5, 6):
        riser(top, pair.strips[i], pair_bar + 0.2, PAIR_Y)
    for i in (2, 4):
        riser(top, pair.strips[i], PAIR_Y + PAIR_W, ntap_y)
    vbn_bus = (PAIR_Y + 0.3, PAIR_Y + 0.9)
    pair.bus(top, *vbn_bus, [3], extend=[VBN + TRACK])
    via(top, VBN, vbn_bus[0], VBN + TRACK, vbn_bus[1], 2, 3)
    bar_via(top, pair.gates[5][1] - 0.3, pair_bar, to_x=VBP + TRACK / 2)
    via(top, VBP, pair_bar + 0.05, VBP + TRACK, pair_bar + 0.45, 2, 3)

    # POWER-DOWN SWITCH ON VBP
    # drain (left) down to the vbp stub, source up to the tap, gate contacted above the drain
    drain, source, _ = single(top, OFFP_X, PAIR_Y, 1.0, 0.4, kind="pmosHV")
    riser(top, drain, pair_bar + 0.05, PAIR_Y)
    rect(top, VIA1, drain - 0.095, pair_bar + 0.155, drain + 0.095, pair_bar + 0.345)
    riser(top, source, PAIR_Y + 1.0, ntap_y)
    gate = (OFFP_X + 0.34, OFFP_X + 0.74)
    rect(top, GATPOLY, gate[0], PAIR_Y + 1.18, gate[1], PAIR_Y + 1.75)
    rect(top, GATPOLY, OFFP_X - 0.2, PAIR_Y + 1.3, gate[1], PAIR_Y + 1.75)
    en_pad = (OFFP_X - 0.2, PAIR_Y + 1.33, OFFP_X + 0.2, PAIR_Y + 1.73)
    rect(top, CONT, en_pad[0] + 0.12, en_pad[1] + 0.12, en_pad[0] + 0.28, en_pad[1] + 0.28)
    via(top, *en_pad, 1, 4)
    rect(top, METAL4, en_pad[0], en_pad[1], WIDTH, en_pad[3])

    # PULL-UP
    # avdd into the top device's left end, then down the stack in a serpentine to kick at the
    # lower right; the gates are joined by poly and contacted under the lowest one
    pull = pcell(layout, "pmosHV", w="0.3u", l=f"{PULL_L:g}u", ng="1")
    for y in PULL_Y:
        place(top, pull, PULL_X, y)
    rect(top, PSD, PULL_X - 0.18, PULL_Y[2] - 0.4, PULL_X + PULL_L + 0.86, PULL_Y[0] + 0.7)
    pull_left, pull_right = PULL_X + 0.15, PULL_X + PULL_L + 0.53
    riser(top, pull_left, PULL_Y[0], ntap_y)
    rect(top, METAL1, pull_right - 0.13, PULL_Y[1], pull_right + 0.13, PULL_Y[0] + 0.3)
    rect(top, METAL1, pull_left - 0.13, PULL_Y[2], pull_left + 0.13, PULL_Y[1] + 0.3)
    joint = PULL_X + PULL_L / 2
    for upper, lower in zip(PULL_Y[:2], PULL_Y[1:]):
        rect(top, GATPOLY, joint, lower + 0.48, joint + 0.5, upper - 0.18)
    low = PULL_Y[2]
    enb_x = ENB + TRACK / 2
    rect(top, GATPOLY, enb_x - 0.3, low - 0.75, enb_x + 0.3, low - 0.18)
    rect(top, CONT, enb_x - 0.08, low - 0.6, enb_x + 0.08, low - 0.44)
    via(top, ENB, low - 1.0, ENB + TRACK, low - 0.2, 1, 3)
    rect(top, METAL1, pull_right - 0.13, low - 1.0, KICK + TRACK, low + 0.3)
    via(top, KICK, low - 1.0, KICK + TRACK, low - 0.2, 1, 3)

    # VERTICAL TRACKS, each TRACK wide from its left edge
    track(top, AVSS_LEFT + TRACK / 2, 0.0, pads[5][2][1])
    track(top, DEGEN + TRACK / 2, degen_bus[0], degen_y[1])
    via(top, DEGEN, degen_bus[0], DEGEN + TRACK, degen_bus[1], 2, 3)
    track(top, AVSS_RIGHT + TRACK / 2, level_a[0], pads[5][2][1])
    for x in (AVSS_LEFT, AVSS_RIGHT):
        via(top, x, level_a[0], x + TRACK, level_a[1], 2, 3)
    track(top, VBP + TRACK / 2, vbp_bus[0], pair_bar + 0.45)
    via(top, VBP, vbp_bus[0], VBP + TRACK, vbp_bus[1], 2, 3)
    track(top, VBN + TRACK / 2, bar_y + 0.05, vbn_bus[1])
    track(top, HG_TAIL + TRACK / 2, level_c[0], UNDER["hg_tail"] + LINE)
    track(top, ENB + TRACK / 2, OVER["enb"], low - 0.2)
    track(top, KICK + TRACK / 2, UNDER["kick"], low - 0.2)

    # PINS
    pin(top, METAL3, "avss", 0.0, 0.0, 1.0, 2.5)
    pin(top, METAL3, "avdd", 0.0, HEIGHT - 2.5, 1.0, HEIGHT)
    pin(top, METAL2, "ib_ota", 0.0, level_b[0], 0.6, level_b[1])
    pin(top, METAL2, "ib_buf", 0.0, level_c[0], 0.6, level_c[1])
    pin(top, METAL2, "ib_cmp", WIDTH - 0.6, level_b[0], WIDTH, level_b[1])
    pin(top, METAL2, "ib_hg", WIDTH - 0.6, UNDER["ib_hg"], WIDTH, UNDER["ib_hg"] + LINE)
    pin(top, METAL2, "hgen", WIDTH - 0.6, OVER["hgen"], WIDTH, OVER["hgen"] + LINE)
    pin(top, METAL2, "enb", WIDTH - 0.6, OVER["enb"], WIDTH, OVER["enb"] + LINE)
    pin(top, METAL4, "en", WIDTH - 0.6, en_pad[1], WIDTH, en_pad[3])
    return top


if __name__ == "__main__":
    layout = new_layout()
    draw(layout)
    write(layout, "bias")
