# First integrator layout: ota1_core, ota1_cmfb and rc1 as leaf cells, and int1 placing and wiring them

import json
import os
import sys

from draw import *  # noqa: F401,F403

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
setup(OUT, "int1_")


# ota1_cmfb

def ota1_cmfb():
    blk = Block("ota1_cmfb", ["vss", "vdd", "vbn", "sense", "vcm", "ctl", "dump", "tail"])
    pair = dict(w=2, l=0.5, nf=1)
    tail = dict(w=8, l=1, nf=1)
    load = dict(w=8, l=1, nf=1)
    dn = ("vss", None, None)
    dp = ("vdd", None, None)
    a = ("sense", "dump", "tail")
    b = ("vcm", "ctl", "tail")
    y, right = mos_row(blk, "nfet", 0.4, [(tail, *dn), (tail, "vbn", "tail", "vss"), (tail, *dn)], x0=1.0)
    y, right2 = mos_row(blk, "nlvt", y, [(pair, *dn), (pair, *a), (pair, *b), (pair, *b), (pair, *a), (pair, *dn)], x0=1.0)
    x2 = max(right, right2) + 0.6
    ring(blk, "vss", -0.8, 0.0, x2, y + 0.4)
    start = y + 3.0
    y, right = mos_row(blk, "pfet", start + 0.4, [(load, *dp), (load, "dump", "dump", "vdd"), (load, "ctl", "ctl", "vdd"),
                                             (load, "ctl", "ctl", "vdd"), (load, "dump", "dump", "vdd"), (load, *dp)], x0=1.0)
    ring(blk, "vdd", -0.8, start, max(x2, right + 0.6), y + 0.4)
    blk.finish(["sense", "vcm", "ctl", "vbn", "vdd", "vss"])
    return blk.cell


# ota1_core

