#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "sizing" / "tables.sp"
BUILD = ROOT / "build" / "sizing"
PLOT = ROOT / "doc" / "sizing.png"

UNIT_DEVICE = ("nfet_01v8", 0.75)
UNIT_WIDTH = 9.775
UNIT_CURRENT = 50.4e-6

PLOTTED = [
    ("nfet_01v8", 0.15),
    ("nfet_01v8", 0.63),
    ("nfet_01v8", 0.75),
    ("nfet_01v8", 2.0),
    ("nfet_01v8_lvt", 0.63),
    ("pfet_01v8", 0.63),
]

COLUMNS = [
    "vgs_v",
    "vov_v",
    "id_ua",
    "id_per_w_ua_um",
    "gm_id_per_v",
    "gm_ms",
    "gds_us",
    "gm_gds",
    "vdsat_v",
    "cgg_ff",
    "ft_ghz",
]


def instances(deck):
    """Instance name, device, width and length of every MOS in the deck."""
    pattern = re.compile(r"^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(\w+)\s+(.*)$")
    found = []
    for line in deck.read_text().splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, device, rest = match.groups()
        values = dict(re.findall(r"(\w+)=\{?([\w.]+)\}?", rest))
        found.append((name, device, values["l"]))
    return found


def read_sweep(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = numpy.array([[float(x) for x in line.split()] for line in lines[1:]])
    return {name: data[:, column] for column, name in enumerate(names)}


def run_deck():
    BUILD.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        sys.exit(f"sizing_tables: no model library at {library}")
    (BUILD / "models.spice").write_text(f".lib {library} tt\n")

    for name in ("nmos.txt", "pmos.txt"):
        (BUILD / name).unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", str(DECK)], cwd=BUILD, capture_output=True, text=True
    )
    (BUILD / "tables.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M)
    if failed or not (BUILD / "nmos.txt").is_file() or not (BUILD / "pmos.txt").is_file():
        sys.exit(f"sizing_tables: ngspice failed, see {BUILD / 'tables.log'}")


def table(sweep, name, device, width):
    def quantity(key):
        return sweep[f"@m.{name}.msky130_fd_pr__{device}[{key}]"]

    # PMOS sweeps run with negative Vgs and Vds, so the tables hold magnitudes
    vgs = numpy.abs(sweep["v-sweep"])
    drain_current = numpy.abs(quantity("id"))
    gm = quantity("gm")
    gds = quantity("gds")
    cgg = quantity("cgg") + quantity("cgso") + quantity("cgdo") + quantity("cgbo")

    keep = drain_current > 1e-12
    vgs, drain_current, gm, gds, cgg = (x[keep] for x in (vgs, drain_current, gm, gds, cgg))
    vth = numpy.abs(quantity("vth"))[keep]
    vdsat = numpy.abs(quantity("vdsat"))[keep]

    return {
        "vgs_v": vgs,
        "vov_v": vgs - vth,
        "id_ua": drain_current * 1e6,
        "id_per_w_ua_um": drain_current * 1e6 / width,
        "gm_id_per_v": gm / drain_current,
        "gm_ms": gm * 1e3,
        "gds_us": gds * 1e6,
        "gm_gds": gm / gds,
        "vdsat_v": vdsat,
        "cgg_ff": cgg * 1e15,
        "ft_ghz": gm / (2 * math.pi * cgg) / 1e9,
    }


def write_csv(path, columns):
    rows = numpy.column_stack([columns[key] for key in COLUMNS])
    numpy.savetxt(path, rows, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")


def plot(tables):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.5, 3.0), dpi=100)
    for device, length in PLOTTED:
        columns = tables[(device, length)]
        shown = columns["id_per_w_ua_um"] > 1e-2
        label = f"{device} L={length:g}"
        left.semilogx(columns["id_per_w_ua_um"][shown], columns["gm_id_per_v"][shown], label=label)
        right.loglog(columns["id_per_w_ua_um"][shown], columns["ft_ghz"][shown], label=label)

    unit_density = UNIT_CURRENT * 1e6 / UNIT_WIDTH
    for axis in (left, right):
        axis.axvline(unit_density, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", linewidth=0.3)
    left.set_ylabel("gm/ID (1/V)")
    right.set_ylabel("fT (GHz)")
    right.set_ylim(0.01, 200)
    left.legend(fontsize=6)
    figure.suptitle("tt, 27 C, |Vds| = 0.9 V; dotted: unit finger at 50 uA", fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)


def at_density(columns, density):
    """Interpolate every column at one current density (uA/um)."""
    scale = numpy.log(columns["id_per_w_ua_um"])
    return {key: float(numpy.interp(math.log(density), scale, columns[key])) for key in COLUMNS}


def main():
    run_deck()
    sweeps = {"n": read_sweep(BUILD / "nmos.txt"), "p": read_sweep(BUILD / "pmos.txt")}
    width = float(re.search(r"\.param width=([\d.]+)", DECK.read_text()).group(1))

    tables = {}
    for name, device, length in instances(DECK):
        columns = table(sweeps[device[0]], name, device, width)
        tables[(device, float(length))] = columns
        write_csv(BUILD / f"{device}_l{length}.csv", columns)
    plot(tables)

    unit = at_density(tables[UNIT_DEVICE], UNIT_CURRENT * 1e6 / UNIT_WIDTH)
    print(
        f"unit device {UNIT_DEVICE[0]} {UNIT_WIDTH}/{UNIT_DEVICE[1]} at {UNIT_CURRENT * 1e6:g} uA: "
        f"Vgs {unit['vgs_v']:.3f} V, Vov {unit['vov_v']:.3f} V, gm/ID {unit['gm_id_per_v']:.1f} /V, "
        f"Cgg {unit['cgg_ff']:.1f} fF, fT {unit['ft_ghz']:.2f} GHz"
    )
    print(f"{len(tables)} tables in {BUILD}, plot in {PLOT}")


if __name__ == "__main__":
    main()
