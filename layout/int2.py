# Second integrator layout: ota2_core, ota2_cmfb and rc2 as leaf cells, and int2 placing and wiring them

import os
import sys

from draw import *  # noqa: F401,F403

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
setup(OUT, "int2_")


# ota2_cmfb

def ota2_cmfb():
    blk = Block("ota2_cmfb", ["vss", "vdd", "vbn", "sense", "vcm", "ctl", "dump", "tail"])
    pair = dict(w=8, l=0.5, nf=1)
    tail = dict(w=8, l=1, nf=1)
    load = dict(w=8, l=1, nf=1)
    dn = ("vss", None, None)
    dp = ("vdd", None, None)
    a = ("sense", "dump", "tail")
    b = ("vcm", "ctl", "tail")

    # nfets
    y, right = mos_row(blk, "nfet", 0.4, [(tail, *dn), (tail, "vbn", "tail", "vss"), (tail, *dn)], x0=1.0)
    y, right2 = mos_row(blk, "nlvt", y, [(pair, *dn)] + [(pair, *u) for u in cc(a, b)] + [(pair, *dn)], x0=1.0)
    x2 = max(right, right2) + 0.6
    ring(blk, "vss", -0.8, 0.0, x2, y + 0.4)

    # pfets
    start = y + 3.0
    loads = cc(("dump", "dump", "vdd"), ("ctl", "ctl", "vdd"))
    y, right = mos_row(blk, "pfet", start + 0.4, [(load, *dp)] + [(load, *u) for u in loads] + [(load, *dp)], x0=1.0)
    ring(blk, "vdd", -0.8, start, max(x2, right + 0.6), y + 0.4)
    blk.finish(["sense", "vcm", "ctl", "vbn", "vdd", "vss"])
    return blk.cell


# ota2_core

def ota2_core():
    # The spines of the two stages' inputs and outputs run most of the cell's height, so quiet
    # nets sit between them. Side by side, x1n and outp coupled 18 fF against 1 fF for x1p and outn.
    # The supplies and vbn come first, in the CMFB amplifier's columns.
    blk = Block("ota2_core", ["vss", "vdd", "vbn", "tail1", "inp", "inn", "tailf", "x1p", "x1n", "tail2", "vbp",
                              "outp", "outn", "sense2", "ctl2", "sense1", "ctl1"])
    dn = ("vss", None, None)
    dp = ("vdd", None, None)

    # compensation and sense capacitors
    y = 0.4
    big = dict(w=13, l=13)
    p, n = (big, "x1p", "vss"), (big, "x1n", "vss")
    y, right = cap_row(blk, y, [p, n, n, p], x0=1.0)
    y, right = cap_row(blk, y, [n, p, p, n], x0=1.0)
    small = dict(w=4, l=4)
    y, right = cap_row(blk, y, [(small, "sense1", "x1p"), (small, "sense2", "outp"),
                                (small, "sense2", "outn"), (small, "sense1", "x1n")], x0=1.0)

    # sense resistors, two strips a unit
    r1 = dict(l=62.5)
    dummy1 = ("rpo35", r1, "vss", "vss", 2)
    chain = {"p": ["x1p", "r1p2", "r1p4", "r1p6", "sense1"], "n": ["x1n", "r1n2", "r1n4", "r1n6", "sense1"]}
    used = {"p": 0, "n": 0}
    units = [dummy1]
    for side in "pnnpnppn":
        k = used[side]
        units.append(("rpo35", r1, chain[side][k], chain[side][k + 1], 2))
        used[side] += 1
    y, right = res_row(blk, y, units + [dummy1], x0=1.0)
    r2 = dict(l=25)
    dummy2 = ("rpo35", r2, "vss", "vss", 2)
    y, right = res_row(blk, y, [dummy2, ("rpo35", r2, "outp", "r2p2", 2), ("rpo35", r2, "outn", "r2n2", 2),
                                ("rpo35", r2, "r2n2", "sense2", 2), ("rpo35", r2, "r2p2", "sense2", 2), dummy2], x0=1.0)

    # nfets
    start = y + 1.0
    edge = (dict(w=20, l=1, nf=1), *dn)
    tails = [edge, (dict(w=10, l=1, nf=1), "vbn", "tail1", "vss"), (dict(w=20, l=1, nf=1), "vbn", "tail2", "vss"),
             (dict(w=18, l=1, nf=4), "vbn", "tailf", "vss"), edge]
    y, right = mos_row(blk, "nfet", start + 0.4, tails, x0=1.0)
    rights = [right]
    # The input pair has one 10 um finger a side, because halves would leave the schematic's model
    # bin, so it is drawn as dummy, A, B, dummy. Its offset is shaped by the first integrator.
    pairs = [(dict(w=10, l=0.35, nf=1), [("inp", "x1p", "tail1"), ("inn", "x1n", "tail1")]),
             (dict(w=12, l=0.35, nf=1), cc(("x1p", "outp", "tail2"), ("x1n", "outn", "tail2"))),
             (dict(w=20, l=0.35, nf=1), cc(("inn", "outp", "tailf"), ("inp", "outn", "tailf")))]
    for size, order in pairs:
        dummy = (dict(size, nf=1), *dn)
        y, right = mos_row(blk, "nlvt", y, [dummy] + [(size, *u) for u in order] + [dummy], x0=1.0)
        rights.append(right)
    x2 = max(rights) + 0.6
    ring(blk, "vss", -0.8, start, x2, y + 0.4)

    # pfets
    # ML1 and MC1 have one finger a side too, drawn as dummy, A, B, dummy like the input pair
    rows = []
    for size, order in ((dict(w=12, l=1, nf=1), [("vbp", "x1p", "vdd"), ("vbp", "x1n", "vdd")]),
                        (dict(w=8, l=1, nf=1), [("ctl1", "x1p", "vdd"), ("ctl1", "x1n", "vdd")]),
                        (dict(w=39, l=1, nf=2), cc(("vbp", "outp", "vdd"), ("vbp", "outn", "vdd"))),
                        (dict(w=24, l=1, nf=1), cc(("ctl2", "outp", "vdd"), ("ctl2", "outn", "vdd")))):
        dummy = (dict(size, nf=1), *dp)
        rows.append([dummy] + [(size, *u) for u in order] + [dummy])
    x2 = max(row_width("pfet", units) for units in rows) + 1.6
    start = y + 3.0
    y = start + 0.4
    for units in rows:
        y, right = mos_row(blk, "pfet", y, units, x0=1.0, taps=(-0.8, x2))
    ring(blk, "vdd", -0.8, start, x2, y + 0.4)
    blk.finish(["inp", "inn", "outp", "outn", "sense1", "ctl1", "sense2", "ctl2", "vbn", "vbp", "vdd", "vss"])
    return blk.cell


