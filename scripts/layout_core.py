import math
import sys
from pathlib import Path

import gdstk

# DEVICE TABLE
# name: drain, gate, source, finger width, length, fingers, current in IB; the schematic's sizes,
# one row's devices share finger width
DEVICES = {
    "m1": ("sum", "gp", "source1", 9.775, 0.75, 2, 21 / 11),
    "m2": ("sum", "gn", "source2", 9.775, 0.75, 2, 21 / 11),
    "m3": ("vdd", "gn", "source1", 9.775, 0.75, 20, 210 / 11),
    "m4": ("vdd", "gp", "source2", 9.775, 0.75, 20, 210 / 11),
    "tail1": ("tail1", "nbias", "vss", 24.25, 1.89, 14, 21),
    "tail2": ("tail2", "nbias", "vss", 24.25, 1.89, 14, 21),
    "cascode1": ("source1", "ncas", "tail1", 8.6, 0.15, 21, 21),
    "cascode2": ("source2", "ncas", "tail2", 8.6, 0.15, 21, 21),
    "m5": ("replica_drain", "vcm", "source3", 9.775, 2.52, 2, 1),
    "m6": ("replica_drain", "vcm", "source4", 9.775, 2.52, 2, 1),
    "m7": ("vdd", "vcm", "source3", 9.775, 2.52, 4, 2),
    "m8": ("vdd", "vcm", "source4", 9.775, 2.52, 4, 2),
    "tail3": ("tail3", "nbias", "vss", 24.25, 1.89, 2, 3),
    "tail4": ("tail4", "nbias", "vss", 24.25, 1.89, 2, 3),
    "cascode3": ("source3", "ncas", "tail3", 8.6, 0.15, 3, 3),
    "cascode4": ("source4", "ncas", "tail4", 8.6, 0.15, 3, 3),
}
# name: terminals, width, length of the res_high_po body
RESISTORS = {
    "replica_drop": ("ref", "replica_drain", 2.85, 17.5),
}
RF_NETS = {"source1", "source2", "source3", "source4"}

# The right half of every row is the left half mirrored with each device swapped for its partner,
# so every pair shares the row's centre.
PARTNER = {}
for left, right in [("m1", "m2"), ("m3", "m4"), ("m5", "m6"), ("m7", "m8"), ("tail1", "tail2"),
                    ("tail3", "tail4"), ("cascode1", "cascode2"), ("cascode3", "cascode4"),
                    ("source1", "source2"), ("source3", "source4"), ("gp", "gn")]:
    PARTNER[left], PARTNER[right] = right, left

