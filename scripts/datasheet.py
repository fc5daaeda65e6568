#!/usr/bin/env python3
import argparse
import csv
import glob
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402

CONFIG = "signoff/leesquare.toml"
LIMITS = "signoff/leesquare.limits.toml"
CORNER_BENCHES = ["fs", "flat", "envelope", "twotone", "snr", "idd", "startup", "loop", "swing"]
MODEL_BENCH = "model"
INTERFACE_BENCH = "interface"
INTERFACE_FIGURES = ("common_mode_mv", "common_mode_half_mv", "rout_p_ohm", "rout_n_ohm", "envelope_path_mhz",
                     "load_max_ff", "psr_1mhz_zero_db", "psr_100mhz_zero_db", "psr_1mhz_half_db",
                     "psr_100mhz_half_db", "half_change_mv", "half_target_mv", "half_split_mv", "vref_ua")
HALF_SCALE_TOLERANCE = 0.01
TEMPERATURE_CORNERS = ["tt", "ss_hot", "ff_hot"]
UNIT_DEVICE = ("nfet_01v8", "0.75")
EXTRACTED_MARK = "* lsq_core, extracted by Magic"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

PINS = {
    "inp": ("in", "RF input, positive; 3.1 to 4.8 GHz, AC-coupled inside"),
    "inn": ("in", "RF input, negative"),
    "outp": ("out", "envelope output from the replica path; outp - outn rises with input power"),
    "outn": ("out", "envelope output from the signal path"),
    "vref": ("in", "1.2 V reference"),
    "vdd": ("supply", "1.62 to 1.98 V"),
    "vss": ("supply", "ground"),
}

BLOCK_DIAGRAM = """\
          lsq_ptat                        (PTAT share of vr, into the divider tap)
             │
             ▼
 vref ──► lsq_bias ◄──► lsq_ota          (constant-overdrive loop)
             │ nbias, ncas
             ▼
 inp ─┐                ┌──────────── lsq_core ────────────┐     sum   ┌ lsq_output ┐
      ├► lsq_input ─gp,gn─► main squarer  M1..M4 + tails  ├────────►│ RL, follower├─► outn
 inn ─┘      │ vcm ───────► replica squarer, zero input    ├────────►│ RL, follower├─► outp
             ▼                                             └   ref    └ RC low-pass ┘"""


# RUN FILES
def read_values(run):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no values; the run did not finish")
    values = {}
    with open(path, newline="") as file:
        reader = csv.DictReader(file)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: unexpected columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError as error:
                raise ValueError(f"{path}: row {line['row']} at {line['where']} has no number") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {line['row']} at {line['where']} is {value}")
            values.setdefault((line["row"], line["where"]), []).append(value)
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def row_value(values, row, where):
    found = values.get((row, where))
    if not found or len(found) != 1:
        raise ValueError(f"row {row} at {where}: expected one value, found {len(found or [])}")
    return found[0]