# rc2

def rc2():
    dac = [f"d{s}{k}" for k in range(1, 8) for s in "pn"]
    # The nets that load OTA2 take the spines nearest the devices, which keeps their tracks short.
    # A vss spine parts the two sides, and no spine faces the other side's summing node or R_z.
    inverted = [f"n{s}{k}" for s in "pn" for k in range(5)]
    blk = Block("rc2", dac + ["xp", "xn", "vdd", "rst"] + [f"b{k}" for k in range(5)] + inverted
                + [f"tn{k}" for k in range(4, -1, -1)] + ["outp", "zn", "sn", "vss", "sp", "zp", "outn"]
                + [f"tp{k}" for k in range(5)])

    # R2, R_z and DAC2 units in common centroid
    # Each bit's p and n unit sit at the same distance either side of the row's centre, and R2 and
    # R_z in the middle. Sides alternate outward from the centre on both halves, and each width's
    # group ends in a dummy of its own width.
    unit = dict(l=89.76)
    r2 = dict(w=2.85, l=60.5)
    rz = dict(w=2.85, l=56.25)
    thin = ("rpo35", unit, "vss", "vss", 2)
    wide = ("rpo285", rz, "vss", "vss", 2)
    middle = {"xp": (r2, "xp", "sp"), "xn": (r2, "xn", "sn"), "zp": (rz, "sp", "zp"), "zn": (rz, "sn", "zn")}

    def units_of(names):
        return [("rpo35", unit, f"d{name}", "sn" if name[0] == "p" else "sp", 2) for name in names.split()]

    units = ([thin] + units_of("p7 n6 p5 n4 p3 n2 p1") + [thin, wide]
             + [("rpo285", *middle[name], 2) for name in "zn xp xn zp".split()]
             + [wide, thin] + units_of("n1 p2 n3 p4 n5 p6 n7") + [thin])
    # Each bit's dp and dn tracks run side by side over the same span, with a vss shield track between
    # bits, so both lines of a bit carry the same capacitance whatever the other bits do.
    order = ["vss"] + [net for k in range(1, 8) for net in (f"dp{k}", f"dn{k}", "vss")]
    pairs = [(f"dp{k}", f"dn{k}") for k in range(1, 8)]
    y, right = res_row(blk, 0.4, units, x0=1.0, order=order, pairs=pairs)

    # C2 and both banks, common centroid, in a ring of dummies
    # Every unit pairs with its point reflection, which belongs to the same bit of the same side.
    # Bit 0 has one unit a side, so its two units face each other instead.
    size = dict(w=2.96, l=2.96)
    columns = 11
    rows_each = 3
    demands = []
    for bit in (4, 3, 2, 1):
        for _ in range(2 ** bit // 2):
            demands += [("p", bit), ("n", bit)]
    grid = {}
    slots = [(r, c) for r in range(1, rows_each + 1) for c in range(columns)]
    for (r, c), demand in zip(slots, demands):
        grid[(r, c)] = grid[(-r, columns - 1 - c)] = demand
    r, c = slots[len(demands)]
    grid[(r, c)], grid[(-r, columns - 1 - c)] = ("p", 0), ("n", 0)
    plate = {"p": "outn", "n": "outp"}
    blank = (size, "vss", "vss")

    def unit_row(r):
        caps = [blank]
        for c in range(columns):
            side_bit = grid.get((r, c))
            caps.append((size, f"t{side_bit[0]}{side_bit[1]}", plate[side_bit[0]]) if side_bit else blank)
        return caps + [blank]

    y, right = cap_row(blk, y, [blank] * (columns + 2), x0=1.0)
    for r in range(-rows_each, 0):
        y, right = cap_row(blk, y, unit_row(r), x0=1.0)
    # gap set so that the C2 row spans the unit rows
    c2 = dict(w=13.63, l=13.63)
    p, n = (c2, "zp", "outn"), (c2, "zn", "outp")
    y, right = cap_row(blk, y, [blank, p, n, n, p, blank], x0=1.0, gap=1.81)
    for r in range(1, rows_each + 1):
        y, right = cap_row(blk, y, unit_row(r), x0=1.0)
    y, right = cap_row(blk, y, [blank] * (columns + 2), x0=1.0)

    # bank switches and reset
    nlvt, plvt, inverter = [], [], []
    for side, virtual, out in (("p", "zp", "outn"), ("n", "zn", "outp")):
        for k in range(5):
            w = 0.42 * 2 ** k
            nsize, psize = dict(w=w, l=0.35, nf=1), dict(w=2 * w, l=0.35, nf=1)
            t, nk = f"t{side}{k}", f"n{side}{k}"
            nlvt += [(nsize, f"b{k}", virtual, t), (nsize, nk, out, t)]
            plvt += [(psize, nk, virtual, t), (psize, f"b{k}", out, t)]
            inverter.append((f"b{k}", nk))
    reset = dict(w=2, l=0.35, nf=1)
    nlvt += [(reset, "rst", "sp", "outn"), (reset, "rst", "sn", "outp")]
    ndummy = (dict(w=0.42, l=0.35, nf=1), "vss", None, None)
    pdummy = (dict(w=0.84, l=0.35, nf=1), "vdd", None, None)
    small_n, small_p = dict(w=0.42, l=0.15, nf=1), dict(w=0.84, l=0.15, nf=1)
    nrows = [("nlvt", [ndummy] + nlvt + [ndummy]),
             ("nfet", [(small_n, "vss", None, None)] + [(small_n, b, nk, "vss") for b, nk in inverter]
              + [(small_n, "vss", None, None)])]
    prows = [("plvt", [pdummy] + plvt + [pdummy]),
             ("pfet", [(small_p, "vdd", None, None)] + [(small_p, b, nk, "vdd") for b, nk in inverter]
              + [(small_p, "vdd", None, None)])]
    for rows, net, gap in ((nrows, "vss", 1.0), (prows, "vdd", 3.0)):
        x2 = max(row_width(kind, units) for kind, units in rows) + 1.6
        start = y + gap
        y = start + 0.4
        for kind, units in rows:
            y, right = mos_row(blk, kind, y, units, x0=1.0, taps=(-0.8, x2))
        ring(blk, net, -0.8, start, x2, y + 0.4)

    blk.finish(["xp", "xn", "sp", "sn", "outp", "outn"] + [f"dp{k}" for k in range(1, 8)]
               + [f"dn{k}" for k in range(1, 8)] + [f"b{k}" for k in range(4, -1, -1)] + ["rst", "vdd", "vss"])
    return blk.cell


# int2

WIRES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "int2_wires.spice")


if __name__ == "__main__":
    integrator(2, (ota2_cmfb, ota2_core, rc2), OUT, WIRES, sys.argv[2] if len(sys.argv) > 2 else None)
