#!/usr/bin/env python3
"""slow-ebb core layout: the common-centroid MIM array, the Rd strings above it, the 1 kHz extensions beside it and the switch strip below."""

import itertools
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from parts import LAYERS, label, mcon, new_cell, rect, square, via1 as via


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """A centred grid of square cuts inside a box."""
    count_x = max(1, int((x1 - x0 + space) / (size + space)))
    count_y = max(1, int((y1 - y0 + space) / (size + space)))
    start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
    start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
    for i, j in itertools.product(range(count_x), range(count_y)):
        x, y = start_x + i * (size + space), start_y + j * (size + space)
        rect(cell, layer, x, y, x + size, y + size)


def snap(value):
    return round(value / 0.005) * 0.005


# switch strip outline, um (the array sits above y = 0)
STRIP_WIDTH = 396.0
RISING_X = 324.0
BOTTOM = -9.5

# rows and channel tracks, centre lines from the top
VDD_Y = -0.85
P_TOP = -1.5
P_ROW = -1.71
BAND_P = -3.0
T_ONB = -3.7
T_ON = -4.4
T_INP = -5.1
T_INN = -5.8
BAND_N = -6.5
N_ROW = -7.21
N_TOP = -7.0
VSS_Y = -8.55

TGATE_REACH = 0.4
PIN_WIDTH = 0.4

# switch sizes as the schematic has them: (w, l) of the transmission gate halves and
# (w, l, devices in series) of the precharge and bypass switches
MIDRAIL_N = (1.0, 0.18)
MIDRAIL_P = (0.42, 0.5)
CD_PULLUP = (1.0, 1.0, 1)
CD_PULLDOWN = (0.42, 8.0, 1)
CC_PULLUP = (0.42, 0.5, 1)
CC_PULLDOWN = (0.42, 0.18, 2)
BYPASS_PULLDOWN = (0.42, 0.18, 2)
BYPASS_PULLUP = (2.0, 1.0, 1)
GATE = (0.42, 0.5)

# widest device that fits a row; a wider one is folded into parallel fingers
FINGER = 1.0

# pfb and rngb gates of the bypass logic, in from the strip ends
BYPASS_LOGIC_X = 3.0

Mos = namedtuple("Mos", "kind gate left right w l edge")


def reach(l):
    return l / 2 + 0.145


# device primitives

def mos(cell, kind, gate, w, l, span=None):
    span = span or reach(l)
    top = P_TOP if kind == "p" else N_TOP
    bottom = top - w
    end = span + 0.145
    rect(cell, "diff", gate - end, bottom, gate + end, top)

    # the end cap points away from the channel, the channel side is extended by gate()
    cap = top + 0.15 if kind == "p" else bottom - 0.15
    edge = bottom if kind == "p" else top
    rect(cell, "poly", gate - l / 2, cap, gate + l / 2, edge)

    count = int((w - 0.29) / 0.34 + 1e-6) + 1
    middle = top - w / 2
    for x in (gate - span, gate + span):
        for i in range(count):
            square(cell, "licon", x, middle + (i - (count - 1) / 2) * 0.34, 0.17)
        half = (count - 1) * 0.17 + 0.165
        rect(cell, "li", x - 0.085, middle - half, x + 0.085, middle + half)
    return Mos(kind, gate, gate - span, gate + span, w, l, edge)


def gate(cell, dev, y, pad=True, metal=False):
    rect(cell, "poly", dev.gate - dev.l / 2, dev.edge, dev.gate + dev.l / 2, y)
    if not pad:
        return
    x = dev.gate
    rect(cell, "poly", x - max(dev.l, 0.27) / 2, y - 0.165, x + max(dev.l, 0.27) / 2, y + 0.165)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    if metal:
        mcon(cell, x, y)


def row_y(kind):
    return P_ROW if kind == "p" else N_ROW


def rail_y(kind):
    return VDD_Y if kind == "p" else VSS_Y


def tie(cell, dev, x):
    rect(cell, "li", x - 0.085, row_y(dev.kind), x + 0.085, rail_y(dev.kind))


def li_column(cell, x, y1, y2):
    rect(cell, "li", x - 0.085, y1, x + 0.085, y2)


def li_bar(cell, x1, x2, y):
    rect(cell, "li", min(x1, x2) - 0.085, y - 0.115, max(x1, x2) + 0.085, y + 0.115)


def m1_bar(cell, x1, x2, y):
    rect(cell, "met1", min(x1, x2) - 0.16, y - 0.16, max(x1, x2) + 0.16, y + 0.16)


def stack(cell, x, y):
    mcon(cell, x, y)
    via(cell, x, y)


def via_up(cell, x, y):
    """met2 to met4 at one point."""
    square(cell, "met2", x, y, 0.5)
    square(cell, "via2", x, y, 0.2)
    square(cell, "met3", x, y, 0.6)
    square(cell, "via3", x, y, 0.2)


def top_pin(cell, pins, net, x, y):
    rect(cell, "met2", x - PIN_WIDTH / 2, 0, x + PIN_WIDTH / 2, y - 0.2)
    pins.setdefault(net, []).append(x)


def bottom_pin(cell, pins, net, x, y):
    rect(cell, "met2", x - PIN_WIDTH / 2, BOTTOM, x + PIN_WIDTH / 2, y + 0.2)
    via(cell, x, y)
    dbu = cell.layout().dbu
    pins[net] = db.DBox(x - PIN_WIDTH / 2, BOTTOM, x + PIN_WIDTH / 2, y + 0.2).to_itype(dbu)


# composite devices

def inverter(cell, x, y, metal=False):
    pfet = mos(cell, "p", x, *GATE)
    nfet = mos(cell, "n", x, *GATE)
    gate(cell, pfet, y, metal=metal)
    gate(cell, nfet, y, pad=False)
    tie(cell, pfet, pfet.left)
    tie(cell, nfet, nfet.left)
    li_column(cell, pfet.right, P_ROW, N_ROW)
    return pfet.right


def transmission_gate(cell, x, on, onb):
    """Mid-rail switch with both halves stacked; returns the left and right node columns."""
    # contacts sit further out than usual so the node columns clear the gate pads
    span = max(TGATE_REACH, reach(max(MIDRAIL_N[1], MIDRAIL_P[1])))
    pfet = mos(cell, "p", x, *MIDRAIL_P, span)
    nfet = mos(cell, "n", x, *MIDRAIL_N, span)
    gate(cell, pfet, onb, metal=True)
    gate(cell, nfet, on, metal=True)
    for column in (pfet.left, pfet.right):
        li_column(cell, column, P_ROW, N_ROW)
    return pfet.left, pfet.right


def switch(cell, kind, drain, w, l, y, metal=True):
    dev = mos(cell, kind, drain - reach(l), w, l)
    gate(cell, dev, y, metal=metal)
    tie(cell, dev, dev.left)
    return dev