def printed_figures(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no log; the run did not finish")
    figures = {}
    for line in open(path, errors="replace"):
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_folder(run, bench, label):
    folder = os.path.join(run, "spec", bench, label)
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no run of {bench} at {label}")
    return folder


def figure(run, bench, label, name, log="run.log"):
    path = os.path.join(run_folder(run, bench, label), log)
    figures = printed_figures(path)
    if name not in figures:
        raise ValueError(f"{path}: no figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value


def netlist_source(run, bench, label):
    path = os.path.join(run_folder(run, bench, label), "cells.spice")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no netlist, so the figure's source is unknown")
    text = open(path).read()
    if EXTRACTED_MARK in text:
        return "extracted core"
    if ".subckt lsq_core" in text:
        return "schematic"
    raise ValueError(f"{path}: no lsq_core in the netlist")


def bench_source(run, bench, labels):
    sources = {netlist_source(run, bench, label) for label in labels}
    if len(sources) != 1:
        raise ValueError(f"{run}: {bench} ran on {' and '.join(sorted(sources))} at different corners")
    return sources.pop()


def read_columns(path, count, least_rows):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers ({error})") from error
    if data.shape[1] != count or data.shape[0] < least_rows:
        raise ValueError(f"{path}: expected {count} columns and {least_rows} rows or more, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values must be finite")
    return data


def read_levels(path):
    data = read_columns(path, 2, 5)
    amplitude, change = data[:, 0], data[:, 1]
    if np.any(np.diff(amplitude) <= 0):
        raise ValueError(f"{path}: amplitudes must rise")
    return amplitude, change


def read_tones(path):
    # wrdata writes the scale before every vector
    data = read_columns(path, 8, 2)
    scale = data[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(data[:, column], scale):
            raise ValueError(f"{path}: columns disagree on the frequencies")
    if np.any(np.diff(scale) <= 0):
        raise ValueError(f"{path}: frequencies must rise")
    return {"frequency": scale, "change": data[:, 1], "source_change": data[:, 3],
            "ripple": data[:, 5], "input_cap": data[:, 7]}


def spectrum(path, window=20e-9):
    time, value = measure.read_trace(path)
    step = time[1] - time[0]
    stop = time[-1] + step
    select = time >= stop - window - step/2
    points = np.count_nonzero(select)
    if abs(points*step - window) > step/2 or not np.allclose(np.diff(time[select]), step, rtol=1e-3, atol=0):
        raise ValueError(f"{path}: the last {window*1e9:g} ns are not on a uniform grid")
    transform = np.fft.rfft(value[select])/points
    amplitude = 2*np.abs(transform)
    amplitude[0] /= 2
    return np.arange(len(transform))/window, amplitude


def sample_figures(run, corner, names, count):
    folders = sorted(glob.glob(os.path.join(run, "spec", "offset", f"{corner}_sample_*")))
    if len(folders) != count:
        raise ValueError(f"{run}: {len(folders)} samples of offset at {corner}, but the offset row counts {count}")
    samples = []
    for folder in folders:
        figures = printed_figures(os.path.join(folder, "run.log"))
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{folder}: no {', '.join(missing)}")
        samples.append({name: figures[name] for name in names})
    return samples


def offset_statistic(values, corner):
    # signoff's row gives mean - 3 sigma and mean + 3 sigma under one label that counts the samples
    keys = [key for key in values if key[0] == "offset_3sigma" and re.match(rf"^{corner}, 3sigma of \d+ samples$", key[1])]
    if len(keys) != 1 or len(values[keys[0]]) != 2:
        raise ValueError(f"offset_3sigma at {corner}: expected one pair of mean -+ 3 sigma values")
    count = int(re.search(r"of (\d+) samples", keys[0][1]).group(1))
    low, high = sorted(values[keys[0]])
    return {"count": count, "low": low, "high": high, "mean": (low + high)/2, "sigma": (high - low)/6}


def root_sums(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    sums, corner = {}, None
    for line in open(path):
        heading = re.match(r"^## (\w+)\s*$", line)
        if heading:
            corner = heading.group(1)
        total = re.match(rf"^Root sum of squares: ({NUMBER}) (%|mV)\.", line)
        if total:
            if corner is None or corner in sums:
                raise ValueError(f"{path}: a root sum outside a corner's section")
            sums[corner] = (float(total.group(1)), total.group(2))
    if not sums:
        raise ValueError(f"{path}: no root sums")
    return sums


def unit_density(core_path):
    for line in open(core_path):
        match = re.match(rf"^\* unit devices:.* at ({NUMBER}) uA/um", line)
        if match:
            return float(match.group(1))
    raise ValueError(f"{core_path}: no unit-device current density in its comments")


def bias_width(bias_path):
    for line in open(bias_path):
        match = re.match(rf"^xma\s.*\sw=({NUMBER})\s", line)
        if match:
            return float(match.group(1))
    raise ValueError(f"{bias_path}: no width of MA")


def transit_frequency(sizing, density):
    path = os.path.join(sizing, f"{UNIT_DEVICE[0]}_l{UNIT_DEVICE[1]}.csv")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing; make tables writes it")
    with open(path, newline="") as file:
        rows = list(csv.DictReader(file))
    table = np.array([[float(row["id_per_w_ua_um"]), float(row["ft_ghz"])] for row in rows])
    table = table[table[:, 0] > 0]
    if not table[0, 0] < density < table[-1, 0]:
        raise ValueError(f"{path}: {density} uA/um lies outside the table")
    return float(np.interp(math.log(density), np.log(table[:, 0]), table[:, 1]))


def core_size(gds_path, cell="lsq_core"):
    import gdstk

    if not os.path.isfile(gds_path):
        raise ValueError(f"{gds_path}: missing; make layout draws it")
    library = gdstk.read_gds(gds_path)
    cells = [item for item in library.cells if item.name == cell]
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise ValueError(f"{gds_path}: no drawn {cell}")
    (left, bottom), (right, top) = cells[0].bounding_box()
    scale = library.unit/1e-6
    return (right - left)*scale, (top - bottom)*scale


def temperature_sweep(run):
    values = read_values(run)
    sweep = {}
    for folder in glob.glob(os.path.join(run, "spec", "fs", "*")):
        label = os.path.basename(folder)
        match = re.match(rf"^(\w+)_temp_({NUMBER})$", label)
        if not match:
            raise ValueError(f"{folder}: not a run at a set temperature")
        corner, temperature = match.group(1), float(match.group(2))
        fullscale = row_value(values, "fs_range", f"{corner} temp={match.group(2)}")
        sweep.setdefault(corner, []).append((temperature, fullscale, figure(run, "fs", label, "k_gain")))
    for corner in TEMPERATURE_CORNERS:
        if len(sweep.get(corner, [])) < 3:
            raise ValueError(f"{run}: fewer than three temperatures at {corner}")
        sweep[corner].sort()
    return sweep


def interface_figures(run, corner):
    # The half-scale split must have landed on its target output change
    figures = {name: figure(run, INTERFACE_BENCH, corner, name) for name in INTERFACE_FIGURES}
    if abs(figures["half_change_mv"]/figures["half_target_mv"] - 1) > HALF_SCALE_TOLERANCE:
        raise ValueError(f"{run}: interface at {corner} held the output at {figures['half_change_mv']:g} mV against a "
                         f"half-scale target of {figures['half_target_mv']:g} mV")
    figures["rout_ohm"] = max(figures["rout_p_ohm"], figures["rout_n_ohm"])
    return figures


# CONFIGURATION
def load_toml(root, path):
    with open(os.path.join(root, path), "rb") as file:
        return tomllib.load(file)


def configuration(root):
    limits = load_toml(root, LIMITS)
    project = load_toml(root, CONFIG)
    corners = [corner["name"] for corner in limits["corner"]]
    rows = {}
    for origin, source in (("specification", limits), ("project", project)):
        for row in source.get("spec", []):
            rows[row["name"]] = dict(row, origin=origin)
    return {"corners": corners, "corner_table": limits["corner"], "rows": rows}


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    elif "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("statistic") == "3sigma":
        parts.append("at mean ± 3σ")
    if "corners" in row and len(row["corners"]) == 1:
        parts.append(f"at {row['corners'][0]}")
    text = " ".join(parts)
    if row.get("stretch"):
        text += ", stretch"
    return f"{text} ({row['origin']})"


def front_end(path):
    text = open(path).read()
    found = {}
    for name, pattern in (("source_ohm", r"^rsourcep\s+\S+\s+\S+\s+(\S+)"), ("load", r"^cloadp\s+\S+\s+\S+\s+(\S+)"),
                          ("reference_ohm", r"^rreference\s+\S+\s+\S+\s+(\S+)"),
                          ("reference_v", r"^vreference\s+\S+\s+\S+\s+(\S+)")):
        match = re.search(pattern, text, re.M)
        if not match:
            raise ValueError(f"{path}: no {name}")
        found[name] = match.group(1)
    return found


def top_ports(path):
    match = re.search(r"^\.subckt leesquare ((?:\w+ ?)+)$", open(path).read(), re.M)
    if not match:
        raise ValueError(f"{path}: no leesquare subcircuit")
    ports = match.group(1).split()
    if sorted(ports) != sorted(PINS):
        raise ValueError(f"{path}: ports {ports} differ from the pin table's {sorted(PINS)}")
    return ports


# COLLECTION
def per_corner(corners, read):
    return {corner: read(corner) for corner in corners}


def collect(arguments, root):
    config = configuration(root)
    corners = config["corners"]
    uncoloured = [corner for corner in corners if corner not in COLOURS]
    if uncoloured:
        raise ValueError(f"no plot colour for {', '.join(uncoloured)}")
    runs = arguments.corners
    values = read_values(runs)
    sources = {bench: bench_source(runs, bench, corners) for bench in CORNER_BENCHES}
    data = {"config": config, "corners": corners, "sources": sources}

    def printed(bench, name):
        return per_corner(corners, lambda corner: figure(runs, bench, corner, name))

    def row(name):
        return per_corner(corners, lambda corner: row_value(values, name, corner))

    # MAIN FIGURES
    data["fs_mv"] = row("fs_range")
    data["k_gain"] = printed("fs", "k_gain")
    data["fs_output_mv"] = {corner: 900*data["k_gain"][corner]*(data["fs_mv"][corner]/1000)**2 for corner in corners}
    data["swing_mv"] = printed("swing", "swing_mv")
    data["bw_mhz"] = row("envelope_bw")
    data["flat_db"] = row("flatness")
    data["flat_source_db"] = row("flatness_source")
    data["spur_dbc"] = row("twotone_spur")
    data["harmonic_db"] = row("harmonic_rejection")
    data["input_cap_3100_ff"] = printed("flat", "input_cap_3100mhz_ff")
    data["input_cap_4800_ff"] = printed("flat", "input_cap_4800mhz_ff")
    data["idd_ma"] = printed("idd", "idd_ma")
    data["snr_db"] = row("snr")
    data["noise_uv"] = {corner: 1e6*value for corner, value in printed("snr", "onoise_total").items()}
    data["settle_pct"] = row("bias_settle")
    data["pm_deg"] = row("bias_loop_pm")
    data["pm_vr_deg"] = row("vr_loop_pm")
    data["ib_ua"] = printed("loop", "ib_ua")

    # TRACES
    data["levels"] = per_corner(corners, lambda corner: read_levels(
        os.path.join(run_folder(runs, "fs", corner), "fullscale_levels.txt")))
    data["tones"] = per_corner(corners, lambda corner: read_tones(
        os.path.join(run_folder(runs, "flat", corner), "flat_tones.txt")))
    data["envelope"] = per_corner(corners, lambda corner: measure.envelope_response(run_folder(runs, "envelope", corner)))
    data["spectrum"] = per_corner(corners, lambda corner: spectrum(
        os.path.join(run_folder(runs, "twotone", corner), "twotone.txt")))

    # MODEL
    model_values = read_values(arguments.model)
    data["model"] = {
        "source": f"model, fitted to block runs on the {bench_source(arguments.model, MODEL_BENCH, corners)}",
        "gain_err_pct": per_corner(corners, lambda corner: row_value(model_values, "model_gain", corner)),
        "spur_dbc": per_corner(corners, lambda corner: row_value(model_values, "model_spur", corner)),
        "fs_err_pct": per_corner(corners, lambda corner: row_value(model_values, "model_fullscale", corner)),
        "flat_db": per_corner(corners, lambda corner: row_value(model_values, "model_flat", corner)),
        "beat_err_db": per_corner(corners, lambda corner: figure(
            arguments.model, MODEL_BENCH, corner, "beat_err_db", log="command.log")),
        "parameters": per_corner(corners, lambda corner: os.path.join(
            run_folder(arguments.model, MODEL_BENCH, corner), "parameters.json"))}
    for path in data["model"]["parameters"].values():
        if not os.path.isfile(path):
            raise ValueError(f"{path}: the model bench left no parameters")

    # INTERFACE
    interface = per_corner(corners, lambda corner: interface_figures(arguments.interface, corner))
    data["interface"] = {name: {corner: interface[corner][name] for corner in corners}
                         for name in INTERFACE_FIGURES + ("rout_ohm",)}
    data["interface_source"] = bench_source(arguments.interface, INTERFACE_BENCH, corners)

    # MISMATCH
    sample_values = read_values(arguments.samples)
    data["offset"] = per_corner(corners, lambda corner: offset_statistic(sample_values, corner))
    data["samples"] = per_corner(corners, lambda corner: sample_figures(
        arguments.samples, corner, ["offset_pct", "fs_mv"], data["offset"][corner]["count"]))
    data["samples_source"] = bench_source(arguments.samples, "offset", [f"{corner}_sample_1" for corner in corners])
    data["offset_root_sums"] = root_sums(os.path.join(root, "doc", "offset_contributors.md"))
    data["fullscale_root_sums"] = root_sums(os.path.join(root, "doc", "fullscale_contributors.md"))

    # TEMPERATURE
    data["temperature"] = temperature_sweep(arguments.temperature)
    data["temperature_source"] = bench_source(arguments.temperature, "fs", [
        os.path.basename(path) for path in glob.glob(os.path.join(arguments.temperature, "spec", "fs", "*"))])

    # DEVICE AND LAYOUT
    data["unit_density"] = unit_density(os.path.join(root, "cells", "lsq_core.sp"))
    data["unit_ft_ghz"] = transit_frequency(arguments.sizing, data["unit_density"])
    data["bias_density"] = data["ib_ua"]["tt"]/bias_width(os.path.join(root, "cells", "lsq_bias.sp"))
    data["bias_ft_ghz"] = transit_frequency(arguments.sizing, data["bias_density"])
    data["core_size"] = core_size(arguments.gds)
    data["front_end"] = front_end(os.path.join(root, "benches", "frontend.inc"))
    data["ports"] = top_ports(os.path.join(root, "cells", "leesquare.sp"))
    return data


# TABLE
def spread(values, corners):
    numbers = [values[corner] for corner in corners]
    return min(numbers), values["tt"], max(numbers)


def number_text(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    decimals = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def characteristics(data):
    corners = data["corners"]
    rows = data["config"]["rows"]
    sources = data["sources"]
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]

    def add(name, values, unit, limit, source, digits=3):
        low, typical, high = spread(values, corners)
        lines.append(f"| {name} | {number_text(low, digits)} | {number_text(typical, digits)} | "
                     f"{number_text(high, digits)} | {unit} | {limit} | {source} |")

    def bench(name, run="corners"):
        return f"{name} bench, {run} run, {sources[name]}"

    add("Full-scale input range, peak differential at the pins", data["fs_mv"], "mV",
        limit_text(rows["fs_range"]) + "; " + limit_text(rows["fs_corners"]), bench("fs"))
    add("Conversion gain K, 3.5 GHz", data["k_gain"], "V/V²", "none", bench("fs"))
    add("Full-scale output, 0.9·K·FS²", data["fs_output_mv"], "mV", "none", bench("fs"))
    add("Output change, 3.5 GHz tone at 250 mV peak", data["swing_mv"], "mV", limit_text(rows["swing_tt"]), bench("swing"))
    add("Envelope bandwidth, -3 dB", data["bw_mhz"], "MHz", limit_text(rows["envelope_bw"]), bench("envelope"))
    add("Flatness, 3.1 to 4.8 GHz against 3.5 GHz, pin-referred", data["flat_db"], "dB",
        limit_text(rows["flatness"]), bench("flat"))
    add("Flatness, source-referred", data["flat_source_db"], "dB", limit_text(rows["flatness_source"]), bench("flat"))
    add("Two-tone spur, 100 MHz tone over 200 MHz spur at 80% of full scale", data["spur_dbc"], "dB",
        limit_text(rows["twotone_spur"]), bench("twotone"))
    add("Second-harmonic rejection, worst tone of 3.1 to 4.8 GHz", data["harmonic_db"], "dB",
        limit_text(rows["harmonic_rejection"]), bench("flat"))
    add("Input capacitance per pin, 3.1 GHz", data["input_cap_3100_ff"], "fF", "none", bench("flat"))
    add("Input capacitance per pin, 4.8 GHz", data["input_cap_4800_ff"], "fF", "none", bench("flat"))
    add("Supply current, 250 mV tone", data["idd_ma"], "mA", limit_text(rows["supply_current"]), bench("idd"))
    add("SNR, 500 MHz bandwidth, full-scale DC input, from .noise", data["snr_db"], "dB", limit_text(rows["snr"]), bench("snr"))
    add("Output noise, 10 kHz to 500 MHz, at full scale", data["noise_uv"], "µV rms", "none", bench("snr"))

    interface = data["interface"]
    interface_source = f"{INTERFACE_BENCH} bench, interface run, {data['interface_source']}"
    add("Output common mode, zero input", interface["common_mode_mv"], "mV", "none", interface_source)
    add("Output resistance per output, 1 MHz", interface["rout_ohm"], "Ω", "none", interface_source)
    add("Largest load per output for a 500 MHz envelope", interface["load_max_ff"], "fF", "none; 100 fF in the benches",
        interface_source)
    for key, name in (("psr_1mhz_zero_db", "Supply rejection, 1 MHz, zero input"),
                      ("psr_100mhz_zero_db", "Supply rejection, 100 MHz, zero input"),
                      ("psr_1mhz_half_db", "Supply rejection, 1 MHz, half of full scale"),
                      ("psr_100mhz_half_db", "Supply rejection, 100 MHz, half of full scale")):
        add(name, interface[key], "dB", "none", interface_source)
    add("vref current", interface["vref_ua"], "µA", "none", interface_source)

    offset = data["offset"]
    low = min(offset[corner]["low"] for corner in corners)
    high = max(offset[corner]["high"] for corner in corners)
    lines.append(f"| Output offset at zero input, of the sample's own full-scale output: least mean - 3σ, mean at tt, "
                 f"greatest mean + 3σ | {low:.2f} | {offset['tt']['mean']:.2f} | {high:.2f} | % | "
                 f"{limit_text(rows['offset_3sigma'])} | offset bench, samples run, {data['samples_source']} |")
    fs_samples = [sample["fs_mv"] for corner in corners for sample in data["samples"][corner]]
    tt_samples = [sample["fs_mv"] for sample in data["samples"]["tt"]]
    lines.append(f"| Full scale of every mismatch sample | {min(fs_samples):.1f} | {np.mean(tt_samples):.1f} (mean) | "
                 f"{max(fs_samples):.1f} | mV | {limit_text(rows['fs_mismatch'])} | "
                 f"offset bench, samples run, {data['samples_source']} |")

    add("Bias settling, 2 µs after a 10 µs supply ramp", data["settle_pct"], "%", limit_text(rows["bias_settle"]),
        bench("startup"))
    add("Bias loop phase margin", data["pm_deg"], "deg", limit_text(rows["bias_loop_pm"]), bench("loop"))
    add("vr loops' phase margin, worse of two, with vg held by the loop bench", data["pm_vr_deg"], "deg",
        limit_text(rows["vr_loop_pm"]) + "; with vg free the vr follower loop is stable but fails it", bench("loop"))

    model = data["model"]
    for key, name, row, unit in (
            ("flat_db", "Model against transistors, conversion's shape at 3.1 and 4.8 GHz", "model_flat", "dB"),
            ("gain_err_pct", "Model against transistors, conversion gain at 3.5 GHz (fit quality)", "model_gain", "%"),
            ("fs_err_pct", "Model against transistors, full scale (fit quality)", "model_fullscale", "%"),
            ("spur_dbc", "Two-tone spur from the model", "model_spur", "dB")):
        add(name, model[key], unit, limit_text(rows[row]), f"{MODEL_BENCH} bench, model run, {model['source']}")
    add("Model against transistors, 100 MHz beat at 80% of full scale", model["beat_err_db"], "dB", "none",
        f"{MODEL_BENCH} bench, model run, {model['source']}")

    width, height = data["core_size"]
    lines.append(f"| Unit device fT, nfet_01v8 at l = 0.75 µm and {data['unit_density']:g} µA/µm | | "
                 f"{data['unit_ft_ghz']:.2f} | | GHz | none; band 3.1 to 4.8 GHz | sizing tables, tt, 27 C |")
    lines.append(f"| Core area, lsq_core as drawn ({width:.1f} x {height:.1f} µm) | | {width*height:.0f} | | µm² | none | "
                 f"layout GDS |")
    return "\n".join(lines)


def corner_table(data):
    corners = data["corners"]
    offset = data["offset"]
    samples = data["samples"]
    lines = ["| Figure | " + " | ".join(corners) + " | Source |", "|---" * (len(corners) + 2) + "|"]

    def add(name, texts, source):
        lines.append(f"| {name} | " + " | ".join(texts) + f" | {source} |")

    def root_sum(sums, corner):
        return f"{sums[corner][0]:g} {sums[corner][1]}" if corner in sums else "no run"

    fs_source = f"fs bench, corners run, {data['sources']['fs']}"
    mismatch_source = f"offset bench, samples run, {data['samples_source']}"
    add("Conversion gain K (V/V²)", [f"{data['k_gain'][corner]:.3f}" for corner in corners], fs_source)
    add("Full scale (mV)", [f"{data['fs_mv'][corner]:.1f}" for corner in corners], fs_source)
    add("Full-scale output, 0.9·K·FS² (mV)", [f"{data['fs_output_mv'][corner]:.1f}" for corner in corners], fs_source)
    add("Supply current (mA)", [f"{data['idd_ma'][corner]:.3f}" for corner in corners],
        f"idd bench, corners run, {data['sources']['idd']}")
    add("Offset mean (%)", [f"{offset[corner]['mean']:.2f}" for corner in corners], mismatch_source)
    add("Offset σ (%)", [f"{offset[corner]['sigma']:.2f}" for corner in corners], mismatch_source)
    add("Offset mean - 3σ, mean + 3σ (%)", [f"{offset[corner]['low']:.2f}, {offset[corner]['high']:.2f}"
                                            for corner in corners], mismatch_source)
    add("Offset contributors' root sum", [root_sum(data["offset_root_sums"], corner) for corner in corners],
        "make contributors, schematic")
    add("Full-scale σ of the samples (mV)", [f"{np.std([s['fs_mv'] for s in samples[corner]], ddof=1):.2f}"
                                             for corner in corners], mismatch_source)
    add("Full-scale contributors' root sum", [root_sum(data["fullscale_root_sums"], corner) for corner in corners],
        "make contributors, schematic")
    add("Samples", [str(offset[corner]["count"]) for corner in corners], mismatch_source)
    return "\n".join(lines)


def interface_table(data):
    corners = data["corners"]
    interface = data["interface"]
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]

    def add(name, key, digits):
        lines.append(f"| {name} | " + " | ".join(number_text(interface[key][corner], digits) for corner in corners) + " |")

    add("Output common mode, zero input (mV)", "common_mode_mv", 3)
    add("Output common mode, half of full scale (mV)", "common_mode_half_mv", 3)
    add("Output resistance, outp (Ω)", "rout_p_ohm", 3)
    add("Output resistance, outn (Ω)", "rout_n_ohm", 3)
    add("Largest load per output for a 500 MHz envelope (fF)", "load_max_ff", 3)
    add("Envelope path's -3 dB frequency at 100 fF, small-signal (MHz)", "envelope_path_mhz", 3)
    lines.append("| Envelope bench's -3 dB bandwidth at 100 fF (MHz) | "
                 + " | ".join(number_text(data["bw_mhz"][corner], 3) for corner in corners) + " |")
    add("Supply rejection, 1 MHz, zero input (dB)", "psr_1mhz_zero_db", 3)
    add("Supply rejection, 100 MHz, zero input (dB)", "psr_100mhz_zero_db", 3)
    add("Gate split for half of full scale (mV)", "half_split_mv", 3)
    add("Supply rejection, 1 MHz, half of full scale (dB)", "psr_1mhz_half_db", 3)
    add("Supply rejection, 100 MHz, half of full scale (dB)", "psr_100mhz_half_db", 3)
    add("vref current (µA)", "vref_ua", 3)
    return "\n".join(lines)


def ripple_share(data, key, ripple=0.01):
    # Output ripple for a vdd ripple of the given amplitude, as a share of the corner's full-scale output
    return {corner: 100*ripple*10**(-data["interface"][key][corner]/20)/(data["fs_output_mv"][corner]/1000)
            for corner in data["corners"]}


# PLOTS
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange", "ff_cold": "tab:green"}


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3})
    return plt


def save(plt, figure, path, generated):
    figure.text(0.995, 0.005, generated, fontsize=5, ha="right", va="bottom", color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)
    if os.path.getsize(path) > 100e3:
        raise ValueError(f"{path}: over 100 kB")


def plot_conversion(data, path, generated):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for corner in data["corners"]:
        amplitude, change = data["levels"][corner]
        gain, fullscale = data["k_gain"][corner], data["fs_mv"][corner]/1000
        shown = amplitude > 1e-3
        colour = COLOURS[corner]
        left.plot(1e3*amplitude[shown], 1e3*change[shown], "o-", color=colour, markersize=3, label=corner)
        left.plot(1e3*amplitude[shown], 1e3*gain*amplitude[shown]**2, ":", color=colour, linewidth=0.8)
        left.plot(1e3*fullscale, 900*gain*fullscale**2, "x", color=colour, markersize=8)
        right.plot(1e3*amplitude[shown], change[shown]/(gain*amplitude[shown]**2), "o-", color=colour, markersize=3,
                   label=corner)
        right.plot(1e3*fullscale, 0.9, "x", color=colour, markersize=8)
    left.set_xlabel("peak differential input at the pins (mV)")
    left.set_ylabel("output DC change (mV)")
    left.set_title("conversion; dotted K·A², x full scale")
    left.legend()
    right.axhline(0.9, color="grey", linewidth=0.8)
    right.set_xlabel("peak differential input at the pins (mV)")
    right.set_ylabel("change over K·A²")
    right.set_title("compression; x full scale (0.9)")
    save(plt, figure, path, generated)


def plot_temperature(data, path, generated):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.0))
    for corner in TEMPERATURE_CORNERS:
        points = np.array(data["temperature"][corner])
        label = corner_label(data["config"]["corner_table"], corner)
        left.plot(points[:, 0], points[:, 1], "o-", color=COLOURS[corner], markersize=3, label=label)
        right.plot(points[:, 0], points[:, 2], "o-", color=COLOURS[corner], markersize=3, label=label)
    rows = data["config"]["rows"]
    for limit in (rows["fs_range"]["min"], rows["fs_range"]["max"]):
        left.axhline(limit, color="grey", linewidth=0.8)
    left.set_xlabel("temperature (C)")
    left.set_ylabel("full scale (mV)")
    left.set_title("full scale; grey: the specification's limits")
    left.legend(fontsize=6)
    right.set_xlabel("temperature (C)")
    right.set_ylabel("K (V/V²)")
    right.set_title("conversion gain K at 3.5 GHz")
    save(plt, figure, path, generated)