# LAYERS
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, MET1, VIA, MET2, VIA2, MET3 = ((93, 44), (94, 20), (67, 20), (67, 44),
                                                   (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
POLY_RESISTOR, RPM = (66, 13), (86, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# RULES AND PITCHES (um)
SD = 0.29          # source or drain strip: licon 0.17 and 0.06 to each gate
BREAK = 0.27       # diffusion spacing where neighbouring fingers share no net
ENDCAP = 0.13
LEVEL = 0.7        # pitch of gate contact strips beyond the diffusion
FIRST_LEVEL = 0.5  # first strip centre from the diffusion edge
STRIP = 0.33       # li1 and metal1 height of a gate strip
STRIPE = 0.26      # metal1 over a source or drain: via1 0.15 and 0.055 each side
BUS = 0.5          # least metal2 bus height
# current limits of the kit's technology LEF at 90 C, and IB at ss_cold (mA)
METAL_LIMIT = 2.8  # per um of metal1 or metal2
VIA2_LIMIT = 0.48  # per via2
UNIT_CURRENT = 0.07
ROW_GAP = 1.8
RING_CLEARANCE = 1.0
RING = 0.5
# res_high_po: poly beyond each end of the body marker (Magic wants a 2.16 um head and counts
# 0.08 um of the marker in it), slot contacts across and along the body, implants around the poly
HEAD = 2.16
SLOT = (0.19, 2.0)
SLOT_PITCH = 0.71
SLOT_MARGIN = 0.25
RESISTOR_IMPLANTS = {NPC: 0.095, PSDM: 0.11, RPM: 0.2}


def pairs(outer, inner, n_outer, n_inner):
    """Alternating two-finger groups of two devices, outer first; leftovers last."""
    order = []
    while n_outer > 1 or n_inner > 1:
        if n_outer > 1:
            order += [outer, outer]
            n_outer -= 2
        if n_inner > 1:
            order += [inner, inner]
            n_inner -= 2
    return order + [outer] * n_outer + [inner] * n_inner


def fingers(name):
    return DEVICES[name][5]


# ROWS
# Left half of each row from the outer end to the centre. The squarer's centre reads
# m5 m6 m8 m7 m7 m8 m3 m1 m1 sum m2 m2 ..., so main and replica pairs share it, with M7 and M8 in
# common centroid. The main units are two fingers of the shifters' 9.775 um finger; narrower halves
# fall in another model bin than the shifters' fingers, which would move the unit's share of its tail
# differently in the main (1:10) and replica (1:2) halves. The replica's fingers are as wide, four
# times as long.
main_left = fingers("m3") // 2
replica_left = fingers("m7") // 2
SQUARER_LEFT = (pairs("m4", "m3", fingers("m4") - main_left, main_left - 1)
                + ["m5"] * (fingers("m5") // 2) + ["m6"] * (fingers("m6") // 2)
                + ["m8"] * (replica_left // 2) + ["m7"] * replica_left
                + ["m8"] * (replica_left - replica_left // 2) + ["m3"] + ["m1"] * fingers("m1"))
TAIL_LEFT = (pairs("tail2", "tail1", (fingers("tail1") + 1) // 2, fingers("tail1") // 2)
             + pairs("tail3", "tail4", (fingers("tail3") + 1) // 2, fingers("tail3") // 2)[::-1])
CASCODE_LEFT = ["cascode1"] * fingers("cascode1") + ["cascode3"] * fingers("cascode3")

# gate strips: net -> level, positive above the row, negative below; "bar" joins all gates in poly;
# buses: metal2 over the lower and the upper half of the row; the replica's quiet sources
# keep source1 and source2, which swing in antiphase, apart
ROWS = [
    dict(name="tails", left=TAIL_LEFT, gates={"nbias": -1, "vss": 1}, bar=True,
         buses=(["vss"], ["tail4", "tail3", "tail2", "tail1"])),
    dict(name="cascodes", left=CASCODE_LEFT, gates={"ncas": -1, "vss": 1}, bar=True,
         buses=(["tail1", "tail2", "tail3", "tail4"], ["source4", "source3", "source2", "source1"])),
    dict(name="squarer", left=SQUARER_LEFT, gates={"gp": -1, "gn": 1, "vcm": 2, "vss": 1}, bar=False,
         buses=(["source1", "source3", "source4", "source2"], ["sum", "replica_drain", "vdd"])),
]
LINKS = [("source1", "cascodes", "squarer"), ("source2", "cascodes", "squarer"),
         ("source3", "cascodes", "squarer"), ("source4", "cascodes", "squarer"),
         ("tail1", "tails", "cascodes"), ("tail2", "tails", "cascodes"),
         ("tail3", "tails", "cascodes"), ("tail4", "tails", "cascodes")]


def partner(name):
    return PARTNER.get(name, name)


def orient(left):
    """Orient the fingers of a half row for the fewest diffusion breaks, RF nets away from ends."""
    def end_cost(net):
        return 10 + 3 * (net in RF_NETS)
    best = {None: (0, [])}
    for name in left:
        drain, _, source, *_ = DEVICES[name]
        step = {}
        for first, last in ((drain, source), (source, drain)):
            for previous, (cost, path) in best.items():
                if previous is None:
                    cost += 20 * (first in RF_NETS)
                elif previous != first:
                    cost += end_cost(previous) + end_cost(first) - 10
                if last not in step or cost < step[last][0]:
                    step[last] = (cost, path + [(first, name, last)])
        best = step
    # the centre diffusion faces its own mirror image
    cost, path = min((cost + (0 if partner(net) == net else 2 * end_cost(net) - 10), path)
                     for net, (cost, path) in best.items())
    right = [(partner(last), partner(name), partner(first)) for first, name, last in reversed(path)]
    row = path + right
    # dummies tie gate, source and drain to vss, so LVS drops them
    return [("vss", "dummy", "vss")] + row + [("vss", "dummy", "vss")]


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def column(y0, y1, size, pitch, margin):
    """Centres of as many cuts of a size as fit at a pitch between y0 and y1 with a margin."""
    count = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
    return [round(start + k * pitch, 3) for k in range(count)]


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(row):
    """x of every source/drain strip and gate, centred on x = 0; gates as (x, name, length)."""
    sequence = orient(row["left"])
    widths = {DEVICES[name][3] for name in row["left"]}
    if len(widths) != 1:
        sys.exit(f"layout_core: the {row['name']} row mixes finger widths {sorted(widths)}")
    # a dummy takes the length of its neighbour
    lengths = [DEVICES[name][4] for _, name, _ in sequence[1:-1]]
    lengths = lengths[:1] + lengths + lengths[-1:]
    strips, gates, islands = [], [], []
    x = 0.0
    island_start = 0.0
    for k, ((first, name, last), length) in enumerate(zip(sequence, lengths)):
        if k == 0 or sequence[k - 1][2] != first:
            if k:
                islands.append((island_start, x))
                x += BREAK
            island_start = x
            strips.append((x, first))
            x += SD
        gates.append((x, name, length))
        x += length
        strips.append((x, last))
        x += SD
    islands.append((island_start, x))
    shift = snap(-x / 2)
    return ([(snap(a + shift), net) for a, net in strips],
            [(snap(a + shift), name, length) for a, name, length in gates],
            [(snap(a + shift), snap(b + shift)) for a, b in islands])


def strip_y(level, height):
    if level > 0:
        return height + FIRST_LEVEL + (level - 1) * LEVEL
    return -FIRST_LEVEL + (level + 1) * LEVEL


def draw_row(cell, row, y0):
    strips, gates, islands = place(row)
    width = DEVICES[row["left"][0]][3]
    row["strips"], row["y0"], row["width"] = strips, y0, width
    for a, b in islands:
        box(cell, DIFF, a, y0, b, y0 + width)
    box(cell, NSDM, islands[0][0] - 0.125, y0 - 0.125, islands[-1][1] + 0.125, y0 + width + 0.125)

    # SOURCE AND DRAIN CONTACTS
    # A net's metal1 covers only the half of the row where its bus runs, and li1 carries the other
    # half, so that neighbouring stripes of the RF nets and of vdd or the tails hardly overlap.
    middle = y0 + width / 2
    bus_y, half = {}, {}
    for group, (low, high) in zip(row["buses"], ((y0 + 0.5, middle - 0.5), (middle + 0.5, y0 + width - 0.5))):
        step = (high - low) / max(len(group) - 1, 1)
        for k, net in enumerate(group):
            bus_y[net] = snap(low + k * step if len(group) > 1 else (low + high) / 2)
            half[net] = (low - 0.5, high + 0.5)
    row["bus_y"] = bus_y
    row["dummy_strips"] = []
    for x, net in strips:
        xc = x + SD / 2
        licons = column(y0, y0 + width, 0.17, 0.34, 0.06)
        for y in licons:
            cut(cell, LICON, xc, y, 0.17)
        if net not in bus_y:
            # a dummy's own diffusion: li1 up to the dummy's gate link, which goes to the ring
            box(cell, LI, xc - 0.085, licons[0] - 0.165, xc + 0.085, y0 + strip_y(1, width))
            row["dummy_strips"].append(xc)
            continue
        box(cell, LI, xc - 0.085, licons[0] - 0.165, xc + 0.085, licons[-1] + 0.165)
        low, high = half[net]
        mcons = column(max(low + 0.1, licons[0] - 0.085), min(high - 0.1, licons[-1] + 0.085), 0.17, 0.36, 0)
        for y in mcons:
            cut(cell, MCON, xc, y, 0.17)
        box(cell, MET1, xc - STRIPE / 2, mcons[0] - 0.145, xc + STRIPE / 2, mcons[-1] + 0.145)
        cut(cell, VIA, xc, bus_y[net], 0.15)
    row["bus_x"] = {}
    for net in bus_y:
        xs = [x + SD / 2 for x, n in strips if n == net]
        row["bus_x"][net] = [min(xs) - 0.3, max(xs) + 0.3]

    # GATES
    contacts = {}
    for x, name, length in gates:
        net = "vss" if name == "dummy" else DEVICES[name][1]
        level = row["gates"][net]
        y = y0 + strip_y(level, width)
        if row["bar"] and net != "vss":
            bottom, top = (y, y0 + width + ENDCAP) if level < 0 else (y0 - ENDCAP, y)
            box(cell, POLY, x, bottom, x + length, top)
        else:
            box(cell, POLY, x, min(y - 0.165, y0 - ENDCAP), x + length, max(y + 0.165, y0 + width + ENDCAP))
        contacts.setdefault((net, level), []).append((x + length / 2, length))

    # POLY CONTACTS
    # one on each finger between the dummies, or along the bar
    for x, name, length in gates[1:-1]:
        if not row["bar"]:
            cut(cell, LICON, x + length / 2, y0 + strip_y(row["gates"][DEVICES[name][1]], width), 0.17)
    for (net, level), fingers_at in contacts.items():
        y = y0 + strip_y(level, width)
        xs = [x for x, _ in fingers_at]
        if row["bar"] or net == "vss":
            for x in xs:
                cut(cell, LICON, x, y, 0.17)
        if row["bar"] and net != "vss":
            box(cell, POLY, min(x - length / 2 for x, length in fingers_at) - 0.1, y - 0.165,
                max(x + length / 2 for x, length in fingers_at) + 0.1, y + 0.165)
        if net == "vss":
            for x in xs:
                box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
                box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            row.setdefault("dummy_contacts", []).extend((x, y) for x in xs)
            continue
        box(cell, NPC, min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)
        box(cell, LI, min(xs) - 0.165, y - STRIP / 2, max(xs) + 0.165, y + STRIP / 2)
        for x in xs:
            cut(cell, MCON, x, y, 0.17)
        box(cell, MET1, min(xs) - 0.145, y - STRIP / 2, max(xs) + 0.145, y + STRIP / 2)
        row.setdefault("gate_strips", {})[net] = (snap((min(xs) + max(xs)) / 2), y)
    return islands[0][0], islands[-1][1], y0 + strip_y(-1, width) - STRIP / 2, y0 + strip_y(
        max(row["gates"].values()), width) + STRIP / 2


def draw_resistor(cell, name, left, y):
    """A res_high_po along x from its poly's left end at height y; returns the head centres."""
    _, _, width, length = RESISTORS[name]
    right = left + length + 2 * HEAD
    bottom, top = y - width / 2, y + width / 2
    box(cell, POLY, left, bottom, right, top)
    box(cell, POLY_RESISTOR, left + HEAD, bottom, right - HEAD, top)
    for layer, margin in RESISTOR_IMPLANTS.items():
        box(cell, layer, left - margin, bottom - margin, right + margin, top + margin)

    # HEADS
    # slots start 0.08 um into the head and end 0.08 um before the poly's end
    heads = []
    for start, end in ((left, left + HEAD), (right - HEAD, right)):
        middle = (start + end) / 2
        count = int((width - 2 * SLOT_MARGIN - SLOT[0]) / SLOT_PITCH) + 1
        for k in range(count):
            yc = y + (k - (count - 1) / 2) * SLOT_PITCH
            box(cell, LICON, middle - SLOT[1] / 2, yc - SLOT[0] / 2, middle + SLOT[1] / 2, yc + SLOT[0] / 2)
        box(cell, LI, start, bottom, end, top)
        for xc in column(start + 0.03, end - 0.03, 0.17, 0.36, 0.06):
            for yc in column(bottom + 0.05, top - 0.05, 0.17, 0.36, 0.03):
                cut(cell, MCON, xc, yc, 0.17)
        box(cell, MET1, start + 0.03, bottom + 0.05, end - 0.03, top - 0.05)
        heads.append(snap(middle))
    return heads


def label(cell, layer, net, x, y):
    box(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    cell.add(gdstk.Label(net, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def build():
    cell = gdstk.Cell("lsq_core")
    extents = []
    y0 = 0.0
    rows = {}
    for row in ROWS:
        rows[row["name"]] = row
        extents.append(draw_row(cell, row, y0))
        row["extent"] = extents[-1]
        y0 += row["width"] + 2 * FIRST_LEVEL + ROW_GAP

    # DROP RESISTOR
    # beside the cascode row, the inner head on replica_drain, the outer one the ref port
    ref, drain, _, resistor_length = RESISTORS["replica_drop"]
    cascodes = rows["cascodes"]
    resistor_left = snap(cascodes["extent"][0] - RING_CLEARANCE - resistor_length - 2 * HEAD)
    resistor_y = snap(cascodes["y0"] + cascodes["width"] / 2)
    outer_head, inner_head = draw_resistor(cell, "replica_drop", resistor_left, resistor_y)
    x_min = min(min(e[0] for e in extents), resistor_left) - RING_CLEARANCE
    x_max = max(e[1] for e in extents) + RING_CLEARANCE
    y_min = extents[0][2] - RING_CLEARANCE
    y_max = extents[-1][3] + RING_CLEARANCE

    # LINKS BETWEEN ROWS
    # metal3 at the middle stripe of the net in the cascode row, where each net's fingers are
    # together, with enough via2 at each end for the cascode's current
    cascode = {net: name for name in DEVICES if name.startswith("cascode") for net in DEVICES[name][::2]}
    for net, lower, upper in LINKS:
        xs = [x + SD / 2 for x, n in rows["cascodes"]["strips"] if n == net]
        x = xs[len(xs) // 2]
        for name in (lower, upper):
            span = rows[name]["bus_x"][net]
            span[:] = [min(span[0], x - 1.0), max(span[1], x + 1.0)]
        y_low, y_high = rows[lower]["bus_y"][net], rows[upper]["bus_y"][net]
        count = math.ceil(DEVICES[cascode[net]][6] * UNIT_CURRENT / VIA2_LIMIT)
        offsets = [0.4 * (k - (count - 1) / 2) for k in range(count)]
        for y in (y_low, y_high):
            for offset in offsets:
                cut(cell, VIA2, x + offset, y, 0.2)
        box(cell, MET3, x + offsets[0] - 0.2, y_low - 0.2, x + offsets[-1] + 0.2, y_high + 0.2)

    # RESISTOR TO THE REPLICA DRAINS
    squarer = rows["squarer"]
    span = squarer["bus_x"][drain]
    span[0] = min(span[0], inner_head - 0.4)
    for y in (resistor_y - 0.2, resistor_y + 0.2):
        cut(cell, VIA, inner_head, y, 0.15)
    box(cell, MET2, inner_head - 0.4, resistor_y - 0.4, inner_head + 0.4, resistor_y + 0.4)
    for y in (resistor_y, squarer["bus_y"][drain]):
        for offset in (-0.2, 0.2):
            cut(cell, VIA2, inner_head + offset, y, 0.2)
    box(cell, MET3, inner_head - 0.4, resistor_y - 0.2, inner_head + 0.4, squarer["bus_y"][drain] + 0.2)
    for row in ROWS:
        for net, (a, b) in row["bus_x"].items():
            y = row["bus_y"][net]
            # the whole current may come from one end
            current = UNIT_CURRENT * max(sum(DEVICES[name][6] for name in DEVICES if DEVICES[name][k] == net)
                                         for k in (0, 2))
            height = max(BUS, snap(current / METAL_LIMIT))
            box(cell, MET2, a, y - height / 2, b, y + height / 2)

    # SUBSTRATE TAP RING
    # with a bar between each two rows, since no diffusion may lie 15 um or more from a tap (LU.2)
    outer = (x_min - RING, y_min - RING, x_max + RING, y_max + RING)
    inner = (x_min, y_min, x_max, y_max)
    bars = [snap((upper["y0"] + lower["y0"] + lower["width"]) / 2) for lower, upper in zip(ROWS, ROWS[1:])]
    ring = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]), gdstk.rectangle(inner[:2], inner[2:]), "not")
    ring = gdstk.boolean(ring, [gdstk.rectangle((x_min, y - RING / 2), (x_max, y + RING / 2)) for y in bars], "or")
    for layer in (TAP, LI, MET1):
        for polygon in ring:
            cell.add(gdstk.Polygon(polygon.points, layer=layer[0], datatype=layer[1]))
    grown = gdstk.offset(ring, 0.125, join="miter")
    for polygon in grown:
        cell.add(gdstk.Polygon(polygon.points, layer=PSDM[0], datatype=PSDM[1]))
    middle = RING / 2
    for y in column(y_min + 0.3, y_max - 0.3, 0.17, 0.5, 0):
        for x in (x_min - middle, x_max + middle):
            cut(cell, LICON, x, y, 0.17)
            cut(cell, MCON, x, y, 0.17)
    for x in column(x_min + 0.3, x_max - 0.3, 0.17, 0.5, 0):
        for y in [y_min - middle, y_max + middle] + bars:
            cut(cell, LICON, x, y, 0.17)
            cut(cell, MCON, x, y, 0.17)

    # DUMMIES TO THE RING
    for row in ROWS:
        for x, y in row["dummy_contacts"]:
            reach = [s for s in row["dummy_strips"] if abs(s - x) < 1.0] + [x]
            a, b = (x_min, max(reach)) if x < 0 else (min(reach), x_max)
            box(cell, LI, a - 0.165, y - STRIP / 2, b + 0.165, y + STRIP / 2)

    # SUBSTRATE BUS TO THE RING
    y = rows["tails"]["bus_y"]["vss"]
    box(cell, MET2, x_min - RING, y - BUS / 2, x_max + RING, y + BUS / 2)
    for x in (x_min - middle, x_max + middle):
        cut(cell, VIA, x, y, 0.15)

    # PORTS
    for net in ("gp", "gn", "vcm"):
        label(cell, MET1, net, *rows["squarer"]["gate_strips"][net])
    label(cell, MET1, "ncas", *rows["cascodes"]["gate_strips"]["ncas"])
    label(cell, MET1, "nbias", *rows["tails"]["gate_strips"]["nbias"])
    label(cell, MET1, ref, outer_head, resistor_y)
    for net in ("sum", "vdd"):
        xs = [x + SD / 2 for x, n in rows["squarer"]["strips"] if n == net]
        label(cell, MET2, net, xs[len(xs) // 2], rows["squarer"]["bus_y"][net])
    label(cell, MET2, "vss", 0.0, rows["tails"]["bus_y"]["vss"])

    # INNER NET NAMES
    # text alone, no pin, so that the extracted netlist keeps the schematic's names for probes
    for net in ("source1", "source2", "source3", "source4", "tail1", "tail2", "tail3", "tail4"):
        xs = [x + SD / 2 for x, n in rows["cascodes"]["strips"] if n == net]
        cell.add(gdstk.Label(net, (xs[len(xs) // 2], rows["cascodes"]["bus_y"][net]), layer=LABEL[MET2][0],
                             texttype=LABEL[MET2][1]))
    cell.add(gdstk.Label(drain, (inner_head, squarer["bus_y"][drain]), layer=LABEL[MET2][0],
                         texttype=LABEL[MET2][1]))
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsq_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(out)
