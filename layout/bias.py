#!/usr/bin/env python3
"""slow-ebb bias layout: device rows with their MIMs to the right, over the res_high_po array."""

import sys

from parts import (gate_bar, label, mcon, mim, mos, new_cell, rect, res_implants, res_piece,
                   snap, tap_bar, via1, via2, via3, wire, write)

# heights (um): rails, rows and one met1 track for each net in the channel
VSS_RAIL = (0.0, 0.48)
N_BOTTOM = 1.2
P_TOP = 13.6
VDD_RAIL = (14.5, 14.98)
TRACKS = {net: 6.6 + 0.5 * i for i, net in enumerate(
    ("vres", "waiting", "vbn", "delay", "vbp", "en_b", "kick", "en", "ready"))}
TRACK_WIDTH = 0.32
GAP = 0.7                # diffusion to diffusion between groups

# resistor: pieces side by side, dummies at both ends, heads 1.2 below the vss rail
PIECES = 94
PIECE_LENGTH = 68.525
PIECE_PITCH = 0.9
RES_TOP = -1.2

# MIM block, capm boxes from its left edge: (x, y, w, l)
KICK_CAP = (0.0, 9.6, 5.0, 5.0)
WAIT_CAP = (7.0, 11.6, 3.0, 3.0)
DELAY_CAP = (12.0, 1.1, 14.0, 14.0)
# Via stacks stand this far left of the block: Magic keeps met3 of another net 1.34 from a
# capm (capm.11).
STACK_IN = 2.0


