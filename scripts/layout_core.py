import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from layout_primitives import (LI, LICON, MCON, MET1, MET2, MET3, NPC, POLY, PSDM, SD, STACK, TAP,  # noqa: E402
                               box, column, cut, finger_row, label, resistor_strip, snap)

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

# ROWS
# One letter a finger, dummies written in, diffusion continuous along each row. Lower case puts the
# finger's source on its left, upper case its drain. A dummy's gate and outer side are on vss, its
# inner side on the strip it shares, so every working finger has a gate on each side; two dummies
# back to back join runs whose end nets differ. A dummy with both sides on one net would do without
# the vss strip, but Magic then books the net's whole diffusion on it a second time (about 150 fF
# too much on source1).
LETTERS = {"a": "m1", "b": "m2", "c": "m3", "d": "m4", "e": "m5", "f": "m6", "g": "m7", "h": "m8",
           "t": "tail1", "u": "tail2", "v": "tail3", "w": "tail4",
           "k": "cascode1", "m": "cascode2", "n": "cascode3", "p": "cascode4", "x": "dummy"}
# Each unit sits with its own shifter, M1 and M2 near the shifters' rms distance from the centre, and
# M3 with M4 in alternating pairs; the halves mirror each other. Offset for a 1 mV bow at the row's
# ends: -0.065% (s of the offset contributor table at ss_hot; tests/test_placement.py).
SQUARER = "xcDdCcDdCaBdCcDdCcDdCcDxXdCcDdCcDdCcDbAcDdCcDdCX"
# The units' shared drain puts M5 and M6 side by side; two dummy pairs on vdd push them out to the
# shifters' rms distance: -0.024% for a 1 mV bow, against -0.097% without them.
REPLICA = "xgGeFhxxHxXhXXHfEgGX"
# The replica's tail3 pair shares the centre, tail4 sits near the row's ends; -0.022% for a 1 mV bow.
TAILS = "xTuxxWuUtTtTuUuUtTvVtTuUuUtTtTuUwXXUtX"
# 21 and 3 fingers a side cannot mirror, so the right half is the left half turned about the centre
# with each device swapped for its partner, in runs spaced so that partners' centroids meet within
# 0.15 um, with 11 source strips for 21 fingers.
CASCODES = "xnxxkxxmMmMxxkKkKxxpPxxmMmMxxkKkKkKkKxXmMmMmMmMXXkKkKXXnNXXmMmMXXkKkKXXMXXPX"

# gate strips: net -> level, positive above the row, negative below; "bar" joins the gates of a
# row's one net in poly; buses: metal2 over the lower and the upper half of the row, or over the
# spans given in "ranges" (um from the row's foot); vss or the replica's quiet sources keep source1
# and source2, which swing in antiphase, apart. straps: net -> metal2 height, metal3 below and above the
# bus's centre, for the buses that IR drop sizes (doc/design_notes.md, Layout of lsq_core).
ROWS = [
    dict(name="tails", fingers=TAILS, gates={"nbias": -1, "vss": 1}, bar=True,
         buses=(["vss"], ["tail4", "tail3", "tail2", "tail1"]), ranges=((0.5, 11.625), (17.6, 23.75)),
         straps={"vss": (10.6, 7.2, 10.7)}),
    dict(name="replica", fingers=REPLICA, gates={"vcm": -1, "vss": 1}, bar=True,
         buses=(["vss", "source3", "source4"], ["replica_drain", "vdd"])),
    dict(name="cascodes", fingers=CASCODES, gates={"ncas": -1, "vss": 1}, bar=True,
         buses=(["tail1", "tail2", "tail3", "tail4"], ["source1", "source3", "vss", "source4", "source2"])),
    dict(name="squarer", fingers=SQUARER, gates={"gp": -1, "gn": 1, "vss": 2}, bar=False,
         buses=(["source1", "vss", "source2"], ["sum", "vdd"]),
         straps={"source1": (0.525, 0.75, 0.75), "source2": (0.525, 0.75, 0.75)}),
]
# net, lower row, upper row, link positions. Each source bus is fed at two mirror points near its
# quarter points, and vdd at both ends of the squarer row, clear of the source straps; the tails
# nets keep one link, since their drop moves only the tails' Vds.
LINKS = [("tail1", "tails", "cascodes", [-0.44]), ("tail2", "tails", "cascodes", [2.2]),
         ("tail3", "tails", "cascodes", [7.48]), ("tail4", "tails", "cascodes", [-7.48]),
         ("source3", "replica", "cascodes", [-22.48, 22.48]), ("source4", "replica", "cascodes", [-8.43, 8.43]),
         ("source1", "cascodes", "squarer", [-11.44, 11.44]), ("source2", "cascodes", "squarer", [-13.52, 13.52]),
         ("vdd", "replica", "squarer", [-26.2, 26.2])]

