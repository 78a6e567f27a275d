#!/usr/bin/env python3
"""slow-ebb Schmitt trigger and phase generator: one logic row of pfets over nfets with the nets on
met1 tracks in the channel, and the delay line folded into res_high_po pieces under it."""

import sys

from parts import (HEAD, HEAD_LI, gate_bar, label, li_to_met2, mcon, mos, new_cell, rect,
                   res_implants, res_piece, tap_bar, via1, wire, write)

SPAN = 0.45
GAP = 1.1

# heights (um): rails, diffusions and eight met1 tracks in the channel
VSS_RAIL = (0.0, 0.48)
N_BOTTOM = 0.85
P_BOTTOM = 5.6
VDD_RAIL = (6.84, 7.32)
# as wide as an mcon pad, so that two pads of one net on a track leave no notch
TRACK_WIDTH = 0.32


def track(index):
    return 1.75 + 0.5 * index


# Track indices. A net keeps its index along its whole run and two nets share an index only
# where their runs do not overlap. Where an nfet gate and a pfet gate of different nets sit one
# above the other, the nfet's track is at least two below the pfet's.
EN, A, B, NAND, PASS, MID, OUT, OUTB = range(8)

# Delay line: pieces side by side under the row with a dummy line at each end, so that the outer
# pieces see the same neighbours as the inner ones. The lines are 0.6 um apart, the closest that
# the heads' li allows, and about as long as the row is wide. The count is odd so that sharp
# enters at the left, near its inverter.
PIECE_LENGTH = 45.8
PIECE_WIDTH = 0.35
PIECE_PITCH = 0.6
PIECES = 31
LINE_TOP = -0.62


class Row:
    """The logic row: devices, their joins and rails, and the met1 tracks they land on."""

    def __init__(self, cell):
        self.cell = cell
        self.lands = {}

    def land(self, net, index, x):
        self.lands.setdefault((net, index), []).append(x)
        mcon(self.cell, x, track(index))

    def contact(self, dev, i, net, index):
        """li from a contact column into the channel, down or up to the net's track."""
        x = dev.contacts[i]
        y = track(index)
        rect(self.cell, "li", x - 0.085, min(dev.middle, y - 0.085), x + 0.085,
             max(dev.middle, y + 0.085))
        self.land(net, index, x)

    def gate(self, dev, i, net, index):
        side = 1 if dev.kind == "n" else -1
        gate_bar(self.cell, dev, side, pads=[dev.gates[i]], which=[i], y=track(index))
        self.land(net, index, dev.gates[i])

    def join(self, nfet, pfet, i, net=None, index=None):
        """li from an nfet contact straight up to the pfet contact above it."""
        x = nfet.contacts[i]
        rect(self.cell, "li", x - 0.085, nfet.middle, x + 0.085, pfet.middle)
        if net is not None:
            self.land(net, index, x)

    def rail(self, dev, i):
        x = dev.contacts[i]
        y = VSS_RAIL[1] if dev.kind == "n" else VDD_RAIL[0]
        rect(self.cell, "li", x - 0.085, min(dev.middle, y), x + 0.085, max(dev.middle, y))

    def jog(self, net, x, low, high):
        """li across the channel from one track of a net to another."""
        rect(self.cell, "li", x - 0.085, track(low) - 0.085, x + 0.085, track(high) + 0.085)
        self.land(net, low, x)
        self.land(net, high, x)

    def tracks(self, stubs):
        runs = {}
        for (net, index), xs in self.lands.items():
            low, high = min(xs), max(xs)
            if (net, index) in stubs:
                low, high = min(low, stubs[net, index][0]), max(high, stubs[net, index][1])
            wire(self.cell, "met1", low, track(index), high, track(index), TRACK_WIDTH)
            runs.setdefault(index, []).append((low, high, net))
        # runs that share a track keep met1 spacing between their end pads
        for index, spans in runs.items():
            spans.sort()
            for (_, end, first), (start, _, second) in zip(spans, spans[1:]):
                if start - end < 0.5:
                    raise ValueError(f"track {index}: {first} and {second} overlap")
        return runs


