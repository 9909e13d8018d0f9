# Second integrator layout: ota2_core, ota2_cmfb and rc2 as leaf cells, and int2 placing and wiring them

import os
import sys

from draw import *  # noqa: F401,F403

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
setup(OUT, "int2_")


# ota2_cmfb

def ota2_cmfb():
    return cmfb_cell("ota2_cmfb", dict(w=8, l=0.5, nf=1))


# ota2_core

def ota2_core():
    # The spines of the two stages' inputs and outputs run most of the cell's height, so quiet
    # nets sit between them. Side by side, x1n and outp coupled 18 fF against 1 fF for x1p and outn.
    # The supplies and vbn come first, in the CMFB amplifier's columns.
    blk = Block("ota2_core", ["vss", "vdd", "vbn", "tail1", "inp", "inn", "tailf", "x1p", "x1n", "tail2", "vbp",
                              "outp", "outn", "sense2", "ctl2", "sense1", "ctl1"])
    dn = ("vss", None, None)

    # compensation and sense
    y = ota_passives(blk, 13)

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
    y = pfet_rows(blk, y, [(dict(w=12, l=1, nf=1), [("vbp", "x1p", "vdd"), ("vbp", "x1n", "vdd")]),
                           (dict(w=8, l=1, nf=1), [("ctl1", "x1p", "vdd"), ("ctl1", "x1n", "vdd")]),
                           (dict(w=39, l=1, nf=2), cc(("vbp", "outp", "vdd"), ("vbp", "outn", "vdd"))),
                           (dict(w=24, l=1, nf=1), cc(("ctl2", "outp", "vdd"), ("ctl2", "outn", "vdd")))])
    blk.finish(["inp", "inn", "outp", "outn", "sense1", "ctl1", "sense2", "ctl2", "vbn", "vbp", "vdd", "vss"])
    return blk.cell


# rc2

def rc2():
    dac = [f"d{s}{k}" for k in range(1, 8) for s in "pn"]
    # The nets that load OTA2 take the spines nearest the devices, which keeps their tracks short.
    # A top plate's net sits on the virtual ground while its bit is on and on the output while it is
    # off, so any coupling between two of the nets below that differ in state counts in C2. A vss
    # spine stands between every two of them but the virtual grounds of one side.
    inverted = [f"n{s}{k}" for s in "pn" for k in range(5)]
    across = ([f"tn{k}" for k in range(4, -1, -1)] + ["outp", "zn sn", "sp zp", "outn"]
              + [f"tp{k}" for k in range(5)])
    spines = [net for group in across for net in ("vss", *group.split())]
    blk = Block("rc2", dac + ["xp", "xn", "vdd", "rst"] + [f"b{k}" for k in range(5)] + inverted + spines)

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
    # The fixed plates' gap makes their row as wide as the unit rows. These rows and the switch rows
    # shield their tracks from each other as the spines are.
    y = bank_array(blk, y, 2.92, 11, 13.22, 2.05, {"p": "zp", "n": "zn"}, shield="vss")

    # bank switches and reset
    y = bank_switches(blk, y, 0.42, {"p": "zp", "n": "zn"}, shielded=True)

    blk.finish(["xp", "xn", "sp", "sn", "outp", "outn"] + [f"dp{k}" for k in range(1, 8)]
               + [f"dn{k}" for k in range(1, 8)] + [f"b{k}" for k in range(4, -1, -1)] + ["rst", "vdd", "vss"])
    return blk.cell


# int2

WIRES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "circuits", "int2_wires.spice")


if __name__ == "__main__":
    integrator(2, (ota2_cmfb, ota2_core, rc2), OUT, WIRES, sys.argv[2] if len(sys.argv) > 2 else None)