def corner_label(table, name):
    corner = next(corner for corner in table if corner["name"] == name)
    label = f"{corner['process']}, {corner['vdd']:g} V"
    if "res" in corner:
        label += f", res and cap {corner['res']}"
    return label


def plot_frequency(data, path, generated):
    plt = pyplot()
    from matplotlib.lines import Line2D

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6))
    for corner in data["corners"]:
        tones = data["tones"][corner]
        frequency = tones["frequency"]/1e9
        reference = int(np.argmin(abs(tones["frequency"] - 3.5e9)))
        colour = COLOURS[corner]
        left.plot(frequency, 20*np.log10(abs(tones["change"]/tones["change"][reference])), "o-", color=colour,
                  markersize=3)
        left.plot(frequency, 20*np.log10(abs(tones["source_change"]/tones["source_change"][reference])), "s--",
                  color=colour, markersize=3)
        right.plot(frequency, 1e15*tones["input_cap"], "o-", color=colour, markersize=3, label=corner)
    left.set_xlabel("tone frequency (GHz)")
    left.set_ylabel("output DC change against 3.5 GHz (dB)")
    left.set_title("Conversion against frequency")
    left.legend(handles=[Line2D([], [], color="grey", marker="o", markersize=3, label="125 mV at the pins"),
                         Line2D([], [], color="grey", marker="s", markersize=3, linestyle="--",
                                label="source set for 125 mV at 3.5 GHz")], fontsize=7, loc="lower left")
    right.set_xlabel("frequency (GHz)")
    right.set_ylabel("input capacitance per pin (fF)")
    right.set_title("Input capacitance")
    right.legend(fontsize=7, title="corner", title_fontsize=7)
    save(plt, figure, path, generated)