# PITCHES (um)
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


# PLACEMENT
def islands(row):
    """The row's literal as islands of (left net, name, right net, length), dummies given their nets."""
    result = []
    for text in row["fingers"].split("|"):
        island = []
        for letter in text:
            name = LETTERS[letter.lower()]
            if name == "dummy":
                island.append([None, name, None, None])
                continue
            drain, _, source, _, length, *_ = DEVICES[name]
            island.append([source, name, drain, length] if letter.islower() else [drain, name, source, length])
        for k, finger in enumerate(island):
            if finger[1] != "dummy":
                continue
            working = [j for j in (k - 1, k + 1) if 0 <= j < len(island) and island[j][1] != "dummy"]
            if len(working) > 1:
                sys.exit(f"layout_core: dummy {k} of the {row['name']} row sits between two working fingers")
            if not working:
                # inside a group of dummies: all on vss, which LVS drops
                length = next(finger[3] for finger in island if finger[1] != "dummy")
                island[k] = ["vss", "dummy", "vss", length]
                continue
            neighbour = island[working[0]]
            if working[0] > k:
                island[k] = ["vss", "dummy", neighbour[0], neighbour[3]]
            else:
                island[k] = [neighbour[2], "dummy", "vss", neighbour[3]]
        for left, right in zip(island, island[1:]):
            if left[2] != right[0]:
                sys.exit(f"layout_core: the {row['name']} row joins {left[1]} on {left[2]} to {right[1]} on {right[0]}")
        result.append([tuple(finger) for finger in island])
    widths = {DEVICES[name][3] for island in result for _, name, _, _ in island if name != "dummy"}
    if len(widths) != 1:
        sys.exit(f"layout_core: the {row['name']} row mixes finger widths {sorted(widths)}")
    return result


def net_current(net, devices):
    """Bound in mA on the current that the devices bring to the net, as drain or as source."""
    return UNIT_CURRENT * max(sum(DEVICES[name][6] for name in devices if DEVICES[name][k] == net) for k in (0, 2))


def strip_y(level, height):
    if level > 0:
        return height + FIRST_LEVEL + (level - 1) * LEVEL
    return -FIRST_LEVEL + (level + 1) * LEVEL


