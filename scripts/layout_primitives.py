import gdstk

# LAYERS
DIFF, TAP, POLY, LICON, NPC = (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, MET1, VIA, MET2, VIA2, MET3 = ((93, 44), (94, 20), (67, 20), (67, 44),
                                                   (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)
POLY_RESISTOR, RPM = (66, 13), (86, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES (um)
GRID = 0.005
SD = 0.29          # source or drain strip: licon 0.17 and 0.06 to each gate
BREAK = 0.27       # diffusion spacing between islands
ENDCAP = 0.13
# cuts and pads between two layers: cut size, pitch, enclosure of the lower and upper layer
STACK = {
    MET1: (VIA, 0.15, 0.32, 0.055, 0.065),
    MET2: (VIA2, 0.2, 0.4, 0.04, 0.065),
    MET3: (VIA3, 0.2, 0.4, 0.06, 0.065),
}
ORDER = [MET1, MET2, MET3, MET4]
# res_high_po: poly beyond each end of the body marker (Magic wants a 2.16 um head and counts
# 0.08 um of the marker in it), slot contacts across and along the body, implants around the poly
HEAD = 2.16
SLOT = (0.19, 2.0)
SLOT_PITCH = 0.71
SLOT_MARGIN = 0.25
RESISTOR_IMPLANTS = {NPC: 0.095, PSDM: 0.11, RPM: 0.2}
# MIM plate (capm.1, .3, .4 and via3 rules of the kit's Magic tech file); no leaf draws one yet, so
# no DRC run has seen it
CAPM_LEAST = 1.0
CAPM_IN_MET3 = 0.14
CUT_IN_CAPM = 0.14


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def column(y0, y1, size, pitch, margin):
    """Centres of as many cuts of a size as fit at a pitch between y0 and y1 with a margin."""
    count = int((y1 - y0 - 2 * margin - size) / pitch + 1e-9) + 1
    start = snap((y0 + y1) / 2 - (count - 1) * pitch / 2)
    return [round(start + k * pitch, 3) for k in range(count)]


def label(cell, layer, net, x, y, pin=True):
    if pin:
        box(cell, PIN[layer], x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    cell.add(gdstk.Label(net, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


# CONTACT COLUMN
def contact_column(cell, x, y0, y1):
    """licon and li1 down a source or drain strip centred on x over diffusion y0 to y1."""
    licons = column(y0, y1, 0.17, 0.34, 0.06)
    for y in licons:
        cut(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, licons[0] - 0.165, x + 0.085, licons[-1] + 0.165)
    return licons


# VIA STACK
def via_stack(cell, x, y, bottom, top, count=1, pitch_axis="x"):
    """count cuts in a line from metal bottom up to metal top at (x, y), with pads on the layers between."""
    levels = ORDER[ORDER.index(bottom):ORDER.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        layer, size, pitch, _, enclosure = STACK[lower]
        offsets = [pitch * (k - (count - 1) / 2) for k in range(count)]
        for offset in offsets:
            cut(cell, layer, x + offset if pitch_axis == "x" else x, y + offset if pitch_axis == "y" else y, size)
        reach = size / 2 + enclosure
        span = (offsets[0] - reach, offsets[-1] + reach)
        for metal in (lower, upper):
            if metal in (bottom, top):
                continue
            if pitch_axis == "x":
                box(cell, metal, x + span[0], y - reach, x + span[1], y + reach)
            else:
                box(cell, metal, x - reach, y + span[0], x + reach, y + span[1])


# TAP BAR
def tap_bar(cell, x0, y0, x1, y1, pitch=0.5):
    """Substrate tap with li1 and metal1 and a row of licon and mcon along its length."""
    for layer in (TAP, LI, MET1):
        box(cell, layer, x0, y0, x1, y1)
    box(cell, PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        for x in column(x0 + 0.3, x1 - 0.3, 0.17, pitch, 0):
            cut(cell, LICON, x, (y0 + y1) / 2, 0.17)
            cut(cell, MCON, x, (y0 + y1) / 2, 0.17)
    else:
        for y in column(y0 + 0.3, y1 - 0.3, 0.17, pitch, 0):
            cut(cell, LICON, (x0 + x1) / 2, y, 0.17)
            cut(cell, MCON, (x0 + x1) / 2, y, 0.17)


# FINGER ROW
def finger_row(cell, islands, y0, width):
    """NMOS fingers along x centred on x = 0. islands: lists of (left net, name, right net, length).
    Draws diffusion, implant, source and drain contacts and gate poly over the diffusion; returns
    strips (x, net) at their left edge, gates (x, name, length) at their left edge and island spans."""
    strips, gates, spans = [], [], []
    x = 0.0
    for number, island in enumerate(islands):
        if number:
            x += BREAK
        start = x
        strips.append((x, island[0][0]))
        x += SD
        for left, name, right, length in island:
            gates.append((x, name, length))
            x += length
            strips.append((x, right))
            x += SD
        spans.append((start, x))
    shift = snap(-x / 2)
    strips = [(snap(a + shift), net) for a, net in strips]
    gates = [(snap(a + shift), name, length) for a, name, length in gates]
    spans = [(snap(a + shift), snap(b + shift)) for a, b in spans]
    for a, b in spans:
        box(cell, DIFF, a, y0, b, y0 + width)
    box(cell, NSDM, spans[0][0] - 0.125, y0 - 0.125, spans[-1][1] + 0.125, y0 + width + 0.125)
    for a, _ in strips:
        contact_column(cell, a + SD / 2, y0, y0 + width)
    for a, _, length in gates:
        box(cell, POLY, a, y0 - ENDCAP, a + length, y0 + width + ENDCAP)
    return strips, gates, spans


# RES_HIGH_PO STRIP
def resistor_strip(cell, left, y, width, length):
    """A res_high_po along x from its poly's left end at height y; returns the head centres."""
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


# MIM PLATE
def mim_plate(cell, x0, y0, x1, y1):
    """capm over a metal3 bottom plate, its top plate on metal4 through a via3 array."""
    if min(x1 - x0, y1 - y0) < CAPM_LEAST:
        raise ValueError(f"a MIM plate is at least {CAPM_LEAST} um a side")
    box(cell, CAPM, x0, y0, x1, y1)
    box(cell, MET3, x0 - CAPM_IN_MET3, y0 - CAPM_IN_MET3, x1 + CAPM_IN_MET3, y1 + CAPM_IN_MET3)
    for x in column(x0, x1, 0.2, 0.4, CUT_IN_CAPM):
        for y in column(y0, y1, 0.2, 0.4, CUT_IN_CAPM):
            cut(cell, VIA3, x, y, 0.2)
    box(cell, MET4, x0, y0, x1, y1)