def ota1_core():
    blk = Block("ota1_core", ["vss", "vdd", "vbn", "vbp", "inp", "inn", "x1p", "x1n", "outp", "outn",
                              "sense1", "ctl1", "sense2", "ctl2", "tail1", "tail2", "tailf"])
    dn = ("vss", None, None)
    dp = ("vdd", None, None)

    # passives
    y = 0.4
    big = dict(w=11, l=11)
    p, n = (big, "x1p", "vss"), (big, "x1n", "vss")
    y, right = cap_row(blk, y, [p, n, n, p], x0=1.0)
    y, right = cap_row(blk, y, [n, p, p, n], x0=1.0)
    small = dict(w=4, l=4)
    y, right = cap_row(blk, y, [(small, "sense1", "x1p"), (small, "sense2", "outp"),
                                (small, "sense2", "outn"), (small, "sense1", "x1n")], x0=1.0)
    r1 = dict(l=62.5)
    dummy1 = ("rpo35", r1, "vss", "vss", 2)
    chain = {"p": ["x1p", "r1p1", "r1p2", "r1p3", "sense1"], "n": ["x1n", "r1n1", "r1n2", "r1n3", "sense1"]}
    used = {"p": 0, "n": 0}
    units = [dummy1]
    for side in "pnnpnppn":
        k = used[side]
        units.append(("rpo35", r1, chain[side][k], chain[side][k + 1], 2))
        used[side] += 1
    y, right = res_row(blk, y, units + [dummy1], x0=1.0)
    r2 = dict(l=25)
    dummy2 = ("rpo35", r2, "vss", "vss", 2)
    y, right = res_row(blk, y, [dummy2, ("rpo35", r2, "outp", "r2p", 2), ("rpo35", r2, "outn", "r2n", 2),
                                ("rpo35", r2, "r2n", "sense2", 2), ("rpo35", r2, "r2p", "sense2", 2), dummy2], x0=1.0)

    # nfets
    # Magic extracts every finger as a device of its own, which every simulation of the layout then
    # evaluates, so the fingers are few and wide. From 7 um up they also share the model bin of the
    # schematic's single devices.
    start = y + 1.0
    tail1, tail2, tailf = dict(w=20, l=1, nf=1), dict(w=16, l=1, nf=2), dict(w=20, l=1, nf=2)
    y, right = mos_row(blk, "nfet", start + 0.4, [(dict(w=20, l=1, nf=1), *dn), (tail1, "vbn", "tail1", "vss"),
                                                  (tail2, "vbn", "tail2", "vss"), (tailf, "vbn", "tailf", "vss"),
                                                  (dict(w=20, l=1, nf=1), *dn)], x0=1.0)
    rights = [right]
    # input pair in 10 um fingers, which keeps its gate resistance well below the input resistors
    for size, a, b in ((dict(w=10, l=0.5, nf=2), ("inp", "x1p", "tail1"), ("inn", "x1n", "tail1")),
                       (dict(w=12, l=0.35, nf=1), ("x1p", "outp", "tail2"), ("x1n", "outn", "tail2")),
                       (dict(w=15, l=0.35, nf=1), ("inn", "outp", "tailf"), ("inp", "outn", "tailf"))):
        dummy = (dict(size, nf=1), *dn)
        y, right = mos_row(blk, "nlvt", y, [dummy] + [(size, *u) for u in cc(a, b)] + [dummy], x0=1.0)
        rights.append(right)
    x2 = max(rights) + 0.6
    ring(blk, "vss", -0.8, start, x2, y + 0.4)

    # pfets
    rows = []
    for size, a, b in ((dict(w=12, l=1, nf=1), ("vbp", "x1p", "vdd"), ("vbp", "x1n", "vdd")),
                       (dict(w=8, l=1, nf=1), ("ctl1", "x1p", "vdd"), ("ctl1", "x1n", "vdd")),
                       (dict(w=24, l=1, nf=1), ("vbp", "outp", "vdd"), ("vbp", "outn", "vdd")),
                       (dict(w=24, l=1, nf=2), ("ctl2", "outp", "vdd"), ("ctl2", "outn", "vdd"))):
        dummy = (dict(size, nf=1), *dp)
        rows.append([dummy] + [(size, *u) for u in cc(a, b)] + [dummy])
    x2 = max(row_width("pfet", units) for units in rows) + 1.6
    start = y + 3.0
    y = start + 0.4
    for units in rows:
        y, right = mos_row(blk, "pfet", y, units, x0=1.0, taps=(-0.8, x2))
    ring(blk, "vdd", -0.8, start, x2, y + 0.4)
    blk.finish(["inp", "inn", "outp", "outn", "sense1", "ctl1", "sense2", "ctl2", "vbn", "vbp", "vdd", "vss"])
    return blk.cell


# rc1

def write_units(blk, path, nets):
    """centre x (um) of each DAC1 and R_in1 unit, for the model's gradient term"""
    units = [dict(net=start, to=end, x_um=round((left + right) / 2, 4), width_um=round(right - left, 4))
             for start, end, left, right in blk.resistors if start in nets]
    if sorted(u["net"] for u in units) != sorted(nets):
        raise RuntimeError(f"{blk.cell.name}: resistor row does not hold each of {', '.join(nets)} once")
    with open(path, "w") as handle:
        json.dump({"cell": blk.cell.name, "units": units}, handle, indent=1)
        handle.write("\n")


