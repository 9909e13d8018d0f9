# Flash comparator as one leaf cell, which the quantizer places seven times in a row along the ladder

import os
import sys

from draw import *  # noqa: F401,F403

# The cell is drawn as two mirror-image halves about the StrongARM's axis. The nets of the latch
# side that ML1 drives (pb, x1, o1, q) have their spines on the left and their counterparts on the
# right, at the same distance, so each net of a pair carries the same wiring and crossings. With
# every spine on one side, o1 carried 4.7 fF more than o2 and the clock coupled 0.9 fF more into pa
# than into pb, which outweighed a 5 mV input.
# A column holds one net of the preamp below and one of the latch above, whose spines never meet,
# which keeps the cell narrow. Columns are listed from the devices outward.
LEFT = [("pb", "o1"), ("sa", "x1"), ("tp", "q"), ("vss",), ("inp", "clk"), ("vbn",)]
RIGHT = [("pa", "o2"), ("sb", "x2"), ("tn", "qb"), ("inn", "vdd")]
PORTS = ["inp", "inn", "tp", "tn", "clk", "q", "qb", "vbn", "vdd", "vss"]

# Tracks of these nets run over both halves, so that they cross both nets of every pair.
COMMON = ("vss", "vdd", "clk", "vbn")


def comparator():
    dn = ("vss", None, None)
    dp = ("vdd", None, None)

    # preamp
    # The two pairs are common centroid in rows of their own, either side of the tails, so that both
    # tail nodes reach equally far. The second pair's row is the first with the sides exchanged, and
    # its tracks come in the mirrored order.
    tail = dict(w=4, l=1, nf=1)
    pair = dict(w=7, l=0.5, nf=1)
    tails = [(tail, *dn), (tail, "vbn", "sa", "vss"), (tail, "vbn", "vss", "sb"), (tail, *dn)]
    pair1 = [(pair, *dn)] + [(pair, *u) for u in cc(("inp", "pa", "sa"), ("tp", "pb", "sa"))] + [(pair, *dn)]
    pair2 = [(pair, *dn)] + [(pair, *u) for u in cc(("inn", "pb", "sb"), ("tn", "pa", "sb"))] + [(pair, *dn)]

    # StrongARM and SR latch
    # Each pair alternates A, B, A, B with the second device of a pair drawn source for drain, so
    # the row is side 1 mirrored onto side 2. MC stands on the axis.
    latch, cross, clock = dict(w=5, l=0.3, nf=1), dict(w=3, l=0.3, nf=1), dict(w=4, l=0.15, nf=1)
    small_n, small_p = dict(w=1, l=0.15, nf=1), dict(w=1, l=0.15, nf=1)
    ml1, ml2 = (latch, "pb", "x1", "ts"), (latch, "pa", "ts", "x2")
    mn1, mn2 = (cross, "o2", "o1", "x1"), (cross, "o1", "x2", "o2")
    mp1, mp2 = (cross, "o2", "o1", "vdd"), (cross, "o1", "vdd", "o2")
    # Of two tracks of a pair in one row, the lower one crosses more of the drops to the tracks above
    # it, so the side that comes first changes from row to row. The rows that start with side 2 were
    # chosen by the extracted comparator's offset, 0.1 to 0.15 mV at tt, ss and ff, where the other
    # orders tried gave 0.65 to 1.05 mV at tt.
    nrows = [([(latch, *dn), ml1, ml2, (clock, "clk", "ts", "vss"), ml1, ml2, (latch, *dn)],
              ("vss", "x1", "ts", "x2", "vss"), ("vss", "pb", "pa", "vss", "clk", "vss")),
             ([(cross, *dn), mn1, mn2, mn1, mn2, (cross, *dn)],
              ("o2", "x2", "x1", "o1", "vss"), ("vss", "o1", "o2", "vss")),
             ([(small_n, *dn), (small_n, "o1", "s1", "vss"), (small_n, "qb", "q", "s1"),
               (small_n, "q", "s2", "qb"), (small_n, "o2", "vss", "s2"), (small_n, *dn)],
              ("vss", "q", "s1", "s2", "qb", "vss"), ("vss", "o1", "qb", "q", "o2", "vss"))]
    prows = [([(small_p, *dp), (small_p, "o1", "q", "vdd"), (small_p, "qb", "q", "vdd"),
               (small_p, "q", "vdd", "qb"), (small_p, "o2", "vdd", "qb"), (small_p, *dp)],
              ("vdd", "qb", "q", "vdd"), ("vdd", "o2", "q", "qb", "o1", "vdd")),
             ([(small_p, *dp), (small_p, "clk", "x1", "vdd"), (small_p, "clk", "o1", "vdd"),
               (small_p, "clk", "vdd", "o2"), (small_p, "clk", "vdd", "x2"), (small_p, *dp)],
              ("vdd", "x2", "o2", "o1", "x1", "vdd"), ("vdd", "clk", "vdd")),
             ([(cross, *dp), mp1, mp2, mp1, mp2, (cross, *dp)],
              ("vdd", "o2", "o1", "vdd"), ("vdd", "o1", "o2", "vdd"))]

    # outline: rows centred on one axis, rings and spine columns mirrored about it
    widths = ([row_width("nfet", tails), row_width("nlvt", pair1)] + [row_width("nfet", u) for u, *_ in nrows]
              + [row_width("pfet", u) for u, *_ in prows])
    axis = 1.0 + max(widths) / 2
    inner = max(widths) / 2 + 1.8
    columns = {net: axis - inner - 0.4 - SPINE * i for i, column in enumerate(LEFT) for net in column}
    columns.update({net: axis + inner + 0.4 + SPINE * i for i, column in enumerate(RIGHT) for net in column})
    blk = Block("comparator", list(columns))
    blk.spine.update(columns)

    def row(kind, y, units, below=(), above=()):
        return mos_row(blk, kind, y, units, x0=axis - row_width(kind, units) / 2, below=below, above=above)[0]

    def enclose(net, start, y):
        ring(blk, net, axis - inner, start, axis + inner, y + 0.4)

    # preamp rows
    y = row("nlvt", 0.4, pair1, ("pa", "sa", "pb", "vss"), ("vss", "inp", "tp", "vss"))
    y = row("nfet", y, tails, ("vss", "sa", "vss", "sb", "vss"), ("vss", "vbn", "vss"))
    y = row("nlvt", y, pair2, ("pb", "sb", "pa", "vss"), ("vss", "inn", "tn", "vss"))
    enclose("vss", 0.0, y)

    # loads, four strips each
    # Each load has one strip at an end of the row, in mirrored places, so neither needs a dummy.
    load = dict(l=10.45)
    strip_width = device("rpo69", **load)[4].width() * 0.001
    y, _ = res_row(blk, y + 1.4, [("rpo69", load, "pb", "vdd", 4), ("rpo69", load, "vdd", "pa", 4)],
                   x0=axis - 4 * strip_width, order=("pb", "vdd", "pa"))

    # latch nfets
    start = y + 1.0
    y = start + 0.4
    for units, below, above in nrows:
        y = row("nfet", y, units, below, above)
    enclose("vss", start, y)

    # latch pfets
    start = y + 3.0
    y = start + 0.4
    for units, below, above in prows:
        y = row("pfet", y, units, below, above)
    enclose("vdd", start, y)

    # common nets across both halves
    ends = [min(columns.values()), max(columns.values())]
    for net, _, xs in blk.tracks:
        if net in COMMON:
            xs.extend(ends)

    blk.finish(PORTS)
    return blk.cell


if __name__ == "__main__":
    OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    setup(OUT, "comparator_")
    os.makedirs(OUT, exist_ok=True)
    write(comparator(), os.path.join(OUT, "comparator.gds"))
