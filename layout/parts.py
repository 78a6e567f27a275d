"""Shapes that the block layouts share: a MOS device of one or more fingers, its gate bar, a
tap bar, a poly resistor piece, a MIM plate and the contact and via stacks that join them.

Every function draws into a klayout.db cell in microns and returns the places that the
caller wires to. Nothing here places or routes: each block script decides where each device
goes and draws its own wires.
"""

from collections import namedtuple

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "poly_res": (66, 13), "urpm": (79, 20), "rpm": (86, 20), "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
          "met5": (72, 5)}

# rule figures of the kit that the shapes below keep (um)
LICON = 0.17
CONTACT_GAP = 0.055      # licon to gate
DIFF_OVER_LICON = 0.06
POLY_ENDCAP = 0.13
IMPLANT_OVER_DIFF = 0.125
WELL_OVER_PDIFF = 0.18
WELL_OVER_NTAP = 0.18
LVTN_OVER_GATE = 0.18
GATE_BAR = 0.33          # height of a gate bar that carries a contact
BAR_GAP = 0.235          # diffusion edge to the near edge of a gate bar

# res_high_po: a head of 2.0 um contact plus its enclosure at each end of the body
HEAD = 2.08
HEAD_LI = 2.16
RES_LICON = (0.19, 2.0)

class Mos(namedtuple("Mos", "kind gates contacts bottom top lengths w")):
    @property
    def middle(self):
        return (self.bottom + self.top) / 2


def rect(cell, layer, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def square(cell, layer, x, y, size):
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.shapes(cell.layout().layer(*LABELS[layer])).insert(db.DText(text, x, y))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def reach(l):
    """Gate centre to the centre of its source or drain contact column."""
    return snap(l / 2 + CONTACT_GAP + LICON / 2 + 0.005)


def contact_column(cell, x, y1, y2):
    """A column of licons between y1 and y2 (the diffusion's edges), with its li strip."""
    count = max(1, int((y2 - y1 - 2 * 0.145 + 0.17) / 0.34 + 1e-6))
    middle = (y1 + y2) / 2
    for i in range(count):
        square(cell, "licon", x, middle + (i - (count - 1) / 2) * 0.34, LICON)
    half = (count - 1) * 0.17 + 0.165
    rect(cell, "li", x - 0.085, middle - half, x + 0.085, middle + half)
    return middle - half, middle + half


def mos(cell, kind, x, y, w, l, fingers=1, lvt=False, well=True, span=None):
    """Gates of width w in one diffusion whose left contact column is at x and whose bottom
    edge is at y: `fingers` gates of length l, or one gate for each length if l is a list.
    Contacts sit `span` from each gate centre where that is more than the rules need.
    Sources and drains alternate from the left contact. The implant (and for a pfet the
    n-well, unless the caller draws one well over several devices) encloses the diffusion;
    an lvt device gets its threshold implant over the whole diffusion."""
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * fingers
    contacts, gates = [snap(x)], []
    for length in lengths:
        step = max(reach(length), span or 0.0)
        gates.append(snap(contacts[-1] + step))
        contacts.append(snap(contacts[-1] + 2 * step))
    left, right = contacts[0] - 0.145, contacts[-1] + 0.145
    rect(cell, "diff", left, y, right, y + w)
    for g, length in zip(gates, lengths):
        rect(cell, "poly", g - length / 2, y - POLY_ENDCAP, g + length / 2, y + w + POLY_ENDCAP)
    for c in contacts:
        contact_column(cell, c, y, y + w)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, left - IMPLANT_OVER_DIFF, y - IMPLANT_OVER_DIFF,
         right + IMPLANT_OVER_DIFF, y + w + IMPLANT_OVER_DIFF)
    if kind == "p" and well:
        rect(cell, "nwell", left - WELL_OVER_PDIFF, y - WELL_OVER_PDIFF,
             right + WELL_OVER_PDIFF, y + w + WELL_OVER_PDIFF)
    if lvt:
        rect(cell, "lvtn", left - LVTN_OVER_GATE, y - LVTN_OVER_GATE,
             right + LVTN_OVER_GATE, y + w + LVTN_OVER_GATE)
    return Mos(kind, gates, contacts, y, y + w, lengths, w)


def gate_bar(cell, dev, side=1, pads=None, which=None, y=None):
    """A poly bar above (side 1) or below (side -1) the diffusion joining the gates whose
    indices are in `which` (all by default), with a licon and li pad at each x in pads (the
    middle of the bar by default), at height y or just clear of the diffusion. Returns the
    bar's centre height."""
    which = which if which is not None else range(len(dev.gates))
    gates = [dev.gates[i] for i in which]
    edge = dev.top if side > 0 else dev.bottom
    if y is None:
        y = snap(edge + side * (BAR_GAP + GATE_BAR / 2))
    for i in which:
        g, length = dev.gates[i], dev.lengths[i]
        rect(cell, "poly", g - length / 2, edge, g + length / 2, y)
    half = max(max(dev.lengths[i] for i in which), 0.27) / 2
    pads = pads if pads is not None else [snap((gates[0] + gates[-1]) / 2)]
    x1 = min(gates + pads) - half
    x2 = max(gates + pads) + half
    rect(cell, "poly", x1, y - GATE_BAR / 2, x2, y + GATE_BAR / 2)
    for p in pads:
        square(cell, "licon", p, y, LICON)
        square(cell, "npc", p, y, 0.37)
        rect(cell, "li", p - 0.085, y - 0.165, p + 0.085, y + 0.165)
    return y