def plot_envelope(data, path, generated):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(5.0, 3.0))
    for corner in data["corners"]:
        spacing, amplitude = data["envelope"][corner]
        axis.semilogx(spacing/1e6, 20*np.log10(amplitude/amplitude[0]), "o-", color=COLOURS[corner],
                      markersize=3, label=f"{corner}, {data['bw_mhz'][corner]:.0f} MHz")
    axis.axhline(-3, color="grey", linewidth=0.8)
    axis.set_xlabel("tone spacing, beat frequency (MHz)")
    axis.set_ylabel("beat at the output against 50 MHz (dB)")
    axis.set_title("envelope response, two tones around 3.5 GHz")
    axis.legend()
    save(plt, figure, path, generated)


def plot_twotone(data, path, generated):
    plt = pyplot()
    sys.path.insert(0, ROOT)
    from model import model as behavioural

    corners = data["corners"]
    figure, axes = plt.subplots(1, len(corners), figsize=(9.0, 2.8), sharey=True)
    floor = 1e-9
    for axis, corner in zip(np.atleast_1d(axes), corners):
        frequency, amplitude = data["spectrum"][corner]
        shown = (frequency > 0) & (frequency <= 9e9)
        axis.vlines(frequency[shown]/1e9, 20*np.log10(floor), 20*np.log10(np.maximum(amplitude[shown], floor)),
                    color=COLOURS[corner], linewidth=0.8, label="transistors")
        products = behavioural.two_tone(behavioural.load_parameters(data["model"]["parameters"][corner]))
        axis.plot([0.1, 0.2], 20*np.log10([products["beat"], products["twice_beat"]]), "o", color="grey",
                  markerfacecolor="none", label="model")
        axis.set_xscale("log")
        axis.set_ylim(-160, 0)
        axis.set_title(f"{corner}: spur {data['spur_dbc'][corner]:.1f} dB", fontsize=7)
        axis.set_xlabel("frequency (GHz)")
    np.atleast_1d(axes)[0].set_ylabel("output amplitude (dBV)")
    np.atleast_1d(axes)[0].legend(fontsize=6, loc="upper right")
    save(plt, figure, path, generated)