def rc1():
    dac = [f"d{s}{k}" for k in range(1, 8) for s in "pn"]
    switched = [f"{kind}{s}{k}" for kind in "nt" for s in "pn" for k in range(5)]
    blk = Block("rc1", ["outp", "outn", "vss", "vdd", "rst"] + [f"b{k}" for k in range(5)] + switched
                + ["sp", "sn", "inp", "inn", "yp", "yn"] + dac)

    # input, DAC1 and resonator resistors
    # R_fb segments are drawn as four series strips each, which LVS merges back into one.
    unit = dict(w=2.85, l=152.15)
    rin = dict(w=2.85, l=42.58)
    fb = dict(l=111.05)
    dummy = ("rpo285", unit, "vss", "vss", 2)
    # DAC1 units in common centroid
    # Each bit's p and n unit sit at the same distance either side of the row's centre, and R_in1
    # in the middle, so a linear gradient of the sheet resistance leaves every bit's weight and the
    # input resistance unchanged to first order.
    units = [dummy]
    for name in "p7 n6 p5 n4 p3 n2 p1 inp inn n1 p2 n3 p4 n5 p6 n7".split():
        if name.startswith("in"):
            units.append(("rpo285", rin, name, "sp" if name == "inp" else "sn", 2))
        else:
            units.append(("rpo285", unit, f"d{name}", "sn" if name[0] == "p" else "sp", 4))
    units.append(dummy)
    fb_chain = {"p": ["yp", "fp1", "fp2", "fp3", "sn"], "n": ["yn", "fn1", "fn2", "fn3", "sp"]}
    count = {"p": 0, "n": 0}
    units.append(("rpo35", fb, "vss", "vss", 2))
    for side in "pnnpnppn":
        k = count[side]
        units.append(("rpo35", fb, fb_chain[side][k], fb_chain[side][k + 1], 4))
        count[side] += 1
    units.append(("rpo35", fb, "vss", "vss", 2))
    # Each bit's dp and dn tracks run side by side over the same span, with a vss shield track between
    # bits, so both lines of a bit carry the same capacitance whatever the other bits do.
    order = ["vss"] + [net for k in range(1, 8) for net in (f"dp{k}", f"dn{k}", "vss")]
    pairs = [(f"dp{k}", f"dn{k}") for k in range(1, 8)]
    y, right = res_row(blk, 0.4, units, x0=1.0, order=order, pairs=pairs)
    write_units(blk, os.path.join(OUT, "dac1_units.json"), dac + ["inp", "inn"])

    # C1 and both banks, common centroid, in a ring of dummies
    # Every unit pairs with its point reflection, which belongs to the same bit of the same side.
    # Bit 0 has one unit a side, so its two units face each other instead.
    size = dict(w=5.415, l=5.415)
    columns = 14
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
    c1 = dict(w=24.51, l=24.51)
    p, n = (c1, "sp", "outn"), (c1, "sn", "outp")
    y, right = cap_row(blk, y, [blank, p, n, n, p, blank], x0=1.0, gap=3.8)
    for r in range(1, rows_each + 1):
        y, right = cap_row(blk, y, unit_row(r), x0=1.0)
    y, right = cap_row(blk, y, [blank] * (columns + 2), x0=1.0)

    # bank switches and reset
    nlvt, plvt, inverter = [], [], []
    for side, virtual, out in (("p", "sp", "outn"), ("n", "sn", "outp")):
        for k in range(5):
            w = 0.5 * 2 ** k
            nsize, psize = dict(w=w, l=0.35, nf=1), dict(w=2 * w, l=0.35, nf=1)
            t, nk = f"t{side}{k}", f"n{side}{k}"
            nlvt += [(nsize, f"b{k}", virtual, t), (nsize, nk, out, t)]
            plvt += [(psize, nk, virtual, t), (psize, f"b{k}", out, t)]
            inverter.append((f"b{k}", nk))
    reset = dict(w=2, l=0.35, nf=1)
    nlvt += [(reset, "rst", "sp", "outn"), (reset, "rst", "sn", "outp")]
    ndummy = (dict(w=0.5, l=0.35, nf=1), "vss", None, None)
    pdummy = (dict(w=1, l=0.35, nf=1), "vdd", None, None)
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

    blk.finish(["inp", "inn", "sp", "sn", "outp", "outn", "yp", "yn"] + dac
               + [f"b{k}" for k in range(5)] + ["rst", "vdd", "vss"])
    return blk.cell


# int1

WIRES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "int1_wires.spice")


if __name__ == "__main__":
    integrator(1, (ota1_cmfb, ota1_core, rc1), OUT, WIRES, sys.argv[2] if len(sys.argv) > 2 else None)