def draw_row(cell, row, y0):
    parts = islands(row)
    width = next(DEVICES[name][3] for island in parts for _, name, _, _ in island if name != "dummy")
    strips, gates, spans = finger_row(cell, parts, y0, width)
    fingers = [finger for island in parts for finger in island]
    row.update(strips=strips, y0=y0, width=width, spans=spans)
    row["placement"] = [dict(row=row["name"], device=name, x=snap(x + length / 2), y=snap(y0 + width / 2),
                             width=width, length=length,
                             source_left=None if name == "dummy" else left == DEVICES[name][2], nets=(left, right))
                        for (x, _, length), (left, name, right, _) in zip(gates, fingers)]

    # SOURCE AND DRAIN STRIPS TO THEIR BUSES
    # A net's metal1 covers only the half of the row where its bus runs, and li1 carries the other
    # half, so that neighbouring stripes of the RF nets and of vdd or the tails hardly overlap.
    middle = y0 + width / 2
    bus_y, half = {}, {}
    halves = ((y0, middle), (middle, y0 + width))
    ranges = [(y0 + a, y0 + b) for a, b in row.get("ranges", ((0.5, width / 2 - 0.5), (width / 2 + 0.5, width - 0.5)))]
    for group, (low, high), stripe in zip(row["buses"], ranges, halves):
        step = (high - low) / max(len(group) - 1, 1)
        for k, net in enumerate(group):
            bus_y[net] = snap(low + k * step if len(group) > 1 else (low + high) / 2)
            half[net] = stripe
    row["bus_y"] = bus_y
    licons = column(y0, y0 + width, 0.17, 0.34, 0.06)
    for x, net in strips:
        xc = x + SD / 2
        low, high = half[net]
        mcons = column(max(low + 0.1, licons[0] - 0.085), min(high - 0.1, licons[-1] + 0.085), 0.17, 0.36, 0)
        for y in mcons:
            cut(cell, MCON, xc, y, 0.17)
        box(cell, MET1, xc - STRIPE / 2, mcons[0] - 0.145, xc + STRIPE / 2, mcons[-1] + 0.145)
        cut(cell, STACK[MET1][0], xc, bus_y[net], 0.15)
    row["bus_x"] = {}
    for net in bus_y:
        xs = [x + SD / 2 for x, n in strips if n == net]
        row["bus_x"][net] = [min(xs) - 0.3, max(xs) + 0.3]

    # GATES
    # Poly from each gate to its strip; a bar row's gates meet in one poly bar per run between
    # dummies, so that the bar keeps clear of the dummies' poly.
    contacts = {}
    for x, name, length in gates:
        net = "vss" if name == "dummy" else DEVICES[name][1]
        level = row["gates"][net]
        y = y0 + strip_y(level, width)
        if row["bar"] and net != "vss":
            box(cell, POLY, x, y, x + length, y0)
        else:
            box(cell, POLY, x, min(y - 0.165, y0), x + length, max(y + 0.165, y0 + width))
        contacts.setdefault((net, level), []).append((x + length / 2, length))
    if row["bar"]:
        net = next(net for net in row["gates"] if net != "vss")
        y = y0 + strip_y(row["gates"][net], width)
        runs = [[]]
        for x, name, length in gates:
            if name == "dummy":
                runs.append([])
            else:
                runs[-1].append((x, length))
        for run in filter(None, runs):
            box(cell, POLY, run[0][0] - 0.1, y - 0.165, run[-1][0] + run[-1][1] + 0.1, y + 0.165)

    # GATE CONTACTS
    # Dummies take the highest level, so that their li1 to the substrate above crosses no strip.
    row["dummy_contacts"] = []
    for (net, level), fingers_at in contacts.items():
        y = y0 + strip_y(level, width)
        xs = [x for x, _ in fingers_at]
        for x in xs:
            cut(cell, LICON, x, y, 0.17)
        if net == "vss":
            # dummies back to back share one pad
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] < max(length for _, length in fingers_at) + SD + 0.01:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                box(cell, POLY, group[0] - 0.135, y - 0.165, group[-1] + 0.135, y + 0.165)
                box(cell, NPC, group[0] - 0.185, y - 0.185, group[-1] + 0.185, y + 0.185)
                box(cell, LI, group[0] - 0.085, y - 0.165, group[-1] + 0.085, y + 0.165)
            row["dummy_contacts"].extend((x, y) for x in xs)
            continue
        box(cell, NPC, min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)
        box(cell, LI, min(xs) - 0.165, y - STRIP / 2, max(xs) + 0.165, y + STRIP / 2)
        for x in xs:
            cut(cell, MCON, x, y, 0.17)
        box(cell, MET1, min(xs) - 0.145, y - STRIP / 2, max(xs) + 0.145, y + STRIP / 2)
        row.setdefault("gate_strips", {})[net] = (snap((min(xs) + max(xs)) / 2), y)
    return spans[0][0], spans[-1][1], y0 + strip_y(min(row["gates"].values()), width) - STRIP / 2, y0 + strip_y(
        max(row["gates"].values()), width) + STRIP / 2


