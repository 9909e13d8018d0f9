# Flash quantizer layout: the ladder as a leaf cell, and quantizer placing it under a row of the seven comparators

import os
import sys

from draw import *  # noqa: F401,F403
from comparator import comparator

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
TAPS = [f"t{k}" for k in range(1, 8)]


# ladder

def ladder():
    blk = Block("ladder", ["vss", "vrefn", "vrefp", "vcm"])
    unit = dict(l=4)
    strip = device("rpo141", **unit)[4].width() * 0.001
    caps = [(dict(w=15, l=15), "vcm", "vss")] + [(dict(w=16, l=16), tap, "vss") for tap in TAPS]
    gap = 1.5
    height = max(device("mim", **p)[4].height() * 0.001 for p, *_ in caps)

    def span(group):
        return sum(device("mim", **p)[4].width() * 0.001 for p, *_ in group) + gap * (len(group) - 1)

    # one band of tracks between the capacitors below and the string above
    band = TAPS + ["vcm", "vss", "vrefn", "vrefp"]
    y0 = round(0.4 + height + 1.2, 2)
    tracks = {net: y0 + 0.5 + i * TRACK for i, net in enumerate(band)}

    # string
    # One strip a unit, joined in turn at top and bottom, so the taps alternate between the two ends.
    # XRCM sits at the left end, beyond a dummy.
    taps = {11 + 3 * i: tap for i, tap in enumerate(TAPS)}
    nodes = ["vrefn"] + [taps.get(k, f"n{k}") for k in range(1, 40)] + ["vrefp"]
    dummy = ("rpo141", unit, "vss", "vss", 1)
    units = ([("rpo141", unit, "t4", "vcm", 1), dummy] + [("rpo141", unit, a, b, 1) for a, b in zip(nodes, nodes[1:])]
             + [dummy])
    # The string's position keeps the m3 lines of XRCM and the left dummy between the drops of the
    # capacitors below, which reach across the band to their tracks.
    left = round(1.0 + span(caps[:4]) + 2.0 - (2 + nodes.index("t1")) * strip, 2)
    y, right = res_row(blk, y0, units, x0=left, order=band, chain=True)
    ring(blk, "vss", left - 1.5, y0 - 0.3, right + 1.5, y + 0.6)

    # vcm and tap decoupling, in two groups with the taps' lines between them
    cap_row(blk, -1.2, caps[:4], x0=1.0, gap=gap, tracks=tracks)
    cap_row(blk, -1.2, caps[4:], x0=round(blk.joints["t7"][0] + 1.0, 2), gap=gap, tracks=tracks)

    # taps
    # Each tap leaves upward in m3 from its joint, over the strips, to the cell's top edge, and
    # reaches its capacitor through its track in the band.
    edge = y + 2.0
    middle = (y0 + y) / 2
    lines = {}
    for tap in TAPS:
        x, joint = blk.joints[tap]
        via = joint + (0.6 if joint < middle else -0.6)
        blk.via1(x, joint)
        box(blk.cell, L_M2, x - 0.2, min(joint, via) - 0.2, x + 0.2, max(joint, via) + 0.2)
        box(blk.cell, L_VIA2, x - 0.1, via - 0.1, x + 0.1, via + 0.1)
        box(blk.cell, L_VIA2, x - 0.1, tracks[tap] - 0.1, x + 0.1, tracks[tap] + 0.1)
        box(blk.cell, L_M3, x - 0.2, tracks[tap] - 0.2, x + 0.2, edge)
        label(blk.cell, L_M3, tap, x, edge - 0.5)
        lines[tap] = x
    for net, _, xs in blk.tracks:
        if net in lines:
            xs.append(lines[net])
    blk.finish(["vss", "vrefn", "vrefp", "vcm"])
    return blk.cell


# quantizer
# The comparators stand in a row above the ladder in the order of their codes. The channel between
# them carries the tap buses next to the ladder, then vbn, and the yn and yp pair between two vss
# buses; the clock and vdd run along the top of the row, as far from the taps as the cell allows.
# Each port leaves its spine along the spine's own column, down or up to its bus.

GAP = 1.0
LOWER = ["t1", "t7", "t2", "t6", "t3", "t5", "t4", "vbn", "vss", "yn", "yp", "vss2"]
UPPER = ["ckc", "vdd"]
SUPPLY = 2.0