def build(path):
    layout, cell = new_cell("bias")
    lands = {net: [] for net in TRACKS}

    def rise(x, y, net):
        """li up from an nfet's contact or gate pad to its track."""
        if net == "vss":
            rect(cell, "li", x - 0.085, VSS_RAIL[1] - 0.1, x + 0.085, y)
            return
        rect(cell, "li", x - 0.085, y, x + 0.085, TRACKS[net] + 0.085)
        mcon(cell, x, TRACKS[net])
        lands[net].append(x)

    def drop(x, y, net):
        """A pfet's contact or gate pad to the vdd rail by li, or down to its track on met2."""
        if net == "vdd":
            rect(cell, "li", x - 0.085, y, x + 0.085, VDD_RAIL[0] + 0.1)
            return
        mcon(cell, x, y)
        via1(cell, x, y)
        rect(cell, "met2", x - 0.07, TRACKS[net], x + 0.07, y)
        via1(cell, x, TRACKS[net])
        lands[net].append(x)

    def nfets(x, w, lengths, contacts, gates):
        dev = mos(cell, "n", x, N_BOTTOM, w, lengths)
        for cx, net in zip(dev.contacts, contacts):
            if net:
                rise(cx, dev.middle, net)
        for i, net in enumerate(gates):
            if net:
                side = -1 if net == "vss" else 1
                y = gate_bar(cell, dev, side, pads=[dev.gates[i]], which=[i])
                rise(dev.gates[i], y, net)
        return dev

    def pfets(x, w, lengths, contacts, gates):
        dev = mos(cell, "p", x, P_TOP - w, w, lengths, well=False)
        for cx, net in zip(dev.contacts, contacts):
            if net:
                drop(cx, dev.middle, net)
        for i, net in enumerate(gates):
            side = 1 if net == "vdd" else -1
            y = gate_bar(cell, dev, side, pads=[dev.gates[i]], which=[i])
            drop(dev.gates[i], y, net)
        return dev

    def after(dev):
        return dev.contacts[-1] + 0.29 + GAP

    # Mirror nfets: XMN1 in the middle of the eight units of XMN2, all of one size and each in
    # its own diffusion, with a dummy at each end, so that every unit sees the same
    # neighbours. The two halves are mirror images.
    x = 1.0
    units = []
    for i, kind in enumerate(["dummy"] + ["n2"] * 4 + ["n1"] + ["n2"] * 4 + ["dummy"]):
        nets = {"dummy": ["vss", "vss"], "n1": ["vbn", "vss"],
                "n2": ["vres", "vbp"] if i < 5 else ["vbp", "vres"]}[kind]
        dev = nfets(x, 4.0, [1.0], nets, ["vss" if kind == "dummy" else None])
        if kind != "dummy":
            units.append(dev)
        x = dev.contacts[-1] + 0.71
    core_right = dev.contacts[-1] + 0.145
    rect(cell, "nsdm", 1.0 - 0.27, N_BOTTOM - 0.125, core_right + 0.125, N_BOTTOM + 4.125)

    # one gate bar over the nine, contacted above XMN1
    core_bar = gate_bar(cell, units[4], 1)
    for dev in units:
        rect(cell, "poly", dev.gates[0] - 0.5, dev.top, dev.gates[0] + 0.5, core_bar)
    rect(cell, "poly", units[0].gates[0] - 0.5, core_bar - 0.165, units[-1].gates[0] + 0.5,
         core_bar + 0.165)
    rise(units[4].gates[0], core_bar, "vbn")

    # The start-up devices have diffusions of their own across a substrate tap column from
    # the mirror. vres is the node protected: the tap takes the junction leakage of kick and
    # kick_mid, so none of it reaches vres or vbn, and XMKICK touches the core only through its
    # drain on vbp.
    guard = core_right + 0.8
    tap_bar(cell, "p", guard, VSS_RAIL[1], guard + 0.34, N_BOTTOM + 4.0)
    x = guard + 0.34 + 0.8

    # power-down, start-up, ready delay and the nor, nfets
    dev = nfets(x, 0.42, [0.5], ["vbn", "vss"], ["en_b"])
    dev = nfets(after(dev), 4.0, [1.0], ["kick", "vss"], ["vbn"])
    dev = nfets(after(dev), 0.42, [15.0, 1.0], ["vbp", None, "vss"], ["kick", "en"])
    dev = nfets(after(dev), 0.42, [1.0, 1.0], ["delay", "vss", "delay"], ["kick", "en_b"])
    dev = nfets(after(dev), 0.42, [1.0, 1.0], ["waiting", None, "vss"], ["delay", "delay"])
    dev = nfets(after(dev), 0.42, [0.5] * 4, ["ready", "vss", "ready", "vss", "en_b"],
                ["waiting", "kick", "en_b", "en"])
    n_right = dev.contacts[-1] + 0.145

    # Mirror pfets: XMP1 and XMP2 share their source between them, with a dummy at each end.
    # A finger each, because a W=1 finger has its own threshold and would halve the current.
    x = 2.0
    for kind in ("dummy", "pair", "dummy"):
        if kind == "dummy":
            dev = pfets(x, 2.0, [4.0], ["vdd", "vdd"], ["vdd"])
        else:
            dev = pfets(x, 2.0, [4.0, 4.0], ["vbp", "vdd", "vbn"], ["vbp", "vbp"])
        x = dev.contacts[-1] + 0.71
    rect(cell, "psdm", 2.0 - 0.27, P_TOP - 2.125, dev.contacts[-1] + 0.27, P_TOP + 0.125)
    x = after(dev)

    # enable, power-down, start-up precharge, delay charger, starved inverter and the nor, pfets
    dev = pfets(x, 0.42, [0.5, 0.5], ["vbp", "vdd", "en_b"], ["en", "en"])
    dev = pfets(after(dev), 0.42, [0.5, 0.5], ["kick", "vdd", "waiting"], ["en", "en"])
    dev = pfets(after(dev), 0.42, [8.0, 4.0, 1.0], ["delay", "vdd", None, "waiting"],
                ["vbp", "vbp", "delay"])
    dev = pfets(after(dev), 1.0, [0.5] * 3, ["vdd", None, None, "ready"], ["waiting", "kick", "en_b"])
    p_right = dev.contacts[-1] + 0.145

    # MIM block. A capm may not lie over any edge of diffusion, poly, li or met1 (capm.10), so
    # the MIMs keep to their own ground, away from the mirror.
    block = snap(max(n_right, p_right) + STACK_IN + 1.6)
    stack = block - STACK_IN
    pads = {}
    for name, (dx, y, w, l) in (("kick", KICK_CAP), ("wait", WAIT_CAP), ("delay", DELAY_CAP)):
        pads[name] = mim(cell, block + dx, y, w, l)

    def stack_to_track(x, y, net, top_plate):
        if top_plate:
            via3(cell, x, y)
        via2(cell, x, y)
        via1(cell, x, y)
        lands[net].append(x)

    # XCKICK: bottom plate on kick, top plate on vdd
    kick_y = TRACKS["kick"]
    rect(cell, "met3", stack - 0.25, kick_y - 0.25, block, kick_y + 0.25)
    stack_to_track(stack, kick_y, "kick", False)

    # XCWAIT: bottom plate down its own side and under XCKICK to waiting
    wait_x = block + WAIT_CAP[0] + 0.5
    wait_y = TRACKS["waiting"]
    rect(cell, "met3", wait_x - 0.25, wait_y - 0.25, wait_x + 0.25, WAIT_CAP[1])
    rect(cell, "met3", stack - 0.25, wait_y - 0.25, wait_x + 0.25, wait_y + 0.25)
    stack_to_track(stack, wait_y, "waiting", False)

    # XCDLY: top plate on delay, bottom plate on vss
    delay_y = TRACKS["delay"]
    wire(cell, "met4", stack, delay_y, pads["delay"][0], delay_y, 0.4)
    stack_to_track(stack, delay_y, "delay", True)
    for dx in (2.0, 7.0, 12.0):
        x = block + DELAY_CAP[0] + dx
        rect(cell, "met3", x - 0.25, 0.0, x + 0.25, DELAY_CAP[1])
        via2(cell, x, sum(VSS_RAIL) / 2)
        via1(cell, x, sum(VSS_RAIL) / 2)

    # top plates of XCKICK and XCWAIT to the vdd rail, over the top of XCKICK
    vdd_y = sum(VDD_RAIL) / 2
    over = KICK_CAP[1] + KICK_CAP[3] + 0.9
    wire(cell, "met4", stack, pads["kick"][1], pads["kick"][0], pads["kick"][1], 0.4)
    wire(cell, "met4", stack, pads["kick"][1], stack, over, 0.4)
    wire(cell, "met4", stack, over, pads["wait"][0], over, 0.4)
    wire(cell, "met4", pads["wait"][0], pads["wait"][1], pads["wait"][0], over, 0.4)
    via3(cell, stack, vdd_y)
    via2(cell, stack, vdd_y)
    via1(cell, stack, vdd_y)
    right = block + DELAY_CAP[0] + DELAY_CAP[2] + 0.14

    # resistor array: one chain of pieces joined at alternate ends, a dummy at each side
    heads = []
    x0 = 0.6
    span = PIECE_LENGTH + 4.16
    bottom = RES_TOP - span
    for i in range(PIECES + 2):
        heads.append(res_piece(cell, x0 + PIECE_PITCH * i, bottom, PIECE_LENGTH, vertical=True))
    res_implants(cell, x0, bottom, x0 + PIECE_PITCH * (PIECES + 1) + 0.35, RES_TOP)
    chain = heads[1:-1]
    for k in range(PIECES - 1):
        end = 0 if k % 2 == 0 else 1
        (xa, ya), (xb, _) = chain[k][end], chain[k + 1][end]
        rect(cell, "li", xa - 0.175, ya - 1.08, xb + 0.175, ya + 1.08)

    # chain ends: vres up to its track on met2, the last piece's top head into the vss rail
    vres_x, vres_y = chain[0][1]
    mcon(cell, vres_x, vres_y)
    via1(cell, vres_x, vres_y)
    rect(cell, "met2", vres_x - 0.1, vres_y, vres_x + 0.1, TRACKS["vres"])
    via1(cell, vres_x, TRACKS["vres"])
    lands["vres"].append(vres_x)
    end_x, end_y = chain[-1][1]
    rect(cell, "li", end_x - 0.175, end_y, end_x + 0.175, VSS_RAIL[1])

    # Dummy pieces are shorted to vss at both heads: met1 from the bottom head to the rail.
    for (bx, by), (tx, ty) in (heads[0], heads[-1]):
        mcon(cell, bx, by)
        mcon(cell, tx, ty)
        rect(cell, "met1", bx - 0.16, by - 0.16, bx + 0.16, VSS_RAIL[1])
    right = max(right, x0 + PIECE_PITCH * (PIECES + 1) + 0.35)

    # tracks
    for net, xs in lands.items():
        wire(cell, "met1", min(xs), TRACKS[net], max(xs), TRACKS[net], TRACK_WIDTH)

    # rails: substrate tap under vss over the whole width, n-well tap under vdd over the rows
    tap_bar(cell, "p", 0.0, VSS_RAIL[0], right, VSS_RAIL[1])
    vdd_right = stack + 0.5
    tap_bar(cell, "n", 0.0, VDD_RAIL[0], vdd_right, VDD_RAIL[1])
    rect(cell, "nwell", -0.18, P_TOP - 2.0 - 0.18, vdd_right + 0.18, VDD_RAIL[1] + 0.18)

    # ports
    label(cell, "met1", "vss", 0.3, sum(VSS_RAIL) / 2)
    label(cell, "met1", "vdd", 0.3, vdd_y)
    for net in ("en", "vbp", "ready"):
        label(cell, "met1", net, min(lands[net]), TRACKS[net])

    write(layout, path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