def plot_offset(data, path, generated):
    plt = pyplot()
    corners = data["corners"]
    figure, axes = plt.subplots(1, len(corners), figsize=(9.0, 2.4), sharey=True)
    limit = data["config"]["rows"]["offset_3sigma"]
    for axis, corner in zip(np.atleast_1d(axes), corners):
        offsets = [sample["offset_pct"] for sample in data["samples"][corner]]
        statistic = data["offset"][corner]
        axis.hist(offsets, bins=np.arange(-12, 12.1, 1.5), color=COLOURS[corner], alpha=0.7)
        for bound in (limit["min"], limit["max"]):
            axis.axvline(bound, color="grey", linewidth=0.8)
        for bound in (statistic["low"], statistic["high"]):
            axis.axvline(bound, color="black", linestyle=":", linewidth=0.8)
        axis.set_title(f"{corner}: σ {statistic['sigma']:.2f}%", fontsize=7)
        axis.set_xlabel("offset (%)")
    np.atleast_1d(axes)[0].set_ylabel("samples")
    save(plt, figure, path, generated)


# DOCUMENT
def runs_table(arguments, data):
    corners = ", ".join(data["corners"])
    temperatures = sorted({point[0] for points in data["temperature"].values() for point in points})
    count = data["offset"]["tt"]["count"]
    return "\n".join([
        "| Run | What it holds | Folder |",
        "|---|---|---|",
        f"| corners | `signoff sim` of {', '.join(CORNER_BENCHES)} at {corners}, no mismatch | {arguments.corners} |",
        f"| model | `signoff sim` of the {MODEL_BENCH} bench at {corners} | {arguments.model} |",
        f"| interface | `signoff sim sweeps/interface.toml {INTERFACE_BENCH}` at {corners} | {arguments.interface} |",
        f"| samples | `signoff sim` of offset, {count} fixed-seed mismatch samples at each of {corners} | {arguments.samples} |",
        f"| temperature | `signoff sim` of fs at {', '.join(TEMPERATURE_CORNERS)} with the temperature set to "
        f"{', '.join(f'{value:g}' for value in temperatures)} C | {arguments.temperature} |",
        f"| sizing tables | `make tables` (scripts/sizing_tables.py), tt, 27 C, Vds 0.9 V | {arguments.sizing} |",
        f"| layout | `make layout` (scripts/layout_core.py) | {arguments.gds} |",
        "| contributors | `make contributors`, one nominal run a device step at tt and ss_hot, schematic | "
        "the Offset contributors and Full-scale contributors records |",
    ])


