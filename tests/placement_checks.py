import importlib.util
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

DIFF = (65, 20)
POLY = (66, 20)
TOLERANCE = 0.005
CENTROID_SHARE = 0.01
MOMENT_LIMIT = 0.1
SUM_LIMIT = 0.1

# offset contributor groups at ss_hot and their devices, in the table's order of each cell
GROUPS = {
    "M1, M2 (main units)": ("m1", "m2"),
    "M3, M4 (main shifters)": ("m3", "m4"),
    "M5, M6 (replica units)": ("m5", "m6"),
    "M7, M8 (replica shifters)": ("m7", "m8"),
    "main tails": ("tail1", "tail2"),
    "replica tails": ("tail3", "tail4"),
    "main cascodes": ("cascode1", "cascode2"),
    "replica cascodes": ("cascode3", "cascode4"),
}
SETS = [("m1", "m2"), ("m3", "m4"), ("m5", "m6", "m7", "m8"), ("tail1", "tail2"), ("tail3", "tail4"),
        ("cascode1", "cascode2"), ("cascode3", "cascode4")]


# DRAWN CORE
def load_layout_core(scripts):
    """layout_core imported from its path, with its own layout_primitives beside it."""
    scripts = Path(scripts).resolve()
    saved_path, saved_primitives = list(sys.path), sys.modules.pop("layout_primitives", None)
    try:
        spec = importlib.util.spec_from_file_location(f"layout_core_{abs(hash(str(scripts)))}",
                                                      scripts / "layout_core.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved_path
        sys.modules.pop("layout_primitives", None)
        if saved_primitives is not None:
            sys.modules["layout_primitives"] = saved_primitives
    return module


def drawn_cell(scripts, folder):
    """lsq_core built from the scripts in a folder, written to GDS in another and read back."""
    cell, placement = load_layout_core(scripts).build()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / "lsq_core.gds"
    library.write_gds(path)
    return gdstk.read_gds(path).top_level()[0], placement


def layer(cell, pair):
    polygons = cell.get_polygons(layer=pair[0], datatype=pair[1])
    return gdstk.boolean(polygons, [], "or")


def bounds(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def drawn_gates(cell):
    """Gate rectangles (x0, y0, x1, y1) where poly crosses diffusion; a gate that is no rectangle raises."""
    gates = []
    for polygon in gdstk.boolean(layer(cell, POLY), layer(cell, DIFF), "and"):
        x0, y0, x1, y1 = bounds(polygon)
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
            raise ValueError(f"gate at ({x0:.3f}, {y0:.3f}) is no rectangle")
        gates.append((x0, y0, x1, y1))
    return gates


def diffusion_islands(cell):
    return [bounds(polygon) for polygon in layer(cell, DIFF)]


def gate_misses(gates, placement):
    """Drawn gates that are not exactly the placement record's, one to one."""
    misses = []
    if len(gates) != len(placement):
        misses.append(f"{len(gates)} gates drawn, {len(placement)} in the placement")
    unmatched = list(gates)
    for finger in placement:
        x, y, length, width = finger["x"], finger["y"], finger["length"], finger["width"]
        expected = (x - length / 2, y - width / 2, x + length / 2, y + width / 2)
        found = [gate for gate in unmatched if all(abs(a - b) <= TOLERANCE for a, b in zip(gate, expected))]
        if len(found) != 1:
            misses.append(f"{finger['row']} {finger['device']} at x {x:.3f}: {len(found)} drawn gates match")
            continue
        unmatched.remove(found[0])
    misses += [f"drawn gate at x {(gate[0] + gate[2]) / 2:.3f}, y {(gate[1] + gate[3]) / 2:.3f} is in no record"
               for gate in unmatched]
    return misses


# SENSITIVITIES
def sensitivities(text):
    """s of each device (% per mV) from the ss_hot table of the offset contributors; raises on a gap."""
    section = re.search(r"^## ss_hot\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not section:
        raise ValueError("no ss_hot section")
    table = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in section.group(1).splitlines() if line.startswith("|")]
    if not table:
        raise ValueError("no table in the ss_hot section")
    columns = [k for k, name in enumerate(table[0]) if name.startswith("Sensitivity of each")]
    if len(columns) != 1:
        raise ValueError("no column 'Sensitivity of each' in the ss_hot table")
    cells = {row[0]: row[columns[0]] for row in table[2:] if len(row) > columns[0]}
    result = {}
    for group, devices in GROUPS.items():
        if group not in cells:
            raise ValueError(f"group '{group}' missing from the ss_hot table")
        values = [re.fullmatch(r"([+-]?\d+(?:\.\d+)?(?:e[+-]?\d+)?)/mV", value.strip())
                  for value in cells[group].split(",")]
        if len(values) != len(devices) or not all(values):
            raise ValueError(f"group '{group}': cannot read '{cells[group]}'")
        result.update((device, float(value.group(1))) for device, value in zip(devices, values))
    return result


# ROWS AND MOMENTS
def rows(placement):
    result = defaultdict(list)
    for finger in placement:
        result[finger["row"]].append(finger)
    return dict(result)


def frame(fingers):
    """Centre and half-length of a row, from the span of its gate centres."""
    xs = [finger["x"] for finger in fingers]
    return (min(xs) + max(xs)) / 2, (max(xs) - min(xs)) / 2


def offsets(fingers):
    """Each device's finger positions about the row's centre."""
    centre, _ = frame(fingers)
    result = defaultdict(list)
    for finger in fingers:
        if finger["device"] != "dummy":
            result[finger["device"]].append(finger["x"] - centre)
    return dict(result)


def centroids(fingers):
    return {device: sum(xs) / len(xs) for device, xs in offsets(fingers).items()}


def moments(fingers, s):
    """Offset (%) for 1 mV at the row's ends: gradient sum s<x>/H, bow sum s<x^2>/H^2, shift sum s."""
    _, half = frame(fingers)
    devices = offsets(fingers)
    first = sum(s[device] * sum(xs) / len(xs) for device, xs in devices.items()) / half
    second = sum(s[device] * sum(x * x for x in xs) / len(xs) for device, xs in devices.items()) / half ** 2
    return first, second, sum(s[device] for device in devices)


# CHECKS
# Each returns a list of misses; an empty list passes.
def centroid_misses(placement, sets):
    misses = []
    where = {finger["device"]: finger["row"] for finger in placement}
    by_row = rows(placement)
    for members in sets:
        missing = [device for device in members if device not in where]
        if missing:
            misses.append(f"set {'/'.join(members)}: {', '.join(missing)} not drawn")
            continue
        row_names = {where[device] for device in members}
        if len(row_names) != 1:
            misses.append(f"set {'/'.join(members)} spans rows {sorted(row_names)}")
            continue
        fingers = by_row[row_names.pop()]
        _, half = frame(fingers)
        centres = centroids(fingers)
        mean = sum(centres[device] for device in members) / len(members)
        for device in members:
            if abs(centres[device] - mean) > CENTROID_SHARE * half:
                misses.append(f"set {'/'.join(members)}: {device} centroid {centres[device]:+.4f} um, "
                              f"set mean {mean:+.4f} um, limit {CENTROID_SHARE * half:.4f} um")
    return misses


def moment_misses(placement, s):
    misses = []
    for name, fingers in rows(placement).items():
        unknown = sorted(set(offsets(fingers)) - set(s))
        if unknown:
            misses.append(f"{name} row: no sensitivity for {', '.join(unknown)}")
            continue
        first, second, total = moments(fingers, s)
        for label, value, limit in (("sum s<x>/H", first, MOMENT_LIMIT), ("sum s<x^2>/H^2", second, MOMENT_LIMIT),
                                    ("sum s", total, SUM_LIMIT)):
            if abs(value) > limit:
                misses.append(f"{name} row: {label} {value:+.4f} %, limit {limit}")
    return misses


def island_misses(placement, islands):
    """Every island starts and ends with a dummy, and no dummy sits on signal nets alone."""
    misses = []
    placed = set()
    for x0, y0, x1, y1 in islands:
        inside = sorted((finger for finger in placement
                         if x0 <= finger["x"] <= x1 and y0 <= finger["y"] <= y1), key=lambda finger: finger["x"])
        placed.update(id(finger) for finger in inside)
        if not inside:
            misses.append(f"island at x {x0:.3f} to {x1:.3f}, y {y0:.3f} has no gate")
            continue
        for end, finger in (("starts", inside[0]), ("ends", inside[-1])):
            if finger["device"] != "dummy":
                misses.append(f"{finger['row']} island at x {x0:.3f} to {x1:.3f} {end} with {finger['device']}")
    misses += [f"{finger['row']} {finger['device']} at x {finger['x']:.3f} lies on no island"
               for finger in placement if id(finger) not in placed]
    misses += [f"{finger['row']} dummy at x {finger['x']:.3f} on {finger['nets']}"
               for finger in placement if finger["device"] == "dummy" and "vss" not in finger["nets"]]
    return misses


def orientation_misses(placement):
    counts = defaultdict(lambda: [0, 0])
    for finger in placement:
        if finger["device"] != "dummy":
            counts[finger["device"]][0 if finger["source_left"] else 1] += 1
    return [f"{device}: {left} fingers source left, {right} source right"
            for device, (left, right) in counts.items() if abs(left - right) > (left + right) % 2]


def placement_misses(placement, s, islands, sets=SETS):
    return (centroid_misses(placement, sets) + moment_misses(placement, s) + island_misses(placement, islands)
            + orientation_misses(placement))


# HAND-MADE ROWS
def hand_row(text):
    """A known-answer case: its row as a placement at one pitch, islands, s, sets and expected figures.
    Lines: 'row LITERAL' (islands split by '|'), 'letter L DEVICE S', 'set DEVICE ...',
    'expect centroid DEVICE X', 'expect moments FIRST SECOND SUM', 'misses KIND ...'; '#' starts a comment."""
    case = dict(letters={}, s={}, sets=[], centroids={}, moments=None, misses=set())
    for line in text.splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        key, *rest = words
        if key == "row" and len(rest) == 1:
            case["row"] = rest[0]
        elif key == "letter" and len(rest) == 3:
            case["letters"][rest[0]] = rest[1]
            case["s"][rest[1]] = float(rest[2])
        elif key == "set" and len(rest) >= 2:
            case["sets"].append(tuple(rest))
        elif key == "expect" and rest[:1] == ["centroid"] and len(rest) == 3:
            case["centroids"][rest[1]] = float(rest[2])
        elif key == "expect" and rest[:1] == ["moments"] and len(rest) == 4:
            case["moments"] = tuple(float(value) for value in rest[1:])
        elif key == "misses":
            case["misses"] = set(rest)
        else:
            raise ValueError(f"cannot read case line '{line}'")
    if "row" not in case or case["moments"] is None:
        raise ValueError("a case needs a row and its moments")
    placement, islands, position = [], [], 0
    for island in case["row"].split("|"):
        start = position
        for letter in island:
            device = "dummy" if letter == "x" else case["letters"][letter.lower()]
            placement.append(dict(row="hand", device=device, x=float(position), y=0.0, width=1.0, length=0.5,
                                  source_left=None if device == "dummy" else letter.islower(),
                                  nets=("vss", "end") if device == "dummy" else ("a", "b")))
            position += 1
        islands.append((start - 0.25, -0.5, position - 0.75, 0.5))
    case.update(placement=placement, islands=islands)
    return case