def fingers(cell, kind, left, w, l, count, y):
    """`count` gates in one diffusion from the contact at `left`, all joined by one poly bar
    at y with its contact in the middle; returns the contact x's and the bar's contact x."""
    step = 2 * reach(l)
    devices = [mos(cell, kind, left + reach(l) + i * step, w, l) for i in range(count)]
    for dev in devices:
        gate(cell, dev, y, pad=False)
    x = (devices[0].gate + devices[-1].gate) / 2
    rect(cell, "poly", devices[0].gate - max(l, 0.27) / 2, y - 0.165, devices[-1].gate + max(l, 0.27) / 2, y + 0.165)
    square(cell, "licon", x, y, 0.17)
    square(cell, "npc", x, y, 0.37)
    rect(cell, "li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    return [left + i * step for i in range(count + 1)], x


def chain_switch(cell, kind, drain, size, y, side=-1, metal=True):
    """A switch of `size` from its drain contact at `drain` to its source on `side` (-1 left,
    +1 right), the source tied to the rail; returns the x of its gate contact."""
    w, l, count = size
    length = 2 * count * reach(l)
    contacts, pad = fingers(cell, kind, drain if side > 0 else drain - length, w, l, count, y)
    source = contacts[-1] if side > 0 else contacts[0]
    rect(cell, "li", source - 0.085, row_y(kind), source + 0.085, rail_y(kind))
    if metal:
        mcon(cell, pad, y)
    return pad


# rails, taps, wells and implants

def rows(cell):
    for y, kind in ((VDD_Y, "nsdm"), (VSS_Y, "psdm")):
        rect(cell, "met1", 0, y - 0.4, STRIP_WIDTH, y + 0.4)
        rect(cell, "tap", 0.3, y - 0.205, STRIP_WIDTH - 0.3, y + 0.205)
        rect(cell, "li", 0.3, y - 0.165, STRIP_WIDTH - 0.3, y + 0.165)
        rect(cell, kind, 0.175, y - 0.33, STRIP_WIDTH - 0.175, y + 0.33)
        for i in range(int(STRIP_WIDTH) - 1):
            square(cell, "licon", 1.0 + i, y, 0.17)
            square(cell, "mcon", 1.0 + i, y, 0.17)

    # implants abut at the tap edges
    rect(cell, "nsdm", 0.175, VDD_Y - 0.45, STRIP_WIDTH - 0.175, VDD_Y + 0.33)
    rect(cell, "psdm", 0.175, -2.7, STRIP_WIDTH - 0.175, VDD_Y - 0.45)
    rect(cell, "nsdm", 0.175, VSS_Y + 0.33, STRIP_WIDTH - 0.175, -6.875)
    rect(cell, "nwell", 0, -2.8, STRIP_WIDTH, -0.3)


# extension bypass at the left strip end: fby = nor(pfb, rng) drives the nfet stack from fj to vss

def two_input_gate(cell, x, direction, series_kind, rows, out):
    """A NOR (series_kind "p") or NAND ("n") of two inputs, the second device pair at x +
    direction times one pitch, with the gates of the pairs at rows and the output at height
    out. Returns the series pair, the parallel pair and the x of the output column."""
    step = direction * 2 * reach(GATE[1])
    parallel_kind = "n" if series_kind == "p" else "p"
    series = [mos(cell, series_kind, x + i * step, *GATE) for i in range(2)]
    parallel = [mos(cell, parallel_kind, x + i * step, *GATE) for i in range(2)]
    pfets, nfets = (series, parallel) if series_kind == "p" else (parallel, series)
    for pfet, nfet, y in zip(pfets, nfets, rows):
        gate(cell, pfet, y, metal=True)
        gate(cell, nfet, y, pad=False)

    def near(dev):
        return dev.left if direction > 0 else dev.right

    def far(dev):
        return dev.right if direction > 0 else dev.left

    # rails at the outer end of the series pair and at both ends of the parallel pair
    tie(cell, series[0], near(series[0]))
    tie(cell, parallel[0], near(parallel[0]))
    tie(cell, parallel[1], far(parallel[1]))

    # the output from the end of the series pair and the middle of the parallel pair
    for dev in (series[1], parallel[0]):
        if dev.kind == "p":
            li_column(cell, far(dev), P_ROW, out)
        else:
            li_column(cell, far(dev), out, N_ROW)
    return series, parallel, far(parallel[0])


def falling_bypass(cell, top, bottom, x):
    series, _, output = two_input_gate(cell, x, 1, "p", (T_ONB, T_INP), T_ON)

    # the bypass, vss at its left end and fj at its right
    _, l, count = BYPASS_PULLDOWN
    drain = x + 2.0 + 2 * count * reach(l)
    pad = chain_switch(cell, "n", drain, BYPASS_PULLDOWN, T_ON, metal=False)
    li_bar(cell, output, pad, T_ON)
    stack(cell, drain, N_ROW)
    top_pin(cell, top, "fj", drain, N_ROW)

    bottom_pin(cell, bottom, "rng", x - 1.2, T_INP)
    m1_bar(cell, x - 1.2, series[1].gate, T_INP)


# the same at the right strip end: rby = nand(pr, rngb) drives the pfet from rj to vdd

def rising_bypass(cell, top, bottom, x):
    """Returns the pr gate x."""
    _, parallel, output = two_input_gate(cell, x, -1, "n", (T_INP, T_ON), T_INN)

    # the bypass pfet in parallel fingers, rj on every other contact and vdd on the rest
    w, l, stacked = BYPASS_PULLUP
    assert stacked == 1
    count = math.ceil(w / FINGER - 1e-6)
    width = 2 * count * reach(l)
    contacts, pad = fingers(cell, "p", x - 2.0 - width, w / count, l, count, T_INN)
    li_bar(cell, output, pad, T_INN)
    for index, contact in enumerate(contacts):
        if index % 2 == count % 2:
            li_column(cell, contact, P_ROW, VDD_Y)
        else:
            stack(cell, contact, P_ROW)
            top_pin(cell, top, "rj", contact, P_ROW)

    bottom_pin(cell, bottom, "rngb", x + 1.2, T_INP)
    m1_bar(cell, x + 1.2, parallel[0].gate, T_INP)
    return parallel[1].gate


# falling branch group, slots 1 to 6

def falling_group(cell, top, bottom):
    top_pin(cell, top, "vss", 12, VSS_Y)
    via(cell, 12, VSS_Y)
    falling_bypass(cell, top, bottom, BYPASS_LOGIC_X)

    # Rd switch and hold share the pf gate
    hold = switch(cell, "p", 24, 0.42, 0.5, T_ON)
    rd = mos(cell, "n", hold.gate, 1.0, 0.5)
    gate(cell, rd, T_ON, pad=False)
    tie(cell, rd, rd.left)
    stack(cell, 24, P_ROW)
    stack(cell, 24, N_ROW)
    top_pin(cell, top, "fend", 24, N_ROW)

    # Cd precharge and comparator input
    chain_switch(cell, "p", 36, CD_PULLUP, T_ON)
    stack(cell, 36, P_ROW)
    top_pin(cell, top, "nf", 36, P_ROW)
    node, inp = transmission_gate(cell, 38, T_ON, T_ONB)
    mcon(cell, node, P_ROW)
    m1_bar(cell, 36, node, P_ROW)
    mcon(cell, inp, T_INP)

    # Cc precharge and sharing
    chain_switch(cell, "p", 48, CC_PULLUP, T_ON)
    stack(cell, 48, P_ROW)
    top_pin(cell, top, "c1f", 48, P_ROW)
    c1, c2 = transmission_gate(cell, 54, T_ON, T_ONB)
    mcon(cell, c1, P_ROW)
    mcon(cell, c2, P_ROW)
    m1_bar(cell, 48, c1, P_ROW)

    node, inn = transmission_gate(cell, 62, T_ON, T_ONB)
    mcon(cell, node, P_ROW)
    mcon(cell, inn, T_INN)

    # Cc2 pulldown right of the inn gate, where a long channel has room too
    down = chain_switch(cell, "n", 64, CC_PULLDOWN, T_ONB, side=1)
    via(cell, 64, P_ROW)
    stack(cell, 64, N_ROW)
    top_pin(cell, top, "c2f", 64, N_ROW)
    m1_bar(cell, c2, 64, P_ROW)

    top_pin(cell, top, "vdd", 72, VDD_Y)
    via(cell, 72, VDD_Y)

    bottom_pin(cell, bottom, "pf", 28, T_ON)
    bottom_pin(cell, bottom, "pfb", 32, T_ONB)
    m1_bar(cell, hold.gate, 62, T_ON)
    m1_bar(cell, BYPASS_LOGIC_X, down, T_ONB)
    return inp, inn


# rising branch group, slots 27 to 32

def rising_group(cell, top, bottom, x=RISING_X):
    top_pin(cell, top, "vdd", x, VDD_Y)
    via(cell, x, VDD_Y)

    # Cc precharge and sharing
    down = chain_switch(cell, "n", x + 12, CC_PULLDOWN, T_ONB)
    stack(cell, x + 12, N_ROW)
    top_pin(cell, top, "c2r", x + 12, N_ROW)
    c2, c1 = transmission_gate(cell, x + 18, T_ON, T_ONB)
    mcon(cell, c2, N_ROW)
    m1_bar(cell, x + 12, c2, N_ROW)

    chain_switch(cell, "p", x + 24, CC_PULLUP, T_ON)
    stack(cell, x + 24, P_ROW)
    top_pin(cell, top, "c1r", x + 24, P_ROW)
    node, inn = transmission_gate(cell, x + 26, T_ON, T_ONB)
    mcon(cell, c1, P_ROW)
    mcon(cell, node, P_ROW)
    m1_bar(cell, c1, node, P_ROW)
    mcon(cell, inn, T_INN)

    # Cd precharge and comparator input
    chain_switch(cell, "n", x + 36, CD_PULLDOWN, T_ONB)
    stack(cell, x + 36, N_ROW)
    top_pin(cell, top, "nr", x + 36, N_ROW)
    node, inp = transmission_gate(cell, x + 38, T_ON, T_ONB)
    mcon(cell, node, N_ROW)
    m1_bar(cell, x + 36, node, N_ROW)
    mcon(cell, inp, T_INP)

    # Rd switch and hold share the prb gate
    rd = switch(cell, "p", x + 48, 1.0, 0.5, T_ONB)
    hold = mos(cell, "n", rd.gate, 0.42, 0.5)
    gate(cell, hold, T_ONB, pad=False)
    tie(cell, hold, hold.left)
    stack(cell, x + 48, P_ROW)
    stack(cell, x + 48, N_ROW)
    top_pin(cell, top, "rtop", x + 48, N_ROW)

    top_pin(cell, top, "vss", x + 60, VSS_Y)
    via(cell, x + 60, VSS_Y)
    pr_end = rising_bypass(cell, top, bottom, STRIP_WIDTH - BYPASS_LOGIC_X)

    bottom_pin(cell, bottom, "pr", x + 30, T_ON)
    bottom_pin(cell, bottom, "prb", x + 42, T_ONB)
    m1_bar(cell, x + 18, pr_end, T_ON)
    m1_bar(cell, down, rd.gate, T_ONB)
    return inp, inn


# bank gate drivers, bit k at slots 7 + 2k (falling) and 8 + 2k (rising); the plate
# switches sit under their plates in the array

def falling_bit(cell, bit, x, top):
    drive = inverter(cell, x - 3, BAND_N, metal=True)
    li_bar(cell, drive, x, BAND_P)
    stack(cell, x, BAND_P)
    top_pin(cell, top, "gf%d" % bit, x, BAND_P)


def rising_bit(cell, bit, x, top):
    buffer = inverter(cell, x - 6, BAND_N, metal=True)
    drive = inverter(cell, x - 3, BAND_P)
    li_bar(cell, buffer, x - 3, BAND_P)
    li_bar(cell, drive, x, BAND_P)
    stack(cell, x, BAND_P)
    top_pin(cell, top, "gr%d" % bit, x, BAND_P)


def draw_periphery(cell):
    """Draws the strip; returns top pin x centres by net and bottom pin boxes (dbu) by net."""
    top, bottom = {}, {}
    rows(cell)
    falling_inp, falling_inn = falling_group(cell, top, bottom)
    rising_inp, rising_inn = rising_group(cell, top, bottom)

    for bit in BANK:
        x = 84 + 24 * bit
        falling_bit(cell, bit, x, top)
        rising_bit(cell, bit, x + 12, top)
        # bk feeds both slices along the lower band
        m1_bar(cell, x - 3, x + 6, BAND_N)
        bottom_pin(cell, bottom, "b%d" % bit, x + 3, BAND_N)

    # comparator inputs run the whole strip
    bottom_pin(cell, bottom, "inp", 40, T_INP)
    bottom_pin(cell, bottom, "inn", 44, T_INN)
    m1_bar(cell, min(falling_inp, 40), rising_inp, T_INP)
    m1_bar(cell, min(falling_inn, 44), rising_inn, T_INN)
    return top, bottom


# array grid, um
PITCH = 12.0
COLUMNS = 34
ROWS = 8
PLATE = 9.65     # 16-unit plate
CC1 = 9.62       # Cc1 plate, see the threshold networks in the branch schematic
BIG = 10.5       # big bank plate, grown to the right and up in its site
UNIT = 2.5
HALF = 1.74
EIGHT = 7.33

# Data columns between the dummy columns, left to right. F and R are Cd columns of the falling
# and rising branches in a common-centroid order, f and r hold their Cc1/Cc2 plates.
ORDER = "FRRFFRRFFRRFFR" + "frrf" + "RFFRRFFRRFFRRF"

# bank bits, in plates of their own size
BANK = {0: ("half", 1), 1: ("unit", 1), 2: ("unit", 2), 3: ("unit", 4), 4: ("eight", 1),
        5: ("big", 1), 6: ("big", 2), 7: ("big", 4), 8: ("big", 8), 9: ("big", 16)}
FIXED_PLATES = 4

# Most of the fixed part of Cd is one tall plate over a column pair and the six inner rows,
# twice a branch. The MIM's dimension offset moves a 16-unit plate 3.9% between the high and
# low cap corners beyond its area term, and a tall plate 1.2%, which narrows the spread of Cd
# that the bank has to cover. Left columns of each branch's pairs, point-symmetric.
TALL = {"F": (4, 28), "R": (6, 26)}
TALL_WIDTH = PITCH + PLATE
TALL_HEIGHT = (ROWS - 3) * PITCH + PLATE
CC_PLATES = 5

# met2 bus slots under each column, x offsets from the column's left edge
SLOTS = [2.2 + 1.2 * slot for slot in range(6)]

# Magic keeps a plate 1.34 from any other plate's met3 (capm.11). A big plate reaches within
# 0.9 of the tab of the site above, so that site is lifted by the difference.
CAPM_MET3 = 1.34
TAB_BOTTOM = 0.805


# Rd strings

# Body lengths are the 66/13 marker between the heads, which is exactly the l
# that Magic extracts (it takes 0.08 of each end into the head, then adds 0.16).
# They give Rd of 6.98 Mohm at tt, 27 C with the xhigh to high_po body ratio of 1 to 4.8,
# counting the head resistance that the model gives every piece.
HIGH_LENGTH = 394.66
XHIGH_LENGTH = 381.53
HIGH_WIDTH = 0.69
XHIGH_WIDTH = 0.69
HIGH_PIECES = 31

# head and line geometry (um)
HEAD = 2.08
HEAD_LI = 2.16
LICON_INSET = 0.08
LICON_WIDTH = 0.19
MCON = 0.17
MCON_PITCH = 0.36
HIGH_PITCH = 1.34
XHIGH_PITCH = 1.5
RAIL = 0.5
STRIP = 0.7

# F heads stick out at the left end and R heads at the right end, so each
# string's U-turn there clears the other string's heads by 0.34.
STAGGER = 2.5

HIGH_BOTTOM = 2.0
GROUP_GAP = 1.65
JOG = (0.6, 0.45)


def draw_line(cell, left, bottom, length, width):
    """One resistor segment with body length `length` and its two heads, poly from `left`."""
    right = left + length + 2 * HEAD
    top = bottom + width
    middle = bottom + width / 2
    rect(cell, "poly", left, bottom, right, top)
    rect(cell, "poly_res", left + HEAD, bottom, right - HEAD, top)
    for start in (left + LICON_INSET, right - HEAD):
        rect(cell, "licon", start, middle - LICON_WIDTH / 2,
            start + HEAD - LICON_INSET, middle + LICON_WIDTH / 2)
    rect(cell, "li", left, bottom, left + HEAD_LI, top)
    rect(cell, "li", right - HEAD_LI, bottom, right, top)
    return right


def draw_pin(cell, head_left, bottom, width, edge):
    """Met1 from a head out to the cell edge at x = `edge`, with mcons on the head."""
    middle = bottom + width / 2
    for step in range(5):
        x = head_left + 0.2 + step * MCON_PITCH
        rect(cell, "mcon", x, middle - MCON / 2, x + MCON, middle + MCON / 2)
    pin = db.DBox(min(edge, head_left), bottom, max(edge, head_left + HEAD_LI), bottom + width)
    cell.shapes(cell.layout().layer(*LAYERS["met1"])).insert(pin)
    return pin


def draw_rd_strings(cell, origin_x, origin_y):
    """Both Rd strings with their dummies, lower left corner at the origin. Returns {net: DBox}.

    The origin must lie on the 5 nm grid.
    """
    x0, y0 = origin_x, origin_y
    high_span = HIGH_LENGTH + 2 * HEAD
    xhigh_span = XHIGH_LENGTH + 2 * HEAD

    # x positions of the poly lines
    high_f = x0 + RAIL + 0.5
    high_r = high_f + STAGGER
    xhigh_f = high_f + snap((high_span - xhigh_span) / 2)
    xhigh_r = xhigh_f + STAGGER
    width = RAIL + 0.5 + high_span + STAGGER + 0.5 + RAIL
    x_end = x0 + width

    # y positions, bottom up: D F15 R15 ... F1 R1 D, then D Fx Rx D
    high_y = [y0 + HIGH_BOTTOM + i * HIGH_PITCH for i in range(2 * HIGH_PIECES + 2)]
    xhigh_bottom = high_y[-1] + HIGH_WIDTH + GROUP_GAP
    xhigh_y = [xhigh_bottom + j * XHIGH_PITCH for j in range(4)]
    top = xhigh_y[-1] + XHIGH_WIDTH
    jog_bottom = high_y[-1] + HIGH_WIDTH + JOG[0]
    jog_top = jog_bottom + JOG[1]
    f_high = {HIGH_PIECES + 1 - k: high_y[2 * k - 1] for k in range(1, HIGH_PIECES + 1)}
    r_high = {HIGH_PIECES + 1 - k: high_y[2 * k] for k in range(1, HIGH_PIECES + 1)}

    # resistor lines
    for k in range(1, HIGH_PIECES + 1):
        draw_line(cell, high_f, f_high[k], HIGH_LENGTH, HIGH_WIDTH)
        draw_line(cell, high_r, r_high[k], HIGH_LENGTH, HIGH_WIDTH)
    draw_line(cell, xhigh_f, xhigh_y[1], XHIGH_LENGTH, XHIGH_WIDTH)
    draw_line(cell, xhigh_r, xhigh_y[2], XHIGH_LENGTH, XHIGH_WIDTH)

    # Dummies put their heads in the outer column at both ends, so their bodies are
    # STAGGER longer, and the links cross them over the body and never at a head.
    dummies = [(high_f, high_y[0], HIGH_LENGTH, HIGH_WIDTH),
               (high_f, high_y[-1], HIGH_LENGTH, HIGH_WIDTH),
               (xhigh_f, xhigh_y[0], XHIGH_LENGTH, XHIGH_WIDTH),
               (xhigh_f, xhigh_y[-1], XHIGH_LENGTH, XHIGH_WIDTH)]
    for left, bottom, length, line_width in dummies:
        right = draw_line(cell, left, bottom, length + STAGGER, line_width)
        rect(cell, "li", x0 + RAIL / 2, bottom, left + HEAD_LI, bottom + line_width)
        rect(cell, "li", right - HEAD_LI, bottom, x_end - RAIL / 2, bottom + line_width)

    # U-turns in li
    f_left = (high_f, high_f + HEAD_LI)
    f_right = (high_f + high_span - HEAD_LI, high_f + high_span)
    r_left = (high_r, high_r + HEAD_LI)
    r_right = (high_r + high_span - HEAD_LI, high_r + high_span)
    for k in range(1, HIGH_PIECES):
        f_end = f_left if k % 2 else f_right
        r_end = r_right if k % 2 else r_left
        rect(cell, "li", f_end[0], f_high[k + 1], f_end[1], f_high[k] + HIGH_WIDTH)
        rect(cell, "li", r_end[0], r_high[k + 1], r_end[1], r_high[k] + HIGH_WIDTH)

    # links from the xhigh lines down to the first high_po lines, with a jog in the group gap
    xhigh_f_right = xhigh_f + xhigh_span
    rect(cell, "li", xhigh_f_right - HEAD_LI, jog_bottom, xhigh_f_right, xhigh_y[1] + XHIGH_WIDTH)
    rect(cell, "li", xhigh_f_right - HEAD_LI, jog_bottom, f_right[1], jog_top)
    rect(cell, "li", f_right[0], f_high[1], f_right[1], jog_top)
    rect(cell, "li", xhigh_r, jog_bottom, xhigh_r + HEAD_LI, xhigh_y[2] + XHIGH_WIDTH)
    rect(cell, "li", r_left[0], jog_bottom, xhigh_r + HEAD_LI, jog_top)
    rect(cell, "li", r_left[0], r_high[1], r_left[1], jog_top)

    # vss rails and the strip that joins them
    rect(cell, "li", x0, y0, x0 + RAIL, top)
    rect(cell, "li", x_end - RAIL, y0, x_end, top)
    rect(cell, "li", x0, y0, x_end, y0 + STRIP)

    # implants: one RPM over the high_po group, one URPM over the xhigh group
    poly_right = high_f + high_span + STAGGER
    rect(cell, "rpm", high_f - 0.2, high_y[0] - 0.2, poly_right + 0.2,
        high_y[-1] + HIGH_WIDTH + 0.2)
    rect(cell, "urpm", xhigh_f - 0.2, xhigh_y[0] - 0.2, xhigh_r + xhigh_span + 0.2, top + 0.2)
    rect(cell, "psdm", high_f - 0.11, high_y[0] - 0.11, poly_right + 0.11, top + 0.11)
    rect(cell, "npc", high_f - 0.095, high_y[0] - 0.095, poly_right + 0.095, top + 0.095)

    # pins; each string ends at its junction with the extension
    pins = {
        "nf": draw_pin(cell, xhigh_f, xhigh_y[1], XHIGH_WIDTH, x0),
        "fj": draw_pin(cell, high_f, f_high[HIGH_PIECES], HIGH_WIDTH, x0),
        "nr": draw_pin(cell, xhigh_r + xhigh_span - HEAD_LI, xhigh_y[2], XHIGH_WIDTH, x_end),
        "rj": draw_pin(cell, r_right[0], r_high[HIGH_PIECES], HIGH_WIDTH, x_end),
    }
    for step in range(5):
        x = x0 + 0.2 + step * MCON_PITCH
        rect(cell, "mcon", x, y0 + 0.265, x + MCON, y0 + 0.435)
    pins["vss"] = db.DBox(x0, y0 + 0.2, x0 + 2.0, y0 + STRIP - 0.2)
    cell.shapes(cell.layout().layer(*LAYERS["met1"])).insert(pins["vss"])
    return pins


# 1 kHz extensions: one block of vertical lines on each side of the array, mirror images
# about its centre line, each with three groups of each branch, F and R lines alternating

EXT_LENGTH = 205.8
EXT_WIDTH = 0.35
EXT_HIGH_LINES = 35
EXT_GROUPS = 3
EXT_PITCH = 0.9
EXT_GAP = 12.5          # array edge to the centre of the first line

# rpm and urpm enclose their poly by 0.2 and are kept 0.84 apart where they meet
IMPLANT_ENCLOSURE = 0.2
IMPLANT_SPACE = 0.84

# the block's low end, with its li ring, sits on the strip's bottom edge
EXT_BOTTOM = BOTTOM + 0.17 + RAIL

# met4 from one block to the other, narrow because it hangs on the middle of the extension
CROSSING_WIDTH = 0.4


def ext_chain_lines():
    return EXT_GROUPS * (EXT_HIGH_LINES + 1)


def ext_lines():
    """[(chain, index)] from the array side out; chain None marks a dummy."""
    count = ext_chain_lines()
    lines = [(None, 0)]
    for index in range(count):
        lines += [("F", index), ("R", index)]
    return lines + [(None, 1)]


def ext_kinds(lines):
    kinds = ["xhigh" if chain and index % (EXT_HIGH_LINES + 1) == 0 else "high" for chain, index in lines]
    kinds[0], kinds[-1] = kinds[1], kinds[-2]
    return kinds


def ext_centres(kinds):
    """Line centres across the block; where the implant changes, the gap opens to fit both."""
    wide = 2 * IMPLANT_ENCLOSURE + IMPLANT_SPACE + EXT_WIDTH
    centres = [0.0]
    for before, after in zip(kinds, kinds[1:]):
        centres.append(snap(centres[-1] + (EXT_PITCH if before == after else max(EXT_PITCH, wide))))
    return centres


def ext_heads():
    """Head li spans along the line, [chain][end], end 0 at the low end."""
    span = EXT_LENGTH + 2 * HEAD
    return {"F": [(STAGGER, STAGGER + HEAD_LI), (STAGGER + span - HEAD_LI, STAGGER + span)],
            "R": [(0.0, HEAD_LI), (span - HEAD_LI, span)]}


def draw_ext_block(cell, entries):
    """One block in its own frame: lines along x, the array side at y = 0. `entries` gives the
    end (0 low, 1 high) where each chain comes in. Returns {(chain, 'in' | 'out'): head DBox}."""
    lines = ext_lines()
    kinds = ext_kinds(lines)
    centres = ext_centres(kinds)
    heads = ext_heads()
    span = EXT_LENGTH + 2 * HEAD
    length = STAGGER + span
    half = EXT_WIDTH / 2
    count = ext_chain_lines()

    # lines; a dummy reaches from the low R heads to the high F heads
    places = {}
    for (chain, index), centre in zip(lines, centres):
        bottom = centre - half
        if chain is None:
            draw_line(cell, 0.0, bottom, EXT_LENGTH + STAGGER, EXT_WIDTH)
            rect(cell, "li", -0.17 - RAIL, bottom, HEAD_LI, bottom + EXT_WIDTH)
            rect(cell, "li", length - HEAD_LI, bottom, length + 0.17 + RAIL, bottom + EXT_WIDTH)
            continue
        draw_line(cell, heads[chain][0][0], bottom, EXT_LENGTH, EXT_WIDTH)
        places[chain, index] = bottom

    # U-turns, alternating ends from where the chain comes in
    pins = {}
    for chain, entry in entries.items():
        for index in range(count - 1):
            end = 1 - entry if index % 2 == 0 else entry
            x1, x2 = heads[chain][end]
            rect(cell, "li", x1, places[chain, index], x2, places[chain, index + 1] + EXT_WIDTH)
        exit_end = 1 - entry if (count - 1) % 2 == 0 else entry
        for side, index, end in (("in", 0, entry), ("out", count - 1, exit_end)):
            head = heads[chain][end][0]
            pins[chain, side] = draw_pin(cell, head, places[chain, index], EXT_WIDTH, head)

    # li ring for the dummies
    low, high = centres[0] - half - 0.17, centres[-1] + half + 0.17
    rect(cell, "li", -0.17 - RAIL, low - RAIL, length + 0.17 + RAIL, low)
    rect(cell, "li", -0.17 - RAIL, high, length + 0.17 + RAIL, high + RAIL)
    rect(cell, "li", -0.17 - RAIL, low - RAIL, -0.17, high + RAIL)
    rect(cell, "li", length + 0.17, low - RAIL, length + 0.17 + RAIL, high + RAIL)

    # implants, one RPM or URPM for each run of one kind
    start = 0
    for stop in range(1, len(kinds) + 1):
        if stop < len(kinds) and kinds[stop] == kinds[start]:
            continue
        layer = "urpm" if kinds[start] == "xhigh" else "rpm"
        rect(cell, layer, -IMPLANT_ENCLOSURE, centres[start] - half - IMPLANT_ENCLOSURE,
             length + IMPLANT_ENCLOSURE, centres[stop - 1] + half + IMPLANT_ENCLOSURE)
        start = stop
    rect(cell, "psdm", -0.11, centres[0] - half - 0.11, length + 0.11, centres[-1] + half + 0.11)
    rect(cell, "npc", -0.095, centres[0] - half - 0.095, length + 0.095, centres[-1] + half + 0.095)
    return pins


def ext_ring_x(side):
    """Global x of the middle of a block's inner ring rail."""
    offset = EXT_WIDTH / 2 + 0.17 + RAIL / 2
    return -EXT_GAP + offset if side == "left" else PITCH * COLUMNS + EXT_GAP - offset


def draw_extensions(cell):
    """Both blocks as subcells; returns {side: {(chain, 'in' | 'out'): global head DBox}}.

    F runs fj, left block, right block, fend and R runs rj, right block, left block, rtop,
    each from the array side out. The ends that meet the strip are at the low end, so with an
    odd number of lines per block the crossing from one block to the other is at the top.
    """
    layout = cell.layout()
    crossing = 0 if ext_chain_lines() % 2 == 0 else 1
    entries = {"left": {"F": 0, "R": crossing}, "right": {"F": crossing, "R": 0}}
    blocks = {}
    for side in ("left", "right"):
        block = layout.create_cell(f"rd_extension_{side}")
        pins = draw_ext_block(block, entries[side])
        x = -EXT_GAP if side == "left" else PITCH * COLUMNS + EXT_GAP
        trans = db.DTrans(1, side == "right", x, EXT_BOTTOM)
        cell.insert(db.DCellInstArray(block.cell_index(), trans))
        blocks[side] = {key: trans * box for key, box in pins.items()}
    return blocks


def ext_top():
    return EXT_BOTTOM + STAGGER + EXT_LENGTH + 2 * HEAD + 0.17 + RAIL


def crossing_tracks(top):
    """y of the met4 tracks that carry F and R from one block to the other."""
    if ext_chain_lines() % 2 == 0:
        # over the strip's rails, where nothing below them switches
        return {"F": VDD_Y, "R": VSS_Y}
    return {"R": top + 1.0, "F": top + 3.0}


def draw_crossings(cell, blocks, top):
    """met4 from the out pin of a chain's first block to the in pin of its second one."""
    tracks = crossing_tracks(top)
    for chain, first, second in (("F", "left", "right"), ("R", "right", "left")):
        y = tracks[chain]
        ends = []
        for side, key in ((first, "out"), (second, "in")):
            box = blocks[side][chain, key]
            x = box.center().x
            rect(cell, "met1", box.left, min(box.bottom, y - 0.3), box.right, max(box.top, y + 0.3))
            via(cell, x, y)
            via_up(cell, x, y)
            ends.append(x)
        rect(cell, "met4", min(ends) - 0.3, y - CROSSING_WIDTH / 2, max(ends) + 0.3, y + CROSSING_WIDTH / 2)


def draw_ext_ends(cell, blocks, lines):
    """met2 from the junction and rail-end pins up to their bus-bar lines; returns {net: x}."""
    ends = {"fj": ("left", "F", "in"), "rtop": ("left", "R", "out"),
            "rj": ("right", "R", "in"), "fend": ("right", "F", "out")}
    spans = {}
    for net, (side, chain, key) in ends.items():
        box = blocks[side][chain, key]
        x, y = box.center().x, box.center().y
        via(cell, x, y)
        rect(cell, "met2", x - 0.2, y, x + 0.2, lines[net] + 0.25)
        square(cell, "via2", x, lines[net], 0.2)
        spans[net] = x

    # the dummies' li rings tie to vss at the inner rails
    for side in ("left", "right"):
        x = ext_ring_x(side)
        stack(cell, x, lines["vss"])
        square(cell, "met2", x, lines["vss"], 0.4)
        square(cell, "via2", x, lines["vss"], 0.2)
    return spans


# site assignment

def branch_sites(kind):
    """{(column, row): group} for the Cd columns of one branch, point-symmetric about the array centre."""
    tall = {column + offset for column in TALL[kind] for offset in (0, 1)}
    columns = [index + 1 for index, letter in enumerate(ORDER) if letter == kind and index + 1 not in tall]
    rows = range(1, ROWS - 1)
    centre_x, centre_y = (COLUMNS - 1) / 2, (ROWS - 1) / 2
    pairs = []
    for column, row in itertools.product(columns, rows):
        twin = (COLUMNS - 1 - column, ROWS - 1 - row)
        if (column, row) < twin:
            pairs.append(((column, row), twin))
    pairs.sort(key=lambda pair: (math.hypot(pair[0][0] - centre_x, pair[0][1] - centre_y), pair[0]))

    # small bits nearest the centre, a lone plate paired with a spare, the two least
    # significant bits paired with each other
    order = [(0, 1), (2, 2), (3, 3), (3, 3), (4, "spare"), (5, "spare"), (6, 6), (7, 7), (7, 7)]
    groups = [(f"b{a}", f"b{b}" if b != "spare" else "spare") for a, b in order]

    # larger bits and the fixed part spread evenly over the rest, spares outermost
    share = {"b8": 4, "b9": 8, "fixed": FIXED_PLATES // 2}
    taken = dict.fromkeys(share, 0)
    total = sum(share.values())
    for step in range(total):
        name = max(share, key=lambda group: (share[group] * (step + 1) / total - taken[group], group))
        taken[name] += 1
        groups.append((name, name))
    groups += [("spare", "spare")] * (len(pairs) - len(groups))

    sites = {}
    for (first, second), (one, other) in zip(pairs, groups):
        sites[first], sites[second] = one, other
    return sites


def threshold_sites(kind):
    """{(column, row): 'cc1' | 'cc2' | 'spare'} with Cc1 and Cc2 centroids as close as the grid allows."""
    columns = [index + 1 for index, letter in enumerate(ORDER) if letter == kind]
    places = [(column, row) for column in columns for row in range(1, ROWS - 1)]
    best = None
    for spares in itertools.combinations(range(len(places)), 2):
        rest = [index for index in range(len(places)) if index not in spares]
        for first in itertools.combinations(rest, CC_PLATES):
            second = [index for index in rest if index not in first]
            centre = [sum(places[i][axis] for i in group) / CC_PLATES for group in (first, second) for axis in (0, 1)]
            spread = math.hypot(centre[0] - centre[2], centre[1] - centre[3])
            edge = sum(min(places[i][1] - 1, ROWS - 2 - places[i][1]) for i in spares)
            key = (round(spread, 6), edge, spares, first)
            if best is None or key < best[0]:
                best = (key, spares, first)
    _, spares, first = best
    return {place: "spare" if index in spares else "cc1" if index in first else "cc2"
            for index, place in enumerate(places)}


def column_rail(column):
    """The rail of a column's dummies and fixed plates: vdd for falling and ring columns."""
    return "vdd" if column in (0, COLUMNS - 1) or ORDER[column - 1] in "Ff" else "vss"


def assignment():
    """{(column, row): (bottom net, top net, size)} for every site; top None marks a dummy tied to bottom."""
    sites = {}
    for column, row in itertools.product(range(COLUMNS), range(ROWS)):
        sites[column, row] = (column_rail(column), None, "plate")
    for kind, rail, node in (("F", "vdd", "nf"), ("R", "vss", "nr")):
        prefix = "pf" if kind == "F" else "pr"
        for place, group in branch_sites(kind).items():
            if group == "fixed":
                sites[place] = (rail, node, "plate")
            elif group == "spare":
                sites[place] = (rail, None, "plate")
            else:
                bit = int(group[1:])
                sites[place] = (f"{prefix}{bit}", node, BANK[bit][0])
        for column in TALL[kind]:
            for offset, row in itertools.product((0, 1), range(1, ROWS - 1)):
                sites[column + offset, row] = (rail, node, "covered")
            sites[column, 1] = (rail, node, "tall")
    for kind, rail, suffix in (("f", "vdd", "f"), ("r", "vss", "r")):
        for place, group in threshold_sites(kind).items():
            size = "cc1" if group == "cc1" else "plate"
            sites[place] = (rail, None, "plate") if group == "spare" else (f"c{group[2]}{suffix}", rail, size)
    return sites


def check_counts(sites):
    counts = {}
    for bottom, top, size in sites.values():
        if top:
            counts[bottom, size] = counts.get((bottom, size), 0) + 1
    for prefix in ("pf", "pr"):
        for bit, (size, plates) in BANK.items():
            assert counts.get((f"{prefix}{bit}", size)) == plates, (prefix, bit, counts.get((f"{prefix}{bit}", size)))
    assert counts[("vdd", "plate")] == FIXED_PLATES and counts[("vss", "plate")] == FIXED_PLATES
    assert counts[("vdd", "tall")] == len(TALL["F"]) and counts[("vss", "tall")] == len(TALL["R"])
    for net, size in (("c1f", "cc1"), ("c2f", "plate"), ("c1r", "cc1"), ("c2r", "plate")):
        assert counts[(net, size)] == CC_PLATES, net



# array drawing

# A spine stays off the big plate to its left, and a dummy's met4 keeps the 0.4 that wide met4
# needs from the spine, so its two via3 sit a little further in.
SPINE = (-0.3, 0.9)
DUMMY_MET4 = 1.3
DUMMY_VIA3_INSET = 0.2
STRAPS = {"nf": 2, "vdd": 3, "vss": 4, "nr": 5}   # met5 strap row of each top-plate net
STRAP_WIDTH = 3.2
LINE_PITCH = 1.0
LINE_WIDTH = 0.5

LINES = ["vdd", "vss", "c1f", "c2f", "c1r", "c2r", *(f"gf{bit}" for bit in BANK),
         *(f"gr{bit}" for bit in BANK), "nf", "fj", "fend", "nr", "rj", "rtop"]
LINE_BASE = 2.0
ARRAY_Y = LINE_BASE + LINE_PITCH * len(LINES) + 1.0


def site_origin(column, row, lift=0.0):
    return PITCH * column, ARRAY_Y + PITCH * row + lift


def capm_box(column, row, size, lift=0.0):
    x0, y0 = site_origin(column, row, lift)
    if size == "tall":
        return x0 + 1.175, y0 + 1.405, x0 + 1.175 + TALL_WIDTH, y0 + 1.405 + TALL_HEIGHT
    side = {"plate": PLATE, "cc1": CC1, "big": BIG, "unit": UNIT, "half": HALF, "eight": EIGHT}[size]
    return x0 + 1.175, y0 + 1.405, x0 + 1.175 + side, y0 + 1.405 + side


def plate_lifts(sites):
    """{(column, row): lift} so that every tab clears the plate below it by CAPM_MET3."""
    lifts = {}
    for column in range(COLUMNS):
        ceiling = None
        for row in range(ROWS):
            size = sites[column, row][2]
            if size == "covered":
                lifts[column, row] = 0.0
                tall = column if sites[column, 1][2] == "tall" else column - 1
                ceiling = capm_box(tall, 1, "tall", lifts[tall, 1])[3]
                continue
            floor = site_origin(column, row)[1] + TAB_BOTTOM
            lift = 0.0 if ceiling is None else max(0.0, snap(ceiling + CAPM_MET3 - floor))
            lifts[column, row] = lift
            ceiling = capm_box(column, row, size, lift)[3]
    return lifts


def bank_gate(bottom):
    """Gate line of a bank plate's own switch (pf3 -> gf3), or None for any other site."""
    return "g" + bottom[1:] if bottom[:2] in ("pf", "pr") else None


def column_buses(sites):
    """{column: [nets]} in slot order: the column's rail, then gate lines and Cc plates."""
    buses = {}
    for (column, row), (bottom, top, size) in sorted(sites.items()):
        nets = buses.setdefault(column, [sites[column, 0][0]])
        net = bank_gate(bottom) or bottom
        if net not in nets:
            nets.append(net)
    for column, nets in buses.items():
        assert len(nets) <= len(SLOTS), (column, nets)
    return buses


def top_net(sites, column):
    tops = {top for (place_column, row), (bottom, top, size) in sites.items()
            if place_column == column and 0 < row < ROWS - 1 and top}
    assert len(tops) == 1, (column, tops)
    return tops.pop()


def plate_switch(cell, x0, y0, kind, gate_x, rail_x):
    """One W=0.42 L=0.5 switch under the tab of its plate: drain up to the plate, source
    and well tap to the column rail, gate to its gate line."""
    x, well = x0 + 1.5, "nsdm" if kind == "p" else "psdm"
    rect(cell, "diff", x - 0.21, y0 + 0.075, x + 0.21, y0 + 1.145)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - 0.335, y0 - 0.05, x + 0.335, y0 + 1.27)
    rect(cell, "poly", x - 0.34, y0 + 0.36, x0 + gate_x + 0.165, y0 + 0.86)

    # drain, stacked up to the tab
    square(cell, "licon", x, y0 + 1.0, 0.17)
    rect(cell, "li", x - 0.085, y0 + 0.835, x + 0.085, y0 + 1.165)
    mcon(cell, x, y0 + 1.0)
    via(cell, x, y0 + 1.0)
    square(cell, "met2", x, y0 + 1.0, 0.4)
    square(cell, "via2", x, y0 + 1.0, 0.2)

    # gate contact on its line
    square(cell, "licon", x0 + gate_x, y0 + 0.61, 0.17)
    square(cell, "npc", x0 + gate_x, y0 + 0.61, 0.37)
    rect(cell, "li", x0 + gate_x - 0.085, y0 + 0.445, x0 + gate_x + 0.085, y0 + 0.775)
    mcon(cell, x0 + gate_x, y0 + 0.61)
    via(cell, x0 + gate_x, y0 + 0.61)

    # Source and tap to the rail, with the tap beside the device: nothing of the switch may
    # reach under the plate below, which can be a big one (capm.10).
    tap_x, rail_y = x0 + 0.6, y0 + 0.22
    square(cell, "licon", x, rail_y, 0.17)
    rect(cell, "li", x - 0.085, rail_y - 0.085, x + 0.085, y0 + 0.385)
    rect(cell, "tap", tap_x - 0.145, rail_y - 0.205, tap_x + 0.145, rail_y + 0.205)
    rect(cell, well, tap_x - 0.27, rail_y - 0.33, tap_x + 0.27, rail_y + 0.33)
    square(cell, "licon", tap_x, rail_y, 0.17)
    rect(cell, "li", tap_x - 0.165, rail_y - 0.085, x0 + rail_x + 0.085, rail_y + 0.085)
    mcon(cell, x0 + rail_x, rail_y)
    via(cell, x0 + rail_x, rail_y)
    if kind == "p":
        rect(cell, "nwell", x0 + 0.275, rail_y - 0.385, x0 + 1.89, y0 + 1.325)


def draw_site(cell, column, row, bottom, top, size, slots, lift):
    if size == "covered":
        return
    x0, y0 = site_origin(column, row, lift)
    cx0, cy0, cx1, cy1 = capm_box(column, row, size, lift)
    gate = bank_gate(bottom)
    via_x = 1.5 if gate else slots[bottom]
    rect(cell, "capm", cx0, cy0, cx1, cy1)
    rect(cell, "met3", cx0 - 0.14, cy0 - 0.14, cx1 + 0.14, cy1 + 0.14)
    rect(cell, "met3", min(cx0 - 0.14, x0 + via_x - 0.185), y0 + TAB_BOTTOM, max(cx1 + 0.14, x0 + via_x + 0.185), cy0)

    # Two via3 at the left edge of the top plate, reached by a short met4 arm. Magic counts
    # met4 over capm as met4-to-met3 overlap on top of the MIM device, so a full via field
    # would add about 9 fF to every 16-unit plate and 1.7 fF to a unit plate.
    if size == "tall":
        middles = [y0 + 1.405 + PLATE / 2 + PITCH * step for step in range(ROWS - 2)]
    else:
        middles = [(cy0 + cy1) / 2]
    inset = 0.14 if top else DUMMY_VIA3_INSET
    for middle, offset in itertools.product(middles, (-0.3, 0.1)):
        rect(cell, "via3", cx0 + inset, middle + offset, cx0 + inset + 0.2, middle + offset + 0.2)

    # bottom plate: its own switch on a bank plate, else the column bus
    if gate:
        plate_switch(cell, x0, y0, "p" if bottom[1] == "f" else "n", slots[gate], slots[column_rail(column)])
    else:
        rect(cell, "via2", x0 + via_x - 0.1, y0 + 0.905, x0 + via_x + 0.1, y0 + 1.105)
    if top:
        for middle in middles:
            rect(cell, "met4", x0 + SPINE[0], middle - 0.365, cx0 + 0.405, middle + 0.365)
        return

    # dummy: both plates on the bottom net
    rect(cell, "met4", x0 + DUMMY_MET4, y0 + 0.805, x0 + 10.965, y0 + 11.195)
    for x in (2.5, 8.5):
        rect(cell, "via3", x0 + x, y0 + 0.905, x0 + x + 0.2, y0 + 1.105)


def draw_array(cell, sites, lines, lifts):
    """The MIM array and its met2 buses down to the bus-bar lines; returns the spine x of each top net."""
    buses = column_buses(sites)
    for (column, row), (bottom, top, size) in sites.items():
        slots = dict(zip(buses[column], SLOTS))
        draw_site(cell, column, row, bottom, top, size, slots, lifts[column, row])

    for column, nets in buses.items():
        x0, _ = site_origin(column, 0)
        for net, slot in zip(nets, SLOTS):
            rows = [row for row in range(ROWS) if net in (sites[column, row][0], bank_gate(sites[column, row][0]))]
            top_y = site_origin(column, max(rows), lifts[column, max(rows)])[1] + 1.205
            rect(cell, "met2", x0 + slot - 0.2, lines[net] - 0.25, x0 + slot + 0.2, top_y)
            rect(cell, "via2", x0 + slot - 0.1, lines[net] - 0.1, x0 + slot + 0.1, lines[net] + 0.1)

    spines = {}
    for column in range(1, COLUMNS - 1):
        # a tall plate's right column, or a column of spares, has no plate of its own to join
        if all(sites[column, row][2] == "covered" or not sites[column, row][1] for row in range(1, ROWS - 1)):
            continue
        x0, _ = site_origin(column, 0)
        rect(cell, "met4", x0 + SPINE[0], site_origin(column, 1, lifts[column, 1])[1] + 0.805,
             x0 + SPINE[1], site_origin(column, ROWS - 2, lifts[column, ROWS - 2])[1] + 11.195)
        spines.setdefault(top_net(sites, column), []).append(x0 + sum(SPINE) / 2)
    return spines


def strap_centre(net):
    return site_origin(0, STRAPS[net])[1] + 6.0


# met4 risers beside the array, from a bus-bar line up to a strap or a string end
MARGIN = {"fj": -8.6, "nf": -6.0, "vdd": -3.2, "vss": PITCH * COLUMNS + 3.2,
          "nr": PITCH * COLUMNS + 6.0, "rj": PITCH * COLUMNS + 8.6}

# Rd strings above the array, so that the plate switches have the substrate under it
RD_X = 8.55


def draw_riser(cell, lines, net, top_y):
    x, y = MARGIN[net], lines[net]
    rect(cell, "met4", x - 0.8, y - 0.8, x + 0.8, top_y)
    cuts(cell, "via3", x - 0.6, y - 0.15, x + 0.6, y + 0.15, 0.2, 0.2)


def draw_straps(cell, lines, spines):
    """met5 straps over the array, joined to the margin risers."""
    for net, xs in spines.items():
        y, edge = strap_centre(net), MARGIN[net]
        for x in xs:
            for offset in (-0.8, 0.8):
                square(cell, "via4", x, y + offset, 0.8)
        rect(cell, "met5", min(xs + [edge]) - 0.8, y - STRAP_WIDTH / 2, max(xs + [edge]) + 0.8, y + STRAP_WIDTH / 2)
        cuts(cell, "via4", edge - 0.8, y - 1.2, edge + 0.8, y + 1.2, 0.8, 0.8)
        label(cell, "met5", net, min(xs), y)


def draw_string_ends(cell, ends):
    """met2 from each string end out to its margin riser; returns the height each riser must reach."""
    # the dummies' vss, taken from the strings' right li rail
    y, right_rail = ends["vss"].center().y, ends["nr"].right - RAIL / 2
    mcon(cell, right_rail, y)
    points = {net: (ends[net].left + 0.45, ends[net].center().y) for net in ("nf", "fj")}
    points.update({net: (ends[net].right - 1.45, ends[net].center().y) for net in ("nr", "rj")})
    points["vss"] = (right_rail, y)
    for net, (x, y) in points.items():
        via(cell, x, y)
        rect(cell, "met2", min(x, MARGIN[net]), y - 0.16, max(x, MARGIN[net]), y + 0.16)
        square(cell, "met2", MARGIN[net], y, 0.5)
        square(cell, "via2", MARGIN[net], y, 0.2)
        square(cell, "met3", MARGIN[net], y, 0.6)
        square(cell, "via3", MARGIN[net], y, 0.2)
    return {net: y + 0.4 for net, (x, y) in points.items()}


def draw_drops(cell, lines, pins):
    """met2 from each bus-bar line down to the switch strip's pins."""
    for net, xs in pins.items():
        for x in xs:
            rect(cell, "met2", x - 0.2, -0.3, x + 0.2, lines[net] + 0.25)
            rect(cell, "via2", x - 0.1, lines[net] - 0.1, x + 0.1, lines[net] + 0.1)


def draw_lines(cell, lines, spans):
    for net, xs in spans.items():
        y = lines[net]
        rect(cell, "met3", min(xs) - 0.9, y - LINE_WIDTH / 2, max(xs) + 0.9, y + LINE_WIDTH / 2)
        label(cell, "met3", net, min(xs), y)


def build(path):
    layout, cell = new_cell("core")
    sites = assignment()
    check_counts(sites)
    lifts = plate_lifts(sites)
    lines = {net: LINE_BASE + LINE_PITCH * index for index, net in enumerate(LINES)}

    pins, ports = draw_periphery(cell)
    spines = draw_array(cell, sites, lines, lifts)
    draw_straps(cell, lines, spines)
    draw_drops(cell, lines, pins)

    # the strings clear the top dummy row however far it was lifted
    rd_y = snap(max(site_origin(column, ROWS, lifts[column, ROWS - 1])[1] for column in range(COLUMNS)) + 1.0)
    tops = draw_string_ends(cell, draw_rd_strings(cell, RD_X, rd_y))
    for net in MARGIN:
        draw_riser(cell, lines, net, max(tops.get(net, 0.0), strap_centre(net) + 1.4 if net in spines else 0.0))

    blocks = draw_extensions(cell)
    ends = draw_ext_ends(cell, blocks, lines)
    draw_crossings(cell, blocks, max(cell.dbbox().top, ext_top()))

    spans = {net: list(xs) for net, xs in pins.items()}
    for column, nets in column_buses(sites).items():
        for net, slot in zip(nets, SLOTS):
            spans.setdefault(net, []).append(site_origin(column, 0)[0] + slot)
    for net, x in MARGIN.items():
        spans[net].append(x)
    for net, x in ends.items():
        spans[net].append(x)
    spans["vss"] += [ext_ring_x(side) for side in ("left", "right")]
    draw_lines(cell, lines, spans)

    # ports
    for net, box in ports.items():
        box = box.to_dtype(layout.dbu)
        label(cell, "met2", net, box.center().x, box.bottom + 0.2)
    label(cell, "met1", "vdd", 1.0, VDD_Y)
    label(cell, "met1", "vss", 1.0, VSS_Y)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
