#!/usr/bin/env python3
"""slow-ebb comparator layout: vdd-well pfets, a channel of met2 tracks, nfets and the pair."""

import sys

from parts import (GATE_BAR, gate_bar, label, li_to_met2, mcon, mim, mos, new_cell, rect,
                   square, tap_bar, to_rail, via1, via2, via3, wire, write)

# contact columns of the small devices 0.9 um apart, so that a gate pad's met1 clears the drops
# of the columns beside it
SPAN = 0.45
GAP = 1.0

# heights (um)
VSS_RAIL = (0.0, 0.48)
N_BOTTOM = 0.85
PAIR_BOTTOM = 2.2
PAIR_W = 2.5
UNIT_BOTTOM = 12.7
P_TOP = 14.7
VDD_RAIL = (15.6, 16.08)

# Met2 tracks. The nets of the lower row only run low, stage through the pair's drains and
# mirror above it, so that the stage node keeps short drops. Over the lower row run the nets
# of both rows and then those of the upper row only. The small devices of the two rows sit at
# different x, so a drop never crosses the band of the other row's drops.
TRACKS = {"stage": 2.6, "mirror": 3.6}
# The range lines keep two quiet tracks (enb, en) between them and out, which swings at every
# decision, so that out couples less than a femtofarad onto the range latch's storage loop.
TRACKS.update({net: 5.6 + 0.6 * i for i, net in enumerate(
    ("rngb", "rng", "enb", "en", "out", "tail", "half", "source", "base", "feed", "vbp"))})
TRACK_WIDTH = 0.3
DROP_WIDTH = 0.17

# the bias units from left to right after Xhalf, in drain-sharing pairs: the six second-stage
# units (source), Xtail1 and Xtail2 (base) and the 14 switched tail units (feed)
UNIT_PAIRS = ("source", "source", "source", "base") + ("feed",) * 7

# input pair fingers between the two dummies, in drain-sharing pairs: a for Xinp, b for Xinn
PAIR_FINGERS = "aabbbbaaaabbbbaa"


