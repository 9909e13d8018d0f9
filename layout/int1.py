# First integrator layout: ota1_core, ota1_cmfb and rc1 as leaf cells, and int1 placing and wiring them

import json
import os
import sys

from draw import *  # noqa: F401,F403

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
setup(OUT, "int1_")


# ota1_cmfb

def ota1_cmfb():
    return cmfb_cell("ota1_cmfb", dict(w=2, l=0.5, nf=1))


# ota1_core

def ota1_core():
    blk = Block("ota1_core", ["vss", "vdd", "vbn", "vbp", "inp", "inn", "x1p", "x1n", "outp", "outn",
                              "sense1", "ctl1", "sense2", "ctl2", "tail1", "tail2", "tailf"])
    dn = ("vss", None, None)

    # passives
    y = ota_passives(blk, 11)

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
    y = pfet_rows(blk, y, [(dict(w=12, l=1, nf=1), cc(("vbp", "x1p", "vdd"), ("vbp", "x1n", "vdd"))),
                           (dict(w=8, l=1, nf=1), cc(("ctl1", "x1p", "vdd"), ("ctl1", "x1n", "vdd"))),
                           (dict(w=24, l=1, nf=1), cc(("vbp", "outp", "vdd"), ("vbp", "outn", "vdd"))),
                           (dict(w=24, l=1, nf=2), cc(("ctl2", "outp", "vdd"), ("ctl2", "outn", "vdd")))])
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
    y = bank_array(blk, y, 5.415, 14, 24.51, 3.8, {"p": "sp", "n": "sn"})

    # bank switches and reset
    y = bank_switches(blk, y, 0.5, {"p": "sp", "n": "sn"})

    blk.finish(["inp", "inn", "sp", "sn", "outp", "outn", "yp", "yn"] + dac
               + [f"b{k}" for k in range(5)] + ["rst", "vdd", "vss"])
    return blk.cell


# int1

WIRES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "int1_wires.spice")


if __name__ == "__main__":
    integrator(1, (ota1_cmfb, ota1_core, rc1), OUT, WIRES, sys.argv[2] if len(sys.argv) > 2 else None)