# Buses next to the inputs and the clock stand three times the usual space off, because sidewall
# coupling makes up most of a bus's capacitance at the usual space. yp and yn couple differentially,
# where it counts twice.
SPACED = {"yp", "yn", "ckc"}


def channel(nets, y):
    """bus heights from y upward, the supplies wider"""
    heights = {}
    for i, net in enumerate(nets):
        if i:
            y += 1.2 if {net, nets[i - 1]} & SPACED else 0.4
        half = (SUPPLY if net in ("vss", "vdd") else 0.4) / 2
        heights[net] = round(y + half, 2)
        y += 2 * half
    return heights, y


def quantizer(cmp, lad):
    top = Assembly("quantizer")
    width = cmp.bbox().width() * 0.001
    row = 7 * width + 6 * GAP
    keys = [f"cmp{k}" for k in range(1, 8)]

    # ladder, centred under the row
    top.place("ladder", lad, round((row - lad.bbox().width() * 0.001) / 2, 2), 0.0)
    lower, y = channel(LOWER, round(lad.bbox().height() * 0.001 + 0.6, 1))

    # comparators
    base = round(y + 1.0, 1)
    for k, key in enumerate(keys):
        top.place(key, cmp, round(k * (width + GAP), 2), base)
    upper, _ = channel(UPPER, round(base + cmp.bbox().height() * 0.001 + 1.0, 1))
    x, low, high = top.x, top.bottom, top.top

    # ports of each comparator to their buses
    stops = {}

    def drop(net, key, port):
        top.route(net, [(x(key, port), low(key, port)), (x(key, port), lower[net])])
        stops.setdefault(net, []).append(x(key, port))

    def rise(net, key, port):
        top.route(net, [(x(key, port), high(key, port)), (x(key, port), upper[net])])
        stops.setdefault(net, []).append(x(key, port))

    for k, key in enumerate(keys, 1):
        drop(f"t{k}", key, "tp")
        drop(f"t{8 - k}", key, "tn")
        drop("yp", key, "inp")
        drop("yn", key, "inn")
        drop("vbn", key, "vbn")
        drop("vss", key, "vss")
        rise("ckc", key, "clk")
        rise("vdd", key, "vdd")

    # ladder taps and vss
    for net in TAPS + ["vss"]:
        top.route(net, [(x("ladder", net), high("ladder", net)), (x("ladder", net), lower[net])])
        stops[net].append(x("ladder", net))

    # buses
    for net, xs in stops.items():
        y = {**lower, **upper}[net]
        top.route(net, [(stop, y) for stop in sorted(set(xs))], SUPPLY if net in ("vss", "vdd") else 0.4)
    top.route("vss", [(x(key, "vss"), lower["vss2"]) for key in keys])

    # ports
    for net, key, port in [("yp", "cmp1", "inp"), ("yn", "cmp1", "inn"), ("vbn", "cmp1", "vbn"), ("vss", "cmp1", "vss")]:
        label(top.cell, L_M3, net, x(key, port), (low(key, port) + lower[net]) / 2)
    for net, key, port in [("ckc", "cmp1", "clk"), ("vdd", "cmp1", "vdd")]:
        label(top.cell, L_M3, net, x(key, port), (high(key, port) + upper[net]) / 2)
    for tap in TAPS:
        label(top.cell, L_M3, tap, x("ladder", tap), (high("ladder", tap) + lower[tap]) / 2)
    for net in ("vrefp", "vrefn", "vcm"):
        top.label("ladder", net)
    for k, key in enumerate(keys, 1):
        for port, net in (("q", f"c{k}"), ("qb", f"cb{k}")):
            b = top.pins[(key, port)]
            label(top.cell, L_M3, net, b.center().x * 0.001, b.center().y * 0.001)
    return top


WIRES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "quantizer_wires.spice")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    setup(OUT, "comparator_")
    cmp = comparator()
    setup(OUT, "ladder_")
    lad = ladder()
    top = quantizer(cmp, lad)
    for cell in (cmp, lad, top.cell):
        write(cell, os.path.join(OUT, cell.name + ".gds"))
    with open(TECH) as handle:
        loads = top.loads(coefficients(handle.read()))
    nets = ["yp", "yn"] + TAPS + ["ckc", "vbn"]
    write_loads(loads, WIRES, "layout/quantizer.py",
                [("quantizer", "buses along the comparators, with their drops from the spines and the ladder's taps", nets)])
    if len(sys.argv) > 2:
        render(os.path.join(OUT, "quantizer.gds"), sys.argv[2])