def operating_conditions(data):
    front = data["front_end"]
    supplies = [corner["vdd"] for corner in data["config"]["corner_table"]]
    temperatures = [corner["temp"] for corner in data["config"]["corner_table"]]
    lines = ["| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in data["config"]["corner_table"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    conditions = "\n".join([
        "| Condition | Value |",
        "|---|---|",
        f"| Supply | {min(supplies):g} to {max(supplies):g} V |",
        f"| Temperature | {min(temperatures):g} to {max(temperatures):g} C |",
        f"| Source | {front['source_ohm']} ohm per side, noiseless in the SNR bench |",
        f"| Load | {front['load'].replace('f', ' fF')} per output to ground |",
        f"| Reference | {front['reference_v']} V through {front['reference_ohm']} ohm |",
        "| Input tone for the main figures | 3.5 GHz; the band is 3.1 to 4.8 GHz |",
    ])
    return conditions + "\n\nThe corners, from the specification's limits:\n\n" + "\n".join(lines)


def pin_table(data):
    lines = ["| Pin | Direction | Function |", "|---|---|---|"]
    for port in data["ports"]:
        direction, function = PINS[port]
        lines.append(f"| {port} | {direction} | {function} |")
    return "\n".join(lines)


def spread_text(values, unit, digits):
    low = min(values, key=values.get)
    high = max(values, key=values.get)
    return (f"{number_text(values[low], digits)} {unit} at {low} to {number_text(values[high], digits)} {unit} at {high}, "
            f"a ratio of {values[high]/values[low]:.2f}")