def mcon(cell, x, y):
    square(cell, "mcon", x, y, 0.17)
    square(cell, "met1", x, y, 0.32)


# lower metal, cut and upper metal of each via, with the pad and cut sizes
VIAS = {1: ("met1", "via", "met2", 0.32, 0.15), 2: ("met2", "via2", "met3", 0.5, 0.2),
        3: ("met3", "via3", "met4", 0.5, 0.2)}


def via(cell, x, y, level):
    lower, cut, upper, pad, size = VIAS[level]
    square(cell, lower, x, y, pad)
    square(cell, cut, x, y, size)
    square(cell, upper, x, y, pad)


def via1(cell, x, y):
    via(cell, x, y, 1)


def via2(cell, x, y):
    via(cell, x, y, 2)


def via3(cell, x, y):
    via(cell, x, y, 3)


def li_to_met2(cell, x, y):
    rect(cell, "li", x - 0.115, y - 0.125, x + 0.115, y + 0.125)
    mcon(cell, x, y)
    via1(cell, x, y)


def wire(cell, layer, x1, y1, x2, y2, width):
    """A straight wire of the given width from one point to another, horizontal or vertical."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return rect(cell, layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return rect(cell, layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("a wire runs along x or along y")


def tap_bar(cell, kind, x1, y1, x2, y2, metal=True):
    """A substrate (kind "p") or n-well (kind "n") tap over the box, with licons, its li and,
    if metal, mcons and met1 over the whole bar. An n tap gets its own n-well enclosure."""
    rect(cell, "tap", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x1 - IMPLANT_OVER_DIFF, y1 - IMPLANT_OVER_DIFF,
         x2 + IMPLANT_OVER_DIFF, y2 + IMPLANT_OVER_DIFF)
    if kind == "n":
        rect(cell, "nwell", x1 - WELL_OVER_NTAP, y1 - WELL_OVER_NTAP,
             x2 + WELL_OVER_NTAP, y2 + WELL_OVER_NTAP)
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    # licons at 0.34 (spacing 0.17), mcons at 0.36 (spacing 0.19)
    for pitch, layer, wanted in ((0.34, "licon", True), (0.36, "mcon", metal)):
        if not wanted:
            continue
        count = max(1, int((length - 0.24 - 0.17) / pitch + 1e-6) + 1)
        start = ((x1 + x2) if horizontal else (y1 + y2)) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            s = start + i * pitch
            square(cell, layer, *((s, cy) if horizontal else (cx, s)), 0.17)
    rect(cell, "li", x1, y1, x2, y2)
    if metal:
        rect(cell, "met1", x1, y1, x2, y2)


def tap_ring(cell, kind, x1, y1, x2, y2, width=0.34, metal=True):
    """A closed ring of tap whose outer edge is the box."""
    tap_bar(cell, kind, x1, y1, x2, y1 + width, metal)
    tap_bar(cell, kind, x1, y2 - width, x2, y2, metal)
    # the sides run between the top and bottom bars, so that no two contacts overlap
    tap_bar(cell, kind, x1, y1 + width, x1 + width, y2 - width, metal)
    tap_bar(cell, kind, x2 - width, y1 + width, x2, y2 - width, metal)


def res_piece(cell, x, y, length, width=0.35, vertical=False):
    """One res_high_po piece: body of `length` and a contacted head at each end, its lower left
    corner at (x, y). The caller draws the rpm, psdm and npc over a group of pieces (see
    res_implants). Returns the centres of the two heads' li."""
    span = length + 2 * HEAD
    w, l = RES_LICON

    def box(a1, b1, a2, b2):
        return (x + a1, y + b1, x + a2, y + b2) if not vertical else (x + b1, y + a1, x + b2, y + a2)

    rect(cell, "poly", *box(0, 0, span, width))
    rect(cell, "poly_res", *box(HEAD, 0, span - HEAD, width))
    middle = width / 2
    for start in (0.08, span - HEAD):
        rect(cell, "licon", *box(start, middle - w / 2, start + l, middle + w / 2))
    rect(cell, "li", *box(0, 0, HEAD_LI, width))
    rect(cell, "li", *box(span - HEAD_LI, 0, span, width))
    heads = [(HEAD_LI / 2, middle), (span - HEAD_LI / 2, middle)]
    return [(x + a, y + b) if not vertical else (x + b, y + a) for a, b in heads]


def res_implants(cell, x1, y1, x2, y2):
    """rpm, psdm and npc over a group of res_high_po pieces whose poly fills the box."""
    rect(cell, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    rect(cell, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(cell, "npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def mim(cell, x, y, w, l):
    """A cap_mim_m3_1 of w by l with its lower left corner at (x, y): the met3 bottom plate
    around it, two via3 near its left edge and a met4 pad over them for the top plate.
    Returns the centre of the met4 pad."""
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
    cy = y + l / 2
    for dy in (-0.3, 0.1):
        rect(cell, "via3", x + 0.14, cy + dy, x + 0.34, cy + dy + 0.2)
    rect(cell, "met4", x + 0.075, cy - 0.365, x + 0.405, cy + 0.365)
    return x + 0.24, cy


def new_cell(name):
    """A layout in nanometre units with its top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def to_rail(cell, x, dev, rail):
    """li from a contact column's middle to the near edge of a rail given as (bottom, top)."""
    y = rail[0] if rail[0] > dev.top else rail[1]
    rect(cell, "li", x - 0.085, min(dev.middle, y), x + 0.085, max(dev.middle, y))


def write(layout, path):
    from pathlib import Path
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
