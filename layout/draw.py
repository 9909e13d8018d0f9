# Layout helpers shared by the integrator scripts: kit devices from Magic's generators, rows with
# their m2 tracks and m3 spines, tap rings, and the parent's wires with their capacitance

import os
import re
import subprocess

import klayout.db as db

RC = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")

L_NWELL, L_DIFF, L_TAP = (64, 20), (65, 20), (65, 44)
L_LICON, L_LI, L_MCON = (66, 44), (67, 20), (67, 44)
L_M1, L_VIA1, L_M2, L_VIA2 = (68, 20), (68, 44), (69, 20), (69, 44)
L_M3, L_VIA3, L_M4 = (70, 20), (70, 44), (71, 20)
L_NSDM, L_PSDM, L_NPC, L_LVTN = (93, 44), (94, 20), (95, 20), (125, 44)
LABEL = {L_M1: (68, 5), L_M2: (69, 5), L_M3: (70, 5), L_M4: (71, 5)}

TRACK = 0.8
SPINE = 1.2

layout = db.Layout()
layout.dbu = 0.001

# Set by each script: where generated devices are kept, and the prefix of their cell names, so
# that the devices of two drawn blocks never share a name.
DEV = "build/layout/dev"
PREFIX = ""


def setup(out, prefix):
    global DEV, PREFIX
    DEV = os.path.join(out, "dev")
    PREFIX = prefix


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(um(x), um(y))))


# device generators

def device_name(kind, **p):
    return kind + "_" + "_".join(f"{k}{v:g}".replace(".", "p") for k, v in sorted(p.items()))


DEVICE_CALLS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "plvt": "sky130_fd_pr__pfet_01v8_lvt",
    "rpo35": "sky130_fd_pr__res_high_po_0p35",
    "rpo69": "sky130_fd_pr__res_high_po_0p69",
    "rpo141": "sky130_fd_pr__res_high_po_1p41",
    "rpo285": "sky130_fd_pr__res_high_po_2p85",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}