def build():
    """lsq_core and its placement record, one entry a drawn gate."""
    cell = gdstk.Cell("lsq_core")
    extents = []
    y0 = 0.0
    rows = {}
    for row in ROWS:
        row = dict(row)
        rows[row["name"]] = row
        extents.append(draw_row(cell, row, y0))
        row["extent"] = extents[-1]
        y0 += row["width"] + 2 * FIRST_LEVEL + ROW_GAP
    order = [rows[row["name"]] for row in ROWS]

    # DROP RESISTOR
    # beside the replica row, the inner head on replica_drain, the outer one the ref port
    ref, drain, _, resistor_length = RESISTORS["replica_drop"]
    replica = rows["replica"]
    resistor_left = snap(replica["extent"][0] - RING_CLEARANCE - resistor_length - 4.32)
    resistor_y = snap(replica["y0"] + replica["width"] / 2)
    outer_head, inner_head = resistor_strip(cell, resistor_left, resistor_y, RESISTORS["replica_drop"][2],
                                            resistor_length)
    x_min = min(min(e[0] for e in extents), resistor_left) - RING_CLEARANCE
    x_max = max(e[1] for e in extents) + RING_CLEARANCE
    y_min = extents[0][2] - RING_CLEARANCE
    y_max = extents[-1][3] + RING_CLEARANCE

    # LINKS BETWEEN ROWS
    # metal3 at the written positions, with enough via2 at each end for the link's share of the current
    drawn = []
    for net, lower, upper, xs in LINKS:
        y_low, y_high = rows[lower]["bus_y"][net], rows[upper]["bus_y"][net]
        current = net_current(net, DEVICES)
        count = math.ceil(current / len(xs) / VIA2_LIMIT)
        offsets = [0.4 * (k - (count - 1) / 2) for k in range(count)]
        reach = offsets[-1] + 0.2
        for x in xs:
            drawn.append((net, x, reach, y_low, y_high))
            for name in (lower, upper):
                span = rows[name]["bus_x"][net]
                span[:] = [min(span[0], x - reach - 0.2), max(span[1], x + reach + 0.2)]
            for y in (y_low, y_high):
                for offset in offsets:
                    cut(cell, STACK[MET2][0], x + offset, y, 0.2)
            box(cell, MET3, x + offsets[0] - 0.2, y_low - 0.2, x + offsets[-1] + 0.2, y_high + 0.2)

    # RESISTOR TO THE REPLICA DRAINS
    span = replica["bus_x"][drain]
    span[0] = min(span[0], inner_head - 0.4)
    for y in (resistor_y - 0.2, resistor_y + 0.2):
        cut(cell, STACK[MET1][0], inner_head, y, 0.15)
    box(cell, MET2, inner_head - 0.4, resistor_y - 0.4, inner_head + 0.4, resistor_y + 0.4)
    for y in (resistor_y, replica["bus_y"][drain]):
        for offset in (-0.2, 0.2):
            cut(cell, STACK[MET2][0], inner_head + offset, y, 0.2)
    box(cell, MET3, inner_head - 0.4, resistor_y - 0.2, inner_head + 0.4, replica["bus_y"][drain] + 0.2)
    # BUSES
    for row in order:
        present = {finger["device"] for finger in row["placement"]} - {"dummy"}
        for net, (a, b) in row["bus_x"].items():
            y = row["bus_y"][net]
            # the whole current of the row's devices on the net may come from one end
            current = net_current(net, present)
            height = max(BUS, snap(current / METAL_LIMIT), row.get("straps", {}).get(net, (0,))[0])
            box(cell, MET2, a, y - height / 2, b, y + height / 2)
            row.setdefault("heights", {})[net] = height

    # STRAPS
    # metal3 over a bus with a via2 column at each strip, cut 0.4 um clear of another net's link that
    # crosses it; across the cut the bus widens in metal2 up to its neighbours
    for row in order:
        for net, (_, below, above) in row.get("straps", {}).items():
            y, (a, b) = row["bus_y"][net], row["bus_x"][net]
            bottom, top = y - below, y + above
            cuts = sorted((x - reach - 0.4, x + reach + 0.4) for other, x, reach, y_low, y_high in drawn
                          if other != net and y_low < top and y_high > bottom)
            pieces, start = [], a
            for left, right in cuts:
                if a < left and right < b:
                    pieces.append((start, left))
                    start = right
                    low = max([n + row["heights"][m] / 2 + 0.2 for m, n in row["bus_y"].items() if n < y]
                              + [row["y0"]])
                    high = min(n - row["heights"][m] / 2 for m, n in row["bus_y"].items() if n > y) - 0.2
                    box(cell, MET2, left - 0.2, low, right + 0.2, high)
            pieces.append((start, b))
            height = row["heights"][net]
            links = [(x, reach) for other, x, reach, *_ in drawn if other == net]
            for left, right in pieces:
                box(cell, MET3, left, bottom, right, top)
                for strip in (x + SD / 2 for x, n in row["strips"] if n == net):
                    if left + 0.3 < strip < right - 0.3 and all(abs(strip - x) > reach + 0.3 for x, reach in links):
                        for yc in column(y - height / 2, y + height / 2, 0.2, 0.4, 0.04):
                            cut(cell, STACK[MET2][0], strip, yc, 0.2)

    # SUBSTRATE TAP RING
    # with a bar between each two rows, since no diffusion may lie 15 um or more from a tap (LU.2)
    outer = (x_min - RING, y_min - RING, x_max + RING, y_max + RING)
    inner = (x_min, y_min, x_max, y_max)
    bars = [snap((lower["extent"][3] + upper["extent"][2]) / 2) for lower, upper in zip(order, order[1:])]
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

    # DUMMY GATES TO THE SUBSTRATE
    # li1 from each dummy's contact up to the tap bar or ring above its row
    tops = bars + [y_max + middle]
    for row, top in zip(order, tops):
        for x, y in row["dummy_contacts"]:
            box(cell, LI, x - 0.085, y, x + 0.085, top)

    # SUBSTRATE BUSES TO THE RING
    # each row's vss bus reaches the ring at both ends
    for row in order:
        y = row["bus_y"]["vss"]
        box(cell, MET2, x_min - RING, y - BUS / 2, x_max + RING, y + BUS / 2)
        for x in (x_min - middle, x_max + middle):
            cut(cell, STACK[MET1][0], x, y, 0.15)

    # PORTS
    for net in ("gp", "gn"):
        label(cell, MET1, net, *rows["squarer"]["gate_strips"][net])
    label(cell, MET1, "vcm", *rows["replica"]["gate_strips"]["vcm"])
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
        label(cell, MET2, net, xs[len(xs) // 2], rows["cascodes"]["bus_y"][net], pin=False)
    label(cell, MET2, drain, inner_head, replica["bus_y"][drain], pin=False)
    return cell, [finger for row in order for finger in row["placement"]]


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lsq_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build()[0])
    library.write_gds(out)