def document(arguments, data, generated):
    width, height = data["core_size"]
    corners = data["corners"]
    zero_ripple = ripple_share(data, "psr_100mhz_zero_db")
    half_ripple = ripple_share(data, "psr_100mhz_half_db")
    zero_worst = max(zero_ripple, key=zero_ripple.get)
    half_worst = max(half_ripple, key=half_ripple.get)
    return f"""# leesquare datasheet

{generated}. Every figure names its run, listed under Runs below; do not edit by hand.

leesquare is an energy detector for the non-coherent IR-UWB receiver of a low-band transceiver (3.1 to 4.8 GHz) on SKY130. It squares the LNA's differential output with a MOS square-law cell with threshold-cancelling shifters and delivers the envelope as a differential voltage, outp - outn, which rises with input power. A constant-overdrive bias holds the unit device's overdrive, and so the full-scale range, over process and supply, and a PTAT share of its reference holds it over temperature. A replica squarer at zero input cancels the standing current. It needs no clock, enable or trim.

```
{BLOCK_DIAGRAM}
```

## Pins

{pin_table(data)}

## Operating conditions

{operating_conditions(data)}

## Electrical characteristics

Min and max are over every corner ({", ".join(corners)}), typical is tt. Full scale is the peak differential input at the pins of a 3.5 GHz tone at which the output DC change falls 10% under K·A², with K fitted over the levels below 0.8 of full scale. "extracted core" means lsq_core extracted from its drawn layout (capacitance only) with every other block a schematic with estimated wire loads; signoff's own tables label this netlist "schematic". Limits marked "specification" are the specification's, those marked "project" are rows of our own. A figure under a limit held at tt alone is given at every corner for reference. The output interface's figures and their methods are under Output interface below.

{characteristics(data)}

The model's rows come from the model bench at each corner. The model's law a + l·u + b·u² + c·u⁴ takes its offset and linear terms from a DC gate split, and b and c from the fs bench's 3.5 GHz staircase read at the core's gates. Its conversion is compared with a whole-circuit tone at 3.5 GHz, and its full scale with that staircase's own (the design review, LR-10 and AR-5); since the fit reads the same circuit at 3.5 GHz, those two are fit-quality figures. The figures that no fit reads are the shape of its conversion, from whole-circuit tones at 3.1 and 4.8 GHz at the 3.5 GHz tone's pin level and at its source level, and the 100 MHz beat of the twotone bench's run at the transistors' own tone amplitudes (the design review, RV-1 and OR-3). The shape is the model's conversion against its own at 3.5 GHz less the transistors' likewise, the worst of the four in magnitude; the beat is the model's over the transistors'.

The unit device's fT of {data['unit_ft_ghz']:.2f} GHz at the core's sizing density lies below the band. ngspice's devices are quasi-static, so fs and flat were also run with M1 to M4 split into series channel segments (the Segmented channel record). At the bias of the tt run ({data['ib_ua']['tt']:.1f} µA in MA's two units, {data['bias_density']:.2f} µA/µm) the tables give {data['bias_ft_ghz']:.2f} GHz.

## Figures per corner

The output stage's full-scale output and K are not bounded by the specification, but the offset is a share of the first, so both are given at each corner. K runs from {spread_text(data['k_gain'], 'V/V²', 3)}, and the full-scale output from {spread_text(data['fs_output_mv'], 'mV', 3)}; a detection threshold set in volts at the output moves by as much over the corners. Offset is the output DC at zero input over the same sample's own full-scale output, from one staircase run. Offset mean and σ come from signoff's mean ± 3σ values of the offset row. The full-scale σ is the sample standard deviation of the samples' full scale from the same runs. The contributor root sums (the Offset contributors and Full-scale contributors records) were run on the schematic at tt and ss_hot only, and a 30-sample σ has a standard error of about 13%.

{corner_table(data)}

## Output interface

We state the outputs as they meet the next stage (the design review, LR-8). Every figure here comes from the interface bench (interface run, {data['interface_source']}), which drives each input from 50 Ω and loads each output with 100 fF as every bench does, and first finds K and full scale by the fs bench's staircase at its own corner.

| Figure | Method |
|---|---|
| Output common mode | (outp + outn)/2 from an operating point, at zero input and at half of full scale |
| Output resistance | 1 A of .ac into each output in turn at 1 MHz, where the 100 fF load is 1.6 MΩ; the electrical characteristics give the greater of the two, and between outp and outn it is their sum |
| Largest load | the small-signal envelope path: 1 A of .ac into the summing node stands for the core's envelope current, and outp - outn must stay within 3 dB of its 1 MHz value from 1 MHz to 500 MHz; the same load on each output is bisected over 0 to 10 pF. At 100 fF the path's -3 dB frequency stands beside the envelope bench's bandwidth, which also holds the core's own response to the beat |
| Supply rejection | 1 V of .ac on vdd with vref held, over the ripple of outp - outn, at 1 MHz and 100 MHz; at zero input, and with the gates held apart at DC by noiseless bench currents into the gate nets, as the snr bench holds them |
| Half of full scale | the gate split at which the output changes by K·(FS/2)², the square-law output of a 3.5 GHz tone at half of full scale; the generator refuses a run whose split landed more than {100*HALF_SCALE_TOLERANCE:g}% off |
| vref current | the current drawn from the 1.2 V source through 100 Ω, at zero input |

{interface_table(data)}

A vdd ripple of 10 mV at 100 MHz gives at most {zero_ripple[zero_worst]:.2f}% of the full-scale output at zero input ({zero_worst}) and {half_ripple[half_worst]:.2f}% at half of full scale ({half_worst}).

## Plots

Conversion against input amplitude (fs bench, corners run, {data['sources']['fs']}):

![Conversion against amplitude](datasheet_conversion.png)

Full scale and K over temperature (fs bench, temperature run, {data['temperature_source']}). The Sweeps record, section Full scale over temperature at tt, holds the same tt sweep:

![Full scale over temperature](datasheet_temperature.png)

Conversion against frequency, at 125 mV at the pins and from a source set for 125 mV at 3.5 GHz, and input capacitance per pin (flat bench, corners run, {data['sources']['flat']}):

![Conversion against frequency](datasheet_frequency.png)

Envelope response (envelope bench, corners run, {data['sources']['envelope']}), each beat read by a single-bin DFT over whole beat periods:

![Envelope response](datasheet_envelope.png)

Two-tone output spectrum at each corner (twotone bench, corners run, {data['sources']['twotone']}), tones at 4.0 and 4.1 GHz, from a DFT of the last 20 ns, with the model's beat and spur at the same corner (two_tone of model/model.py on the model run's parameters). Each takes 80% of its own full scale:

![Two-tone spectrum](datasheet_twotone.png)

Offset of the {data['offset']['tt']['count']} transistor samples at each corner (offset bench, samples run, {data['samples_source']}), with the specification's limits in grey and mean ± 3σ dotted. The model's histograms are in the Model sweeps record, section Offset under mismatch.

![Offset histogram](datasheet_offset.png)

The drawn core, {width:.1f} by {height:.1f} µm (layout GDS, `make layout_plot`):

![lsq_core](lsq_core.png)

## Runs

{runs_table(arguments, data)}
"""