def generate(name, kind, p):
    os.makedirs(DEV, exist_ok=True)
    call = DEVICE_CALLS[kind]
    settings = dict(p)
    if kind != "mim":
        settings["guard"] = 0
    if kind in ("nfet", "nlvt", "pfet", "plvt"):
        settings["botc"] = 0
    lines = [f"load {name} -silent", "box 0 0 0 0", f"set p [sky130::{call}_defaults]"]
    lines += [f"dict set p {key} {value}" for key, value in settings.items()]
    lines += [f"sky130::{call}_draw $p", f"save {DEV}/{name}", f"gds write {DEV}/{name}.gds", "quit -noprompt"]
    script = os.path.join(DEV, name + ".tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RC, script],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)


devices = {}


def merged(cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def gate_only(cell):
    """a transistor's gate and gate contact without its channel"""
    cell.flatten(True)
    diff = merged(cell, L_DIFF)
    for layer in (L_DIFF, L_NSDM, L_PSDM, L_LVTN):
        cell.shapes(layout.layer(*layer)).clear()
    for layer in (L_LICON, L_LI, L_MCON, L_M1):
        shapes = cell.shapes(layout.layer(*layer))
        kept = db.Region(shapes).not_interacting(diff)
        shapes.clear()
        shapes.insert(kept)


def device(kind, dummy=False, **p):
    # MIM top plates are contacted by a via3 strip over a fifth of their width, not a full m4 plate,
    # because Magic counts m4 over the m3 bottom plate as 4 to 5% more plate-to-plate capacitance.
    if kind == "mim":
        p = dict(p, ccov=20)
    name = device_name(kind, **p)
    key = PREFIX + name + ("_dummy" if dummy else "")
    if key not in devices:
        path = os.path.join(DEV, name + ".gds")
        if not os.path.exists(path):
            generate(name, kind, p)
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(key)
        cell.copy_tree(source.top_cell())
        outline = cell.bbox()
        # A row's end dummies are drawn as gate poly over field, where the transistor's gate would
        # be. Magic extracts no device from them, and the end units still see the row's poly pitch.
        if dummy:
            gate_only(cell)
        m1 = merged(cell, L_M1)
        diff = merged(cell, L_DIFF)
        strips = sorted((q.bbox() for q in m1.interacting(diff).each()), key=lambda b: b.left)
        pads = sorted((q.bbox() for q in m1.not_interacting(diff).each()), key=lambda b: (b.left, b.bottom))
        m4 = sorted((q.bbox() for q in merged(cell, L_M4).each()), key=lambda b: b.left)
        devices[key] = (cell, strips, pads, m4, outline)
    return devices[key]


# routing: m2 tracks along rows, m3 spines between rows

class Block:
    """a leaf cell with one m3 spine a net, in the order of nets from left to right

    A net named again gets another spine there, a shield between its neighbours, joined to every
    track of that net."""

    def __init__(self, name, nets):
        self.cell = layout.create_cell(name)
        self.spine = {}
        self.shields = []
        for i, net in enumerate(nets):
            x = -SPINE * (len(nets) - i)
            if net in self.spine:
                self.shields.append((net, x))
            else:
                self.spine[net] = x
        self.tracks = []
        self.rings = []
        self.resistors = []
        self.joints = {}

    def place(self, kind, p, x, y, dummy=False):
        cell, strips, pads, m4, bbox = device(kind, dummy, **p)
        dx, dy = um(x) - bbox.left, um(y) - bbox.bottom
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
        shift = lambda boxes: [b.moved(db.Vector(dx, dy)) for b in boxes]
        return shift(strips), shift(pads), shift(m4), bbox.moved(db.Vector(dx, dy))

    def via1(self, x, y):
        box(self.cell, L_M1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        box(self.cell, L_VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via23(self, x, y):
        box(self.cell, L_M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        box(self.cell, L_VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(self.cell, L_VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(self.cell, L_M4, x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def track(self, net, y, xs):
        self.tracks.append((net, y, list(xs)))

    def finish(self, ports):
        drops = {}
        for net, y, xs in self.tracks:
            for ring_net, x, y1, y2 in self.rings:
                if ring_net == net and y1 < y < y2:
                    xs.append(x)
                    self.via1(x, y)
            columns = [self.spine[net]] if net in self.spine else []
            columns += [x for shield, x in self.shields if shield == net]
            for x in columns:
                xs.append(x)
                box(self.cell, L_VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                drops.setdefault((net, x), []).append(y)
            box(self.cell, L_M2, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)
        for (net, x), ys in drops.items():
            box(self.cell, L_M3, x - 0.2, min(ys) - 0.4, x + 0.2, max(ys) + 0.4)
            if net in ports and x == self.spine[net]:
                label(self.cell, L_M3, net, x, (min(ys) + max(ys)) / 2)


def tracks_for(nets, y0):
    order = []
    for net in nets:
        if net not in order:
            order.append(net)
    return {net: y0 + 0.5 + i * TRACK for i, net in enumerate(order)}, y0 + 0.2 + len(order) * TRACK


def ordered_tracks(order, nets, y0):
    """tracks_for with the nets of order first, in that order, where a net named again or one not
    among nets is a shield; returns the tracks, the shields as (net, y) and the top"""
    found, shields = {}, []
    for i, net in enumerate(order):
        ty = y0 + 0.5 + i * TRACK
        if net in found or net not in nets:
            shields.append((net, ty))
        else:
            found[net] = ty
    rest, top = tracks_for([n for n in nets if n not in found], y0 + len(order) * TRACK)
    found.update(rest)
    return found, shields, top


def interleaved(nets, shield):
    """an order for ordered_tracks with a shield track first, last and between every two nets"""
    order = [shield]
    for net in nets:
        if net and net != shield and net not in order:
            order += [net, shield]
    return order


def row_width(kind, units, gap=0.5):
    return sum(device(kind, **p)[4].width() * 0.001 + gap for p, *_ in units) - gap


def mos_row(blk, kind, y0, units, x0=0.0, gap=0.5, taps=None, below=(), above=()):
    """units are (size, gate, drain, source), and the row's top and right end are returned

    a unit without drain and source is a dummy gate, tied to its gate net. below and above put the
    source and drain tracks and the gate tracks first in the given order, where a net named again, or
    one that those tracks don't carry, is a shield track across the row"""
    sd_nets = [n for _, g, d, s in units if d for n in (d, s)]
    sd_y, shields, y = ordered_tracks(below, sd_nets, y0)
    y += 0.6
    x = x0
    placed = []
    for p, g, d, s in units:
        strips, pads, _, bbox = blk.place(kind, p, x, y, dummy=d is None)
        placed.append((strips, pads, bbox, g, d, s))
        x = bbox.right * 0.001 + gap
    top = max(b.top for _, _, b, *_ in placed) * 0.001
    if taps:
        strip(blk, top + 0.6, *taps, L_NSDM if kind[0] == "p" else L_PSDM)
        top += 1.0
    gate_y, more, y_end = ordered_tracks(above, [g for *_, g, _, _ in placed], top + 0.4)
    reach = {(net, ty): [x0, x - gap] for net, ty in shields + more}
    for strips, pads, bbox, g, d, s in placed:
        for i, b in enumerate(strips):
            net = s if i % 2 == 0 else d
            cx = b.center().x * 0.001
            box(blk.cell, L_M1, b.left * 0.001, b.bottom * 0.001 + 0.1, b.right * 0.001, sd_y[net])
            blk.via1(cx, sd_y[net])
            reach.setdefault((net, sd_y[net]), []).append(cx)
        left = min(b.left for b in pads) * 0.001
        right = max(b.right for b in pads) * 0.001
        bottom = min(b.bottom for b in pads) * 0.001
        upper = max(b.top for b in pads) * 0.001
        box(blk.cell, L_M1, left, bottom, right, upper)
        cx = (left + right) / 2
        box(blk.cell, L_M1, cx - 0.13, upper - 0.1, cx + 0.13, gate_y[g])
        blk.via1(cx, gate_y[g])
        reach.setdefault((g, gate_y[g]), []).append(cx)
    for (net, ty), xs in reach.items():
        blk.track(net, ty, xs)
    return y_end, x


def res_row(blk, y0, units, x0=0.0, order=(), pairs=(), chain=False):
    """units are (kind, segment, start, end, strips), the strips joined at top and bottom in turn

    order puts tracks first in the given order, where a net named again is a shield track across the
    row; the two tracks of each pair are drawn over the same span. A unit of an odd number of strips
    ends on a top pad, which an m3 line over the unit takes down to its track. With chain, a unit
    that starts on the net on which the unit before it ends is joined to it in m1 and carries on its
    turns. Such a net gets no track from the joint, and blk.joints keeps the joint's centre."""
    joined = [chain and i > 0 and units[i - 1][3] == unit[2] for i, unit in enumerate(units)]
    joined.append(False)
    nets = list(order)
    for i, (_, _, a, b, _) in enumerate(units):
        nets += ([] if joined[i] else [a]) + ([] if joined[i + 1] else [b])
    sd_y, shields, y = ordered_tracks(order, nets, y0)
    y += 0.6
    x = x0
    reach = {}
    top = y
    # level of the pad on which the unit before ended, True for the top
    level, last_pad = False, None
    for index, (kind, p, start, end, count) in enumerate(units):
        first = level if joined[index] else False
        ends = []
        for i in range(count):
            _, pads, _, bbox = blk.place(kind, p, x, y)
            # implants of neighbouring strips closer than their spacing rule, so drawn as one
            cell, *_, origin = device(kind, **p)
            for layer in (L_PSDM, L_NPC):
                edge = merged(cell, layer).bbox()
                low, high = (edge.bottom - origin.bottom) * 0.001, (edge.top - origin.bottom) * 0.001
                box(blk.cell, layer, bbox.left * 0.001, y + low, bbox.right * 0.001, y + high)
            x = bbox.right * 0.001
            top = max(top, bbox.top * 0.001)
            ends.append(sorted(pads, key=lambda b: b.bottom))
            if i == 0:
                left = bbox.left * 0.001
        blk.resistors.append((start, end, left, x))
        level = first != (count % 2 == 1)
        links = [] if joined[index] else [(0, start, False)]
        links += [] if joined[index + 1] else [(count - 1, end, level)]
        for i, net, high in links:
            pad = ends[i][1 if high else 0]
            cx = pad.center().x * 0.001
            if high:
                py = pad.top * 0.001 - 0.3
                blk.via1(cx, py)
                box(blk.cell, L_M2, cx - 0.2, py - 0.8, cx + 0.2, py + 0.2)
                box(blk.cell, L_VIA2, cx - 0.1, py - 0.7, cx + 0.1, py - 0.5)
                box(blk.cell, L_VIA2, cx - 0.1, sd_y[net] - 0.1, cx + 0.1, sd_y[net] + 0.1)
                box(blk.cell, L_M3, cx - 0.2, sd_y[net] - 0.2, cx + 0.2, py - 0.4)
            else:
                box(blk.cell, L_M1, pad.left * 0.001, pad.top * 0.001 - 0.2, pad.right * 0.001, sd_y[net])
                blk.via1(cx, sd_y[net])
            reach.setdefault((net, sd_y[net]), []).append(cx)
        joints = [(ends[i], ends[i + 1], (i % 2 == 0) != first) for i in range(count - 1)]
        if joined[index]:
            pads = [last_pad, ends[0][1 if first else 0]]
            joints.insert(0, ([pads[0]] * 2, [pads[1]] * 2, first))
            middle = sum(b.center().x for b in pads) * 0.0005
            blk.joints[start] = (middle, pads[0].top * 0.001 - 0.2 if first else pads[0].bottom * 0.001 + 0.2)
        for (low1, high1), (low2, high2), high in joints:
            if high:
                box(blk.cell, L_M1, high1.left * 0.001, high1.top * 0.001 - 0.4, high2.right * 0.001, high1.top * 0.001)
            else:
                box(blk.cell, L_M1, low1.left * 0.001, low1.bottom * 0.001, low2.right * 0.001, low1.bottom * 0.001 + 0.4)
        last_pad = ends[-1][1 if level else 0]
    for a, b in pairs:
        ends = reach[(a, sd_y[a])] + reach[(b, sd_y[b])] + [blk.spine[a], blk.spine[b]]
        for net in (a, b):
            reach[(net, sd_y[net])] += [min(ends), max(ends)]
    for net, ty in shields:
        reach[(net, ty)] = [x0, x]
    for (net, ty), xs in reach.items():
        blk.track(net, ty, xs)
    return top + 0.4, x


def cap_row(blk, y0, caps, x0=0.0, gap=1.5, tracks=None, shield=None):
    """caps are (size, top plate, bottom plate)

    tracks, {net: y}, puts the plates on tracks that the caller laid out below y0, so that rows side
    by side can share them. shield names a quiet net whose tracks run across the row between every
    two tracks of other nets."""
    shields = []
    if tracks:
        sd_y, y = tracks, y0
    else:
        # bottom-plate nets first, with vss between the two sides
        bottoms = sorted({b for _, _, b in caps} - {"vss"})
        nets = bottoms[:1] + [n for _, a, b in caps for n in (a, b) if n == "vss"] + bottoms[1:] + [a for _, a, _ in caps]
        if shield:
            sd_y, shields, y = ordered_tracks(interleaved(nets, shield), nets, y0)
        else:
            sd_y, y = tracks_for(nets, y0)
    y += 1.6
    x = x0
    reach = {}
    upper = y
    for p, top, bottom in caps:
        _, _, m4, bbox = blk.place("mim", p, x, y)
        x = bbox.right * 0.001 + gap
        upper = max(upper, bbox.top * 0.001)
        for net, plate in ((top, m4[0]), (bottom, m4[-1])):
            cx = plate.center().x * 0.001
            box(blk.cell, L_M4, cx - 0.2, plate.bottom * 0.001 + 0.4, cx + 0.2, sd_y[net])
            blk.via23(cx, sd_y[net])
            reach.setdefault((net, sd_y[net]), []).append(cx)
    for net, ty in shields:
        reach[(net, ty)] = [x0, x - gap]
    for (net, ty), xs in reach.items():
        blk.track(net, ty, xs)
    return upper + 1.6, x


def strip(blk, y, x1, x2, implant):
    """tap across a row, tied to the ring's sides in li"""
    c = blk.cell
    box(c, L_TAP, x1, y - 0.205, x2, y + 0.205)
    box(c, implant, x1, y - 0.335, x2, y + 0.335)
    box(c, L_LI, x1, y - 0.165, x2, y + 0.165)
    count = int((x2 - x1 - 1.0) / 0.5)
    for i in range(count + 1):
        px = round((x1 + 0.5 + i * 0.5) / 0.01) * 0.01
        box(c, L_LICON, px - 0.085, y - 0.085, px + 0.085, y + 0.085)


def ring(blk, net, x1, y1, x2, y2):
    """tap ring centred on the outline, an ntap in its own nwell for vdd"""
    n = net == "vdd"
    c = blk.cell
    half = 0.205
    for a, b, cc, d in ((x1, y1, x2, y1), (x1, y2, x2, y2), (x1, y1, x1, y2), (x2, y1, x2, y2)):
        box(c, L_TAP, a - half, b - half, cc + half, d + half)
        box(c, L_NSDM if n else L_PSDM, a - half - 0.13, b - half - 0.13, cc + half + 0.13, d + half + 0.13)
        box(c, L_LI, a - 0.165, b - 0.165, cc + 0.165, d + 0.165)
        box(c, L_M1, a - 0.165, b - 0.165, cc + 0.165, d + 0.165)
        length = max(cc - a, d - b)
        count = int((length - 1.0) / 0.5)
        for i in range(count + 1):
            t = round((0.5 + i * 0.5 + (length - 1.0 - count * 0.5) / 2) / 0.01) * 0.01
            px, py = (a + t, b) if d == b else (a, b + t)
            box(c, L_LICON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
            box(c, L_MCON, px - 0.085, py - 0.085, px + 0.085, py + 0.085)
    if n:
        box(c, L_NWELL, x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    blk.rings.append((net, x1, y1, y2))


def write(cell, path):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


def cc(a, b):
    """two units a side in one row, common centroid"""
    return [a, b, b, a]


TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.tech")




# OTA sections

def cmfb_cell(name, pair):
    """CMFB amplifier: error pair of the given size in common centroid, its tail, diode loads"""
    blk = Block(name, ["vss", "vdd", "vbn", "sense", "vcm", "ctl", "dump", "tail"])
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


def ota_passives(blk, plate):
    """compensation plates (plate um square, two a side), sense capacitors and sense resistors"""
    y = 0.4
    big = dict(w=plate, l=plate)
    p, n = (big, "x1p", "vss"), (big, "x1n", "vss")
    y, _ = cap_row(blk, y, [p, n, n, p], x0=1.0)
    y, _ = cap_row(blk, y, [n, p, p, n], x0=1.0)
    small = dict(w=4, l=4)
    y, _ = cap_row(blk, y, [(small, "sense1", "x1p"), (small, "sense2", "outp"),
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
    y, _ = res_row(blk, y, units + [dummy1], x0=1.0)
    r2 = dict(l=25)
    dummy2 = ("rpo35", r2, "vss", "vss", 2)
    y, _ = res_row(blk, y, [dummy2, ("rpo35", r2, "outp", "r2p2", 2), ("rpo35", r2, "outn", "r2n2", 2),
                            ("rpo35", r2, "r2n2", "sense2", 2), ("rpo35", r2, "r2p2", "sense2", 2), dummy2], x0=1.0)
    return y


def pfet_rows(blk, y, rows):
    """rows of (size, units) in a vdd ring with tap strips, each row between two dummies"""
    placed = []
    for size, units in rows:
        dummy = (dict(size, nf=1), "vdd", None, None)
        placed.append([dummy] + [(size, *u) for u in units] + [dummy])
    x2 = max(row_width("pfet", units) for units in placed) + 1.6
    start = y + 3.0
    y = start + 0.4
    for units in placed:
        y, _ = mos_row(blk, "pfet", y, units, x0=1.0, taps=(-0.8, x2))
    ring(blk, "vdd", -0.8, start, x2, y + 0.4)
    return y


# integrating capacitor and bank

def bank_array(blk, y, unit, columns, plate, gap, virtual, shield=None):
    """the integrating capacitor and both banks in common centroid, in a ring of dummies

    unit is a bank unit's side and plate a fixed plate's side, two plates a side in the middle row,
    gap apart; virtual names each side's virtual ground, {"p": net, "n": net}; shield, where given,
    runs between every two tracks of a row"""
    # Every unit pairs with its point reflection, which belongs to the same bit of the same side.
    # Bit 0 has one unit a side, so its two units face each other instead.
    size = dict(w=unit, l=unit)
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
    bottom = {"p": "outn", "n": "outp"}
    blank = (size, "vss", "vss")

    def unit_row(r):
        caps = [blank]
        for c in range(columns):
            side_bit = grid.get((r, c))
            caps.append((size, f"t{side_bit[0]}{side_bit[1]}", bottom[side_bit[0]]) if side_bit else blank)
        return caps + [blank]

    y, _ = cap_row(blk, y, [blank] * (columns + 2), x0=1.0, shield=shield)
    for r in range(-rows_each, 0):
        y, _ = cap_row(blk, y, unit_row(r), x0=1.0, shield=shield)
    fixed = dict(w=plate, l=plate)
    p, n = (fixed, virtual["p"], "outn"), (fixed, virtual["n"], "outp")
    y, _ = cap_row(blk, y, [blank, p, n, n, p, blank], x0=1.0, gap=gap, shield=shield)
    for r in range(1, rows_each + 1):
        y, _ = cap_row(blk, y, unit_row(r), x0=1.0, shield=shield)
    y, _ = cap_row(blk, y, [blank] * (columns + 2), x0=1.0, shield=shield)
    return y


def bank_switches(blk, y, width, virtual, shielded=False):
    """both banks' switches and inverters, and the reset switches, in an nfet and a pfet tap ring

    width is bit 0's nfet switch width; a bank's switches join its top plates to virtual[side].
    shielded puts a track of the ring's net between every two source and drain tracks of the
    switch rows."""
    nlvt, plvt, inverter = [], [], []
    for side, out in (("p", "outn"), ("n", "outp")):
        for k in range(5):
            w = width * 2 ** k
            nsize, psize = dict(w=w, l=0.35, nf=1), dict(w=2 * w, l=0.35, nf=1)
            t, nk = f"t{side}{k}", f"n{side}{k}"
            nlvt += [(nsize, f"b{k}", virtual[side], t), (nsize, nk, out, t)]
            plvt += [(psize, nk, virtual[side], t), (psize, f"b{k}", out, t)]
            inverter.append((f"b{k}", nk))
    reset = dict(w=2, l=0.35, nf=1)
    nlvt += [(reset, "rst", "sp", "outn"), (reset, "rst", "sn", "outp")]
    ndummy = (dict(w=width, l=0.35, nf=1), "vss", None, None)
    pdummy = (dict(w=2 * width, l=0.35, nf=1), "vdd", None, None)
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
            below = ()
            if shielded and kind.endswith("lvt"):
                below = interleaved([sd for _, _, d, s in units for sd in (d, s)], net)
            y, _ = mos_row(blk, kind, y, units, x0=1.0, taps=(-0.8, x2), below=below)
        ring(blk, net, -0.8, start, x2, y + 0.4)
    return y


def spines(cell):
    """a leaf cell's labelled m3 spines, {net: box}"""
    m3 = db.Region(cell.shapes(layout.layer(*L_M3))).merged()
    found = {}
    for shape in cell.shapes(layout.layer(*LABEL[L_M3])).each(db.Shapes.STexts):
        text = shape.text
        point = db.Point(text.x, text.y)
        found[text.string] = next(p.bbox() for p in m3.each() if p.bbox().contains(point) and p.bbox().width() < um(1))
    return found


METALS = {L_M1: "allm1 metal1", L_M2: "allm2 metal2", L_M3: "allm3 metal3", L_M4: "allm4 metal4"}
HALO = 2.0


def coefficients(text):
    """nominal m3 and m4 coefficients of Magic's tech file: to substrate, to the metals below, and sidewall"""
    def value(keyword, *names, count=1):
        pattern = rf"^\s*{keyword}\s+" + r"\s+".join(names) + r"\s+([\d.]+)" * count + r"\s*$"
        found = re.search(pattern, text, re.M)
        if not found:
            raise ValueError(f"no {keyword} of {' '.join(names)} in the tech file")
        return tuple(float(v) for v in found.groups()) if count > 1 else float(found[1])

    values = {}
    for layer in (L_M3, L_M4):
        name = METALS[layer]
        values[layer] = {
            "area": value("defaultareacap", name),
            "perimeter": value("defaultperimeter", name),
            "sidewall": value("defaultsidewall", name, count=2),
            "overlap": {lower: value("defaultoverlap", name, METALS[lower]) for lower in METALS if lower < layer},
        }
    return values


def capacitance(wire, others, coefficient):
    """fF of a net's wire {layer: Region} to the substrate and to the other metal {layer: Region} around it"""
    total = 0.0
    for layer, region in wire.items():
        c = coefficient[layer]
        region = region.merged()
        nothing = db.Region()

        # area to the nearest metal below, the rest to substrate
        free = region.dup()
        for lower in sorted(c["overlap"], reverse=True):
            total += (free & others.get(lower, nothing)).area() * 1e-6 * c["overlap"][lower]
            free -= others.get(lower, nothing)
        total += free.area() * 1e-6 * c["area"]

        # metal above
        for upper, above in coefficient.items():
            if layer in above["overlap"]:
                total += (region & others.get(upper, nothing)).area() * 1e-6 * above["overlap"][layer]

        # parallel neighbours on the same layer
        # A neighbour shields part of the facing edge's fringe to substrate, half of it at a gap of
        # the sidewall offset.
        side, offset = c["sidewall"]
        pairs = region.separation_check(others.get(layer, nothing), um(HALO), False, db.Metrics.Projection)
        facing = 0.0
        for pair in pairs.each():
            length, gap = pair.first.length() * 1e-3, pair.distance() * 1e-3
            total += side * length / (gap + offset)
            facing += length * offset / (gap + offset)
        total += (region.perimeter() * 1e-3 - facing) * c["perimeter"]
    return total * 1e-3


class Assembly:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.drawn = {}
        self.length = {}

    def place(self, key, leaf, x, y, mirror=False):
        """left edge (right edge if mirrored) at x, bottom at y"""
        bbox = leaf.bbox()
        if mirror:
            trans = db.Trans(db.Trans.M90, um(x) + bbox.left, um(y) - bbox.bottom)
        else:
            trans = db.Trans(um(x) - bbox.left, um(y) - bbox.bottom)
        self.cell.insert(db.CellInstArray(leaf.cell_index(), trans))
        for net, b in spines(leaf).items():
            self.pins[(key, net)] = b.transformed(trans)

    def x(self, key, net):
        return self.pins[(key, net)].center().x * 0.001

    def bottom(self, key, net):
        return self.pins[(key, net)].bottom * 0.001

    def top(self, key, net):
        return self.pins[(key, net)].top * 0.001

    def draw(self, net, layer, x1, y1, x2, y2):
        box(self.cell, layer, x1, y1, x2, y2)
        self.drawn.setdefault(net, []).append((layer, db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))))

    def route(self, net, points, width=0.4):
        """width is that of the m4 runs, which can be wider for a supply"""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.length[net] = self.length.get(net, 0.0) + abs(x2 - x1) + abs(y2 - y1)
            if x1 == x2:
                self.draw(net, L_M3, x1 - 0.2, min(y1, y2) - 0.2, x1 + 0.2, max(y1, y2) + 0.2)
            else:
                self.draw(net, L_M4, min(x1, x2) - 0.2, y1 - width / 2, max(x1, x2) + 0.2, y1 + width / 2)
                for x in (x1, x2):
                    self.draw(net, L_M3, x - 0.25, y1 - 0.25, x + 0.25, y1 + 0.25)
                    self.draw(net, L_M4, x - 0.25, y1 - 0.25, x + 0.25, y1 + 0.25)
                    box(self.cell, L_VIA3, x - 0.1, y1 - 0.1, x + 0.1, y1 + 0.1)

    def label(self, key, net):
        b = self.pins[(key, net)]
        label(self.cell, L_M3, net, b.center().x * 0.001, b.center().y * 0.001)

    def loads(self, coefficient):
        """each net's wire length and the capacitance of its metal beyond the leaf cells': {net: (um, fF)}"""
        leaf = {layer: db.Region() for layer in METALS}
        for instance in self.cell.each_inst():
            for layer in METALS:
                leaf[layer] += db.Region(instance.cell.begin_shapes_rec(layout.layer(*layer))).transformed(instance.trans)
        drawn = {net: {layer: db.Region([b for kind, b in shapes if kind == layer]) for layer in METALS}
                 for net, shapes in self.drawn.items()}
        result = {}
        for net, own in drawn.items():
            wire = {layer: own[layer] - leaf[layer] for layer in coefficient}
            others = {}
            for layer in METALS:
                around = leaf[layer] + sum((drawn[n][layer] for n in drawn if n != net), db.Region())
                others[layer] = around.merged().not_interacting(own[layer])
            result[net] = (self.length[net], capacitance(wire, others, coefficient))
        return result


# integrator assembly
# The passives are placed as drawn, and the OTA core and both CMFB amplifiers are mirrored, so that
# their spines face the passives' across one channel. The CMFB amplifiers sit below the core, near
# its sense spines. Vertical runs are m3, in a net's own spine column where it has one, and
# horizontal runs are m4, with a via3 at each end.

CHANNEL = 0.8


def assemble(name, rc, core, cmfb):
    top = Assembly(name)
    width = cmfb.bbox().width() * 0.001

    # placement
    top.place("rc", rc, 0.0, 0.0)
    top.place("cmfb1", cmfb, -CHANNEL, 0.0, mirror=True)
    top.place("cmfb2", cmfb, -CHANNEL - width - 1.2, 0.0, mirror=True)
    gap = cmfb.bbox().height() * 0.001
    rows = [round(gap + 1.3 + k, 1) for k in range(8)]
    top.place("core", core, -CHANNEL, rows[-1] + 1.5, mirror=True)
    x, low, high = top.x, top.bottom, top.top

    # summing nodes and outputs, across the channel
    # A run that misses the passives' spine goes on along that spine's own column.
    middle = round((low("core", "inp") + high("core", "inp")) / 2, 1)
    out = round((max(low("core", "outp"), low("rc", "outp")) + min(high("core", "outp"), high("rc", "outp"))) / 2, 1)
    for net, pin, y in (("sp", "inp", middle), ("sn", "inn", middle + 1.0), ("outp", "outp", out), ("outn", "outn", out + 1.0)):
        points = [(x("core", pin), y), (x("rc", net), y)]
        if not low("rc", net) < y < high("rc", net):
            points.append((x("rc", net), round(min(max(y, low("rc", net) + 0.4), high("rc", net) - 0.4), 1)))
        top.route(net, points)

    # supplies
    y = round((low("core", "vss") + high("core", "vss")) / 2, 1)
    top.route("vss", [(x("core", "vss"), y), (x("rc", "vss"), y)])
    top.route("vss", [(x("cmfb1", "vss"), high("cmfb1", "vss")), (x("core", "vss"), low("core", "vss"))])
    vdd_y = round(low("rc", "vdd") + 7.0, 1)
    top.route("vdd", [(x("core", "vdd"), high("core", "vdd")), (x("core", "vdd"), vdd_y), (x("rc", "vdd"), vdd_y)])
    top.route("vdd", [(x("cmfb1", "vdd"), high("cmfb1", "vdd")), (x("core", "vdd"), low("core", "vdd"))])
    top.route("vbn", [(x("cmfb1", "vbn"), high("cmfb1", "vbn")), (x("core", "vbn"), low("core", "vbn"))])

    # CMFB amplifiers, one m4 row each below the core
    # cmfb1 shares the supply and vbn columns of the core, and cmfb2 reaches them over cmfb1.
    far = [("ctl", "ctl2", "core"), ("vcm", "vcm", "cmfb1"), ("sense", "sense2", "core"),
           ("vbn", "vbn", "cmfb1"), ("vdd", "vdd", "cmfb1"), ("vss", "vss", "cmfb1")]
    for y, (port, net, other) in zip(rows, far):
        points = [(x("cmfb2", port), high("cmfb2", port)), (x("cmfb2", port), y), (x(other, net), y)]
        if other == "core":
            points.append((x("core", net), low("core", net)))
        elif net == "vcm":
            points.append((x("cmfb1", net), high("cmfb1", net)))
        top.route("cmfb2" if port == "ctl" else net, points)
    for y, (port, net) in zip(rows[6:], (("sense", "sense1"), ("ctl", "ctl1"))):
        top.route("cmfb1" if port == "ctl" else net, [(x("cmfb1", port), high("cmfb1", port)), (x("cmfb1", port), y),
                                                       (x("core", net), y), (x("core", net), low("core", net))])

    # ports
    for key, net in top.pins:
        if key == "rc" and net not in ("sp", "sn"):
            top.label(key, net)
    top.label("cmfb1", "vcm")
    top.label("core", "vbn")
    top.label("core", "vbp")
    return top


def write_loads(loads, path, script, groups):
    """groups are (subcircuit, comment, nets), each written as one capacitor a net"""
    lines = [f"* Generated by {script} from the drawn lengths of its wires; make layout rewrites it, so never edit it by hand",
             "* Capacitance to substrate, to crossed metal and to parallel neighbours, from the coefficients of Magic's SKY130 tech file", ""]
    for parent, about, nets in groups:
        lines += [f"* {about}", f".subckt {parent}_wires {' '.join(nets)} vss"]
        for net in nets:
            length, farad = loads[net]
            lines.append(f"C{net} {net} vss {farad:.2f}f $ {length:.1f} um")
        lines += [f".ends {parent}_wires", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def render(path, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)


def integrator(index, builders, out, wires, png=None):
    """draw the leaf cells, place and wire them as int<index>, and write their GDS and the wires' loads"""
    os.makedirs(out, exist_ok=True)
    cells = {}
    for build in builders:
        cell = build()
        write(cell, os.path.join(out, cell.name + ".gds"))
        cells[cell.name] = cell
    name = f"int{index}"
    top = assemble(name, cells[f"rc{index}"], cells[f"ota{index}_core"], cells[f"ota{index}_cmfb"])
    write(top.cell, os.path.join(out, name + ".gds"))
    with open(TECH) as handle:
        loads = top.loads(coefficients(handle.read()))
    groups = ((f"integrator{index}", f"rc{index} to ota{index}_core, on rc{index}'s side of the stability probes",
               ["sp", "sn", "outp", "outn"]),
              (f"ota{index}", f"ota{index}_core to its CMFB amplifiers, on their side of the stability probes",
               ["sense1", "cmfb1", "sense2", "cmfb2", "vcm", "vbn", "vdd"]))
    write_loads(loads, wires, f"layout/{name}.py", groups)
    if png:
        render(os.path.join(out, name + ".gds"), png)
    return top