def nmos(cell, x, l, fingers=1, span=SPAN):
    return mos(cell, "n", x, N_BOTTOM, 0.42, l, fingers=fingers, span=span)


def pmos(cell, x, w, l, fingers=1, span=SPAN):
    return mos(cell, "p", x, P_BOTTOM, w, l, fingers=fingers, well=False, span=span)


def schmitt(row, x, nets, n_lengths, p_lengths, p_span, inner_tracks):
    """Schmitt trigger: feedback and outer devices in one diffusion each, with their supply
    contacts one above the other, and the inner pair beside them. The nfet's feedback drain
    joins the pfet's vdd contact above it, and the pfet's feedback drain the nfet's vss
    contact. p_span stretches the pfet's shorter gate so that its contacts sit over the
    nfet's. Returns the output contact's x."""
    cell = row.cell
    source, output, n_mid, p_mid = nets["in"], nets["out"], nets["n_mid"], nets["p_mid"]
    n_in, p_in, feedback, n_mid_track, p_mid_track = inner_tracks

    # feedback and outer: nfet [vdd](out)[n_mid](in)[vss], pfet [vdd](in)[p_mid](out)[vss]
    n = nmos(cell, x, n_lengths)
    p = pmos(cell, x, 0.42, p_lengths, span=p_span)
    row.join(n, p, 0)
    row.rail(p, 0)
    row.join(n, p, 2)
    row.rail(n, 2)
    row.gate(n, 0, output, feedback)
    row.gate(p, 1, output, feedback)
    row.gate(n, 1, source, n_in)
    row.gate(p, 0, source, p_in)
    row.contact(n, 1, n_mid, n_mid_track)
    row.contact(p, 1, p_mid, p_mid_track)

    # inner pair: [mid](in)[out]
    x_inner = n.contacts[-1] + GAP
    n = nmos(cell, x_inner, 0.5)
    p = pmos(cell, x_inner, 0.42, 0.5)
    row.contact(n, 0, n_mid, n_mid_track)
    row.contact(p, 0, p_mid, p_mid_track)
    row.gate(n, 0, source, n_in)
    row.gate(p, 0, source, p_in)
    row.join(n, p, 1, output, feedback)
    return n.contacts[-1]


def inverter(row, x, source, output, input_track, output_track, first="rail"):
    """[rail](in)[out] or [out](in)[rail]: nfet W=0.42 L=0.15, pfet W=0.84 L=0.25."""
    cell = row.cell
    n = nmos(cell, x, 0.15)
    p = pmos(cell, x, 0.84, 0.25)
    rail, out = (0, 1) if first == "rail" else (1, 0)
    row.rail(n, rail)
    row.rail(p, rail)
    row.gate(n, 0, source, input_track)
    row.gate(p, 0, source, input_track)
    row.join(n, p, out, output, output_track)
    return n.contacts[-1]


def phase(row, x, a, b, out, outb, nand, mid):
    """One phase: nand(a, b, en), its two-stage buffers out and outb. The falling and the
    rising phase are this same drawing, translated, so both gaps see the same gate loads and
    wiring inside the decoder."""
    cell = row.cell

    # nand: nfets [nand](a)[1](b)[2](en)[vss] in series, pfets [nand](a)[vdd](b)[nand](en)[vdd]
    n = nmos(cell, x, 0.15, fingers=3)
    p = pmos(cell, x, 0.42, 0.25, fingers=3)
    for i, (net, index) in enumerate(((a, A), (b, B), ("en", EN))):
        row.gate(n, i, net, index)
        row.gate(p, i, net, index)
    row.join(n, p, 0, nand, NAND)
    row.contact(p, 2, nand, NAND)
    row.rail(p, 1)
    row.rail(p, 3)
    row.rail(n, 3)

    # out and mid from nand: [out](nand)[rail](nand)[mid]
    x2 = n.contacts[-1] + GAP
    n = nmos(cell, x2, 0.15, fingers=2)
    p = pmos(cell, x2, 0.84, 0.25, fingers=2)
    for i in range(2):
        row.gate(n, i, nand, NAND)
        row.gate(p, i, nand, NAND)
    row.join(n, p, 0, out, OUT)
    row.rail(n, 1)
    row.rail(p, 1)
    row.join(n, p, 2, mid, MID)

    # outb from mid
    end = inverter(row, n.contacts[-1] + GAP, mid, outb, MID, OUTB)
    return end, {(out, OUT): (x2, end), (outb, OUTB): (end - 2 * SPAN, end)}