def build(path):
    layout, cell = new_cell("comparator")
    lands = {net: [] for net in TRACKS}

    def drop(net, x, y):
        """An mcon on li at (x, y) and met1 from there to the net's track."""
        mcon(cell, x, y)
        wire(cell, "met1", x, y, x, TRACKS[net], DROP_WIDTH)
        via1(cell, x, TRACKS[net])
        lands[net].append(x)

    def column_drops(dev, nets, y=None):
        for x, net in zip(dev.contacts, nets):
            if net == "vdd":
                to_rail(cell, x, dev, VDD_RAIL)
            elif net == "vss":
                to_rail(cell, x, dev, VSS_RAIL)
            elif net:
                drop(net, x, dev.middle if y is None else y)

    def gate_drops(dev, nets, side):
        for i, net in enumerate(nets):
            y = gate_bar(cell, dev, side, pads=[dev.gates[i]], which=[i])
            drop(net, dev.gates[i], y)

    def after(dev):
        return dev.contacts[-1] + 0.29 + GAP

    # small pfets of the vdd well, left of the bias units
    inverter = mos(cell, "p", 0.6, P_TOP - 0.42, 0.42, 0.5, well=False, span=SPAN)
    column_drops(inverter, ("rngb", "vdd"))
    gate_drops(inverter, ("rng",), -1)

    switches = mos(cell, "p", after(inverter), P_TOP - 1.0, 1.0, 0.5, fingers=2, well=False,
                   span=SPAN)
    column_drops(switches, ("feed", "base", "tail"))
    gate_drops(switches, ("rng", "enb"), -1)

    enable = mos(cell, "p", after(switches), P_TOP - 0.42, 0.42, 0.5, fingers=2, well=False,
                 span=SPAN)
    column_drops(enable, ("out", "vdd", "enb"))
    y = gate_bar(cell, enable, -1)
    drop("en", enable.contacts[1], y)

    outputs = mos(cell, "p", after(enable), P_TOP - 0.42, 0.42, 0.5, fingers=2, well=False,
                  span=SPAN)
    column_drops(outputs, ("source", "out", "half"))
    gate_drops(outputs, ("rng", "rngb"), -1)
    small_end = outputs.contacts[-1]

    # bias units: one row of identical W=2 L=2 units, so that the range switches take or leave
    # whole units. Xhalf (L=4) and the second-stage units come first, next to their range
    # switches, because in either range their drains are part of the output node. A dummy on
    # vdd ends the row on the right.
    lengths = [3.0] + [2.0] * 2 * len(UNIT_PAIRS) + [2.0]
    units = mos(cell, "p", after(outputs), UNIT_BOTTOM, 2.0, lengths, well=False)
    drains = [net for pair in UNIT_PAIRS for net in ("vdd", pair)]
    column_drops(units, ["half"] + drains + ["vdd", "vdd"], units.bottom + 0.3)
    dummy = len(lengths) - 1
    pads = [units.gates[0], units.gates[10], units.gates[dummy - 1]]
    y = gate_bar(cell, units, -1, pads=pads, which=range(dummy), y=units.bottom - 0.505)
    for x in pads:
        drop("vbp", x, y)
    y = gate_bar(cell, units, 1, which=[dummy])
    rect(cell, "li", units.gates[-1] - 0.085, y, units.gates[-1] + 0.085, VDD_RAIL[0] + 0.1)
    right = round(units.contacts[-1] + 0.145 + 0.5, 1)

    # vdd well and rail
    tap_bar(cell, "n", 0.0, VDD_RAIL[0], right, VDD_RAIL[1])
    rect(cell, "nwell", -0.18, units.bottom - 0.18, right + 0.18, VDD_RAIL[1] + 0.18)

    # 1 kHz stage switch, stage clear and enable inverter, right of the small pfets' drops
    stage = mos(cell, "n", small_end + 0.8, N_BOTTOM, 0.42, 0.5, fingers=3, span=SPAN)
    column_drops(stage, (None, "stage", "vss", "enb"))
    gate_drops(stage, ("rng", "enb", "en"), 1)

    # Stage capacitor beside its switch, under the small pfets where no drop comes down. The
    # top plate reaches the switch's drain through a via stack, the bottom plate the vss rail.
    load_x, load_y = stage.contacts[0], stage.middle
    li_to_met2(cell, load_x, load_y)
    via2(cell, load_x, load_y)
    via3(cell, load_x, load_y)
    plate_x = load_x - 1.7 - 5.0
    pad_x, pad_y = mim(cell, plate_x, 0.7, 5.0, 5.0)
    rect(cell, "met3", plate_x - 0.14, VSS_RAIL[0], plate_x + 5.14, 0.7)
    wire(cell, "met4", pad_x, pad_y, load_x, pad_y, 0.4)
    wire(cell, "met4", load_x, pad_y, load_x, load_y, 0.4)
    for x in (plate_x + 1.5, plate_x + 3.5):
        via1(cell, x, sum(VSS_RAIL) / 2)
        via2(cell, x, sum(VSS_RAIL) / 2)

    # second stage and range inverter on a shared source
    gain = mos(cell, "n", after(stage), N_BOTTOM, 0.42, [9.0, 0.5], span=SPAN)
    column_drops(gain, ("out", "vss", "rngb"))
    gate_drops(gain, ("stage", "rng"), 1)

    # input pair: Xinp and Xinn in W=2.5 fingers, ABBA twice, so that both centroids fall on
    # the middle of the diffusion, with a dummy at each end so that no active finger sits at an
    # edge. It has its own n-well on tail (its bulk), tapped at both sides.
    tap_left = after(gain) + 0.6
    x = tap_left + 0.34 + 0.5 + 0.145
    pair = mos(cell, "p", x, PAIR_BOTTOM, PAIR_W, 0.5, fingers=len(PAIR_FINGERS) + 2,
               lvt=True, well=False)
    tap_right = pair.contacts[-1] + 0.145 + 0.5
    for x1 in (tap_left, tap_right):
        tap_bar(cell, "n", x1, pair.bottom, x1 + 0.34, pair.top, metal=False)
    y = pair.middle
    rect(cell, "li", tap_left, y - 0.085, pair.contacts[0], y + 0.085)
    rect(cell, "li", pair.contacts[-1], y - 0.085, tap_right + 0.34, y + 0.085)
    rect(cell, "nwell", tap_left - 0.18, pair.bottom - 0.18, tap_right + 0.52, pair.top + 0.18)

    # pair drains land on the stage and mirror tracks where these cross the diffusion, and the
    # shared sources go up to tail
    for k, x in enumerate(pair.contacts):
        if k % 2 == 1 or k in (0, len(pair.contacts) - 1):
            drop("tail", x, pair.top - 0.3)
        else:
            net = "stage" if PAIR_FINGERS[k - 1] == "a" else "mirror"
            drop(net, x, TRACKS[net])

    # pair gates: Xinp from a bar above, Xinn from a bar below, each bar far enough from the
    # diffusion to pass the other device's gate ends; the dummies tie to tail at their own ends
    a = [i + 1 for i, f in enumerate(PAIR_FINGERS) if f == "a"]
    b = [i + 1 for i, f in enumerate(PAIR_FINGERS) if f == "b"]
    inp_x = tap_right + 0.34 + 0.6
    inn_x = tap_left - 0.6
    inp_y = gate_bar(cell, pair, 1, pads=[inp_x], which=a, y=pair.top + 0.505)
    inn_y = gate_bar(cell, pair, -1, pads=[inn_x], which=b, y=pair.bottom - 0.505)
    mcon(cell, inp_x, inp_y)
    mcon(cell, inn_x, inn_y)
    y = gate_bar(cell, pair, 1, which=[0])
    rect(cell, "li", pair.contacts[0] - 0.085, pair.top - 0.3, pair.gates[0] + 0.085, y + 0.165)
    y = gate_bar(cell, pair, -1, which=[len(pair.gates) - 1])
    rect(cell, "li", pair.gates[-1] - 0.085, y - 0.165, pair.contacts[-1] + 0.085,
         pair.bottom + 0.3)

    # Current mirror: one W=0.5 L=16 finger in each of four stacked diffusions, Xdiode1,
    # Xload1, Xload2 and Xdiode2 from the bottom (ABBA), so that the centroids of diode and load
    # coincide in x and y. Stacked, it fits right of the pair within the width of the bias
    # units. One poly crosses all four, so the gates share a single pad. The drains face the
    # pair to keep the stage and mirror tracks short.
    fingers = [mos(cell, "n", inp_x + 1.0, N_BOTTOM + 0.9 * i, 0.5, 16.0) for i in range(4)]
    bottom, top = fingers[0], fingers[-1]
    drain, source = top.contacts
    pad, y = drain + 0.6, top.top + 0.4
    rect(cell, "poly", top.gates[0] - 8.0, bottom.top, top.gates[0] + 8.0, y + GATE_BAR / 2)
    # one nsdm over the stack, because the fingers' own implants leave gaps under nsdm spacing
    rect(cell, "nsdm", drain - 0.27, bottom.bottom - 0.125, source + 0.27, top.top + 0.125)
    to_rail(cell, source, top, VSS_RAIL)
    for dev in (bottom, top):
        drop("mirror", drain, dev.middle)
    rect(cell, "li", drain - 0.085, fingers[1].middle, drain + 0.085, fingers[2].middle)
    rect(cell, "li", drain - 0.665, TRACKS["stage"] - 0.125, drain, TRACKS["stage"] + 0.125)
    drop("stage", drain - 0.55, TRACKS["stage"])
    square(cell, "licon", pad, y, 0.17)
    square(cell, "npc", pad, y, 0.37)
    rect(cell, "li", pad - 0.085, y - 0.165, pad + 0.085, y + 0.165)
    drop("mirror", pad, y)

    # vss rail
    tap_bar(cell, "p", 0.0, VSS_RAIL[0], right, VSS_RAIL[1])

    # tracks
    for net, xs in lands.items():
        wire(cell, "met2", min(xs), TRACKS[net], max(xs), TRACKS[net], TRACK_WIDTH)

    # ports
    for net in ("vbp", "en", "rng", "out"):
        label(cell, "met2", net, min(lands[net]), TRACKS[net])
    label(cell, "met1", "inp", inp_x, inp_y)
    label(cell, "met1", "inn", inn_x, inn_y)
    label(cell, "met1", "vdd", 0.3, sum(VDD_RAIL) / 2)
    label(cell, "met1", "vss", 0.3, sum(VSS_RAIL) / 2)

    write(layout, path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/comparator.gds")
