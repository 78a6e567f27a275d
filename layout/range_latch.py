#!/usr/bin/env python3
"""slow-ebb range latch layout: one row of pfets over one row of nfets, with the latch's nets on
met1 tracks in the channel between them.

Three groups from left to right: the nand and inverter that make open and openb, the two
inverters of the storage loop, and the input and feedback gates. Where a pfet and an nfet share
a gate net the poly runs straight through the channel with one contact.

Shielding: the storage nodes x and rngb stay inside the channel, between the vdd and vss rails,
and no wire of another block enters the cell, so the phase wires of the top level pass at least
a rail away from them.
"""

import sys

from parts import gate_bar, label, li_to_met2, mcon, mos, new_cell, rect, tap_bar, to_rail, wire

# contact columns 0.9 um apart: a gate pad's li then clears the contact columns beside it
SPAN = 0.45
PITCH = 2 * SPAN
# between groups: implants of one kind 0.38 apart
GROUP_GAP = PITCH + 0.2

# heights (um): rails, diffusions and the channel's met1 tracks, one for each net
VSS_RAIL = (0.0, 0.48)
N_BOTTOM = 0.85
P_BOTTOM = 5.6
VDD_RAIL = (6.84, 7.32)
TRACKS = {net: 1.75 + 0.5 * i for i, net in enumerate(
    ("d", "en", "ready", "open", "openb", "x", "rngb", "rng"))}
TRACK_WIDTH = 0.26

WIDTH = 11.6


def down_to(cell, x, top, y):
    """li from a contact column at x down (or up) to a track, landed with an mcon."""
    rect(cell, "li", x - 0.085, min(top, y - 0.085), x + 0.085, max(top, y + 0.085))
    mcon(cell, x, y)


def build(path):
    layout, cell = new_cell("range_latch")
    lands = {net: [] for net in TRACKS}

    def shared_gates(p, n, nets):
        """Each pfet gate and the nfet gate below it meet on their net's track."""
        for i, net in enumerate(nets):
            gate_bar(cell, p, -1, pads=[p.gates[i]], which=[i], y=TRACKS[net])
            gate_bar(cell, n, 1, pads=[n.gates[i]], which=[i], y=TRACKS[net])
            lands[net].append(p.gates[i])
            mcon(cell, p.gates[i], TRACKS[net])

    def land(net, x, dev):
        down_to(cell, x, dev.middle, TRACKS[net])
        lands[net].append(x)

    def join(x, pfet, nfet):
        rect(cell, "li", x - 0.085, nfet.middle, x + 0.085, pfet.middle)

    # group 1: open = nand(en, ready) on contacts 0 to 2, openb = not(open) on contacts 2 and 3,
    # all L=0.5 against leakage
    x0 = 0.6
    p1 = mos(cell, "p", x0, P_BOTTOM, 0.42, 0.5, fingers=3, well=False, span=SPAN)
    n1 = mos(cell, "n", x0, N_BOTTOM, 0.42, 0.5, fingers=3, span=SPAN)
    shared_gates(p1, n1, ("en", "ready", "open"))
    to_rail(cell, p1.contacts[0], p1, VDD_RAIL)
    to_rail(cell, p1.contacts[2], p1, VDD_RAIL)
    to_rail(cell, n1.contacts[2], n1, VSS_RAIL)
    land("open", p1.contacts[1], p1)
    land("open", n1.contacts[0], n1)
    join(p1.contacts[3], p1, n1)
    mcon(cell, p1.contacts[3], TRACKS["openb"])
    lands["openb"].append(p1.contacts[3])

    # group 2: the storage loop, x -> rngb -> rng; the pfets twice as wide to drive the core's
    # gate logic and the comparator
    x2 = p1.contacts[-1] + GROUP_GAP
    p2 = mos(cell, "p", x2, P_BOTTOM, 0.84, 0.25, fingers=2, well=False, span=SPAN)
    n2 = mos(cell, "n", x2, N_BOTTOM, 0.42, 0.15, fingers=2, span=SPAN)
    shared_gates(p2, n2, ("x", "rngb"))
    to_rail(cell, p2.contacts[1], p2, VDD_RAIL)
    to_rail(cell, n2.contacts[1], n2, VSS_RAIL)
    for i, net in ((0, "rngb"), (2, "rng")):
        x = p2.contacts[i]
        join(x, p2, n2)
        mcon(cell, x, TRACKS[net])
        lands[net].append(x)

    # group 3: input gate d -> x (XMDP, XMDN) and feedback gate rng -> x (XMFP, XMFN); the
    # nfets sit two columns to the right so that their gates, which are the other phase of
    # open, have columns of their own
    x3 = p2.contacts[-1] + GROUP_GAP
    p3 = mos(cell, "p", x3, P_BOTTOM, 0.42, [0.25, 0.5], well=False, span=SPAN)
    n3 = mos(cell, "n", x3 + 2 * PITCH, N_BOTTOM, 0.42, [0.15, 0.5], span=SPAN)
    for dev, side, nets in ((p3, -1, ("openb", "open")), (n3, 1, ("open", "openb"))):
        for i, net in enumerate(nets):
            gate_bar(cell, dev, side, pads=[dev.gates[i]], which=[i], y=TRACKS[net])
            mcon(cell, dev.gates[i], TRACKS[net])
            lands[net].append(dev.gates[i])
    for dev in (p3, n3):
        for x, net in zip(dev.contacts, ("d", "x", "rng")):
            land(net, x, dev)

    # tracks
    for net, xs in lands.items():
        wire(cell, "met1", min(xs), TRACKS[net], max(xs), TRACKS[net], TRACK_WIDTH)

    # rails, the substrate tap under vss and the n-well tap under vdd, one well over the pfets
    tap_bar(cell, "p", 0.0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    tap_bar(cell, "n", 0.0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    rect(cell, "nwell", -0.18, P_BOTTOM - 0.18, WIDTH + 0.18, VDD_RAIL[1] + 0.18)

    # ports
    for net in ("d", "en", "ready", "rng", "rngb"):
        label(cell, "met1", net, min(lands[net]), TRACKS[net])
    label(cell, "met1", "vdd", 0.3, sum(VDD_RAIL) / 2)
    label(cell, "met1", "vss", 0.3, sum(VSS_RAIL) / 2)

    from pathlib import Path
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/range_latch.gds")