# MAIN
def main(argv):
    parser = argparse.ArgumentParser(description="writes doc/datasheet.md and its plots from signoff sim runs")
    parser.add_argument("--corners", default="build/datasheet/corners")
    parser.add_argument("--model", default="build/datasheet/model")
    parser.add_argument("--samples", default="build/datasheet/samples")
    parser.add_argument("--temperature", default="build/datasheet/temperature")
    parser.add_argument("--interface", default="build/datasheet/interface")
    parser.add_argument("--sizing", default="build/sizing")
    parser.add_argument("--gds", default="build/gds/lsq_core.gds")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    generated = "Generated by `make datasheet` (scripts/datasheet.py)"
    data = collect(arguments, ROOT)
    if not os.path.isfile(os.path.join(arguments.out, "lsq_core.png")):
        raise ValueError(f"{arguments.out}/lsq_core.png: missing; make layout_plot draws it")
    text = document(arguments, data, generated)
    stamp = "make datasheet (scripts/datasheet.py)"
    for name, plot in (("conversion", plot_conversion), ("temperature", plot_temperature),
                       ("frequency", plot_frequency), ("envelope", plot_envelope),
                       ("twotone", plot_twotone), ("offset", plot_offset)):
        plot(data, os.path.join(arguments.out, f"datasheet_{name}.png"), stamp)
    with open(os.path.join(arguments.out, "datasheet.md"), "w") as file:
        file.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        sys.exit(f"datasheet: {error}")