def build(path):
    layout, cell = new_cell("schmitt_nol")
    row = Row(cell)

    # input Schmitt trigger (in_b on the pass track, in on two tracks around it) and the
    # sharp inverter
    row.jog("in", 0.6, EN, OUT)
    end = schmitt(row, 1.5, {"in": "in", "out": "in_b", "n_mid": "in_n_mid", "p_mid": "in_p_mid"},
                  [4, 4], [2, 2], 2.145, (EN, OUT, PASS, A, NAND))
    sharp_x = inverter(row, end + GAP, "in_b", "sharp", PASS, A)

    # clock output: nfets [nand_c](sharp)[1](en)[vss](nand_c)[clk_out],
    # pfets [nand_c](sharp)[vdd](en)[nand_c] and [vdd](nand_c)[clk_out]
    x = sharp_x + GAP
    n = nmos(cell, x, 0.15, fingers=3)
    p = pmos(cell, x, 0.42, 0.25, fingers=2)
    row.gate(n, 0, "sharp", A)
    row.gate(p, 0, "sharp", A)
    row.gate(n, 1, "en", EN)
    row.gate(p, 1, "en", EN)
    row.gate(n, 2, "nand_c", NAND)
    row.join(n, p, 0, "nand_c", NAND)
    row.contact(p, 2, "nand_c", NAND)
    row.rail(p, 1)
    row.rail(n, 2)
    row.contact(n, 3, "clk_out", OUT)
    clock = pmos(cell, p.contacts[-1] + GAP, 0.84, 0.25)
    row.rail(clock, 0)
    row.gate(clock, 0, "nand_c", NAND)
    row.contact(clock, 1, "clk_out", OUT)
    clock_end = clock.contacts[-1]

    # the two phases, one drawing translated
    stubs = {}
    fall_x = clock_end + GAP
    fall_end, fall_stubs = phase(row, fall_x, "sharp", "late", "pf", "pfb", "nand_f", "pf_mid")
    # in_b and late change tracks between the phases
    in_b_x = fall_end + 2 * SPAN
    late_x = in_b_x + 2 * SPAN
    row.jog("in_b", in_b_x, A, PASS)
    row.jog("late", late_x, B, PASS)
    rise_x = late_x + 2 * SPAN
    rise_end, rise_stubs = phase(row, rise_x, "in_b", "late_b", "pr", "prb", "nand_r", "pr_mid")
    assert abs((rise_x - fall_x) - (rise_end - fall_end)) < 1e-6
    stubs.update(fall_stubs)
    stubs.update(rise_stubs)

    # late inverter and ramp Schmitt trigger (ramp on two tracks, late_b on track B)
    late_end = inverter(row, rise_end + GAP, "late_b", "late", B, PASS, first="out")
    end = schmitt(row, late_end + GAP,
                  {"in": "ramp", "out": "late_b", "n_mid": "ramp_n_mid", "p_mid": "ramp_p_mid"},
                  [2, 4], [1, 4], 1.145, (EN, OUT, B, A, NAND))
    ramp_x = end + 2 * SPAN
    row.jog("ramp", ramp_x, EN, OUT)
    logic_end = ramp_x

    row.tracks(stubs)

    # delay line: lines 0 and PIECES + 1 are dummies. The ramp leaves line 1 at its right head,
    # under the ramp jog, and the chain turns at alternate ends down to line PIECES, whose left
    # head takes sharp.
    span = PIECE_LENGTH + 2 * HEAD
    strip_x = ramp_x + HEAD_LI / 2 - span
    strip_end = strip_x + span
    lines = [LINE_TOP - PIECE_WIDTH - PIECE_PITCH * k for k in range(PIECES + 2)]
    heads = [res_piece(cell, strip_x, y, PIECE_LENGTH, PIECE_WIDTH) for y in lines]
    strip_bottom = lines[-1]
    res_implants(cell, strip_x, strip_bottom, strip_end, LINE_TOP)
    for k in range(1, PIECES):
        # turn between line k and line k + 1: left end for odd k, right end for even k
        x1 = strip_x if k % 2 else strip_end - HEAD_LI
        rect(cell, "li", x1, lines[k + 1], x1 + HEAD_LI, lines[k] + PIECE_WIDTH)

    # rails and taps: the vss rail between the row and the strip, a p tap along the bottom and
    # right of the strip, vdd and one n-well over the pfets
    right = strip_end + 0.8
    bottom_bar = (strip_bottom - 0.84, strip_bottom - 0.5)
    tap_bar(cell, "p", 0.0, VSS_RAIL[0], right + 0.34, VSS_RAIL[1])
    tap_bar(cell, "p", strip_x - 0.2, bottom_bar[0], right + 0.34, bottom_bar[1])
    tap_bar(cell, "p", right, bottom_bar[1], right + 0.34, VSS_RAIL[0])
    # one psdm from the strip to the taps around it, which are closer than psdm spacing
    rect(cell, "psdm", strip_x - 0.3, bottom_bar[1], right, VSS_RAIL[0])
    tap_bar(cell, "n", 0.0, VDD_RAIL[0], logic_end + 0.3, VDD_RAIL[1])
    rect(cell, "nwell", -0.18, P_BOTTOM - 0.18, logic_end + 0.48, VDD_RAIL[1] + 0.18)

    # dummies tied to vss at both heads, so LVS drops them
    for (hx, hy) in heads[0]:
        rect(cell, "li", hx - HEAD_LI / 2, hy, hx + HEAD_LI / 2, VSS_RAIL[0] + 0.1)
    for (hx, hy) in heads[-1]:
        rect(cell, "li", hx - HEAD_LI / 2, bottom_bar[1] - 0.1, hx + HEAD_LI / 2, hy)

    # ramp: met2 from the jog straight down to line 1's right head
    ramp_y = heads[1][1][1]
    via1(cell, ramp_x, track(EN))
    wire(cell, "met2", ramp_x, track(EN), ramp_x, ramp_y, 0.3)
    li_to_met2(cell, ramp_x, ramp_y)

    # sharp: met2 from the sharp inverter down across the strip and along the last line to its
    # left head
    head_x, head_y = heads[PIECES][0]
    via1(cell, sharp_x, track(A))
    wire(cell, "met2", sharp_x, track(A), sharp_x, head_y, 0.3)
    wire(cell, "met2", sharp_x, head_y, head_x, head_y, 0.3)
    li_to_met2(cell, head_x, head_y)

    # ports
    for net, index in (("in", EN), ("en", EN), ("clk_out", OUT), ("pf", OUT), ("pfb", OUTB),
                       ("pr", OUT), ("prb", OUTB)):
        label(cell, "met1", net, min(row.lands[net, index]), track(index))
    label(cell, "met1", "vdd", 0.3, sum(VDD_RAIL) / 2)
    label(cell, "met1", "vss", 0.3, sum(VSS_RAIL) / 2)

    write(layout, path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/schmitt_nol.gds")
