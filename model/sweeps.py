import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# Run as a script, this folder would shadow the package of the same name
sys.path[0] = ROOT
from model import model

CONFIG = "signoff/leesquare.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold")
RUNS = "build/model/runs"
SPEED = "build/model/speed"
FRACTIONS = np.linspace(0.1, 1.2, 40)
FREQUENCIES = np.linspace(3.1e9, 4.8e9, 35)
TABLE_FREQUENCIES = (3.1e9, 3.5e9, 4.0e9, 4.4e9, 4.8e9)
FLATNESS_AMPLITUDE = 0.125
SAMPLES = 1000
SPEED_HEADING = "## Speed"


# RECORD
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def signoff_sim(bench, corners, out, log):
    if os.path.exists(out):
        shutil.rmtree(out)
    os.makedirs(os.path.dirname(log), exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "--samples", "0", "--out", out]
    with open(log, "w") as file:
        subprocess.run(command, cwd=ROOT, check=True, stdout=file, stderr=subprocess.STDOUT)
    return " ".join(command)


def parameter_path(runs, corner):
    return os.path.join(runs, "spec", "model", corner, "parameters.json")


def bench_log_end(runs, corner):
    path = os.path.join(runs, "spec", "model", corner, "command.log")
    if not os.path.exists(path):
        return "; the bench left no command.log"
    lines = [line.strip() for line in open(path) if line.strip()]
    return f"; {path} ends: {lines[-1] if lines else '(empty)'}"


# SWEEPS
def power_sweep(p):
    return [model.two_tone(p, fraction) for fraction in FRACTIONS]


def flatness(p, frequencies):
    shapes = [model.shape_db(p, frequency, FLATNESS_AMPLITUDE) for frequency in frequencies]
    return tuple(np.array([shape[name] for shape in shapes]) for name in ("pins", "source"))


def fit_reach(p):
    # Combined two-tone peak, as a share of full scale, at which the gate drive reaches the fit's limit
    gain = np.abs(model.drive(p, np.array([4.0e9, 4.1e9]))).sum()/2
    return p["static"]["limit"]/(gain*model.full_scale(p))


def corner_figures(p):
    sweep = power_sweep(p)
    pins, source = flatness(p, FREQUENCIES)
    offsets = model.offset_samples(p, SAMPLES, model.SEED)
    figures = {
        "full_scale": model.full_scale(p),
        "transistors_full_scale": p["transistors"]["full_scale"],
        "full_scale_error": model.full_scale_error_pct(p),
        "conversion": model.small_signal_conversion(p),
        "full_scale_output": model.full_scale_output(p),
        "gain_error": model.gain_error_pct(p),
        "spur": model.two_tone(p)["spur_dbc"],
        "snr": model.snr_db(p),
        "fit_reach": fit_reach(p),
        "sweep": sweep,
        "pins": pins,
        "source": source,
        "table_flatness": flatness(p, np.array(TABLE_FREQUENCIES)),
        "offsets": offsets,
        "offset_mean": float(np.mean(offsets)),
        "offset_sigma": float(np.std(offsets, ddof=1)),
    }
    for name, value in figures.items():
        if not np.all(np.isfinite(value if name != "sweep" else [point["spur_dbc"] for point in value])):
            raise ValueError(f"{p['corner']}: {name} is not finite")
    return figures


# FIGURES
def footer(figure, source):
    figure.text(0.01, 0.01, f"model/sweeps.py, model parameters from {source}", fontsize=6, color="gray")


def save(figure, source, path):
    footer(figure, source)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spur(results, source, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner, figures in results.items():
        axes.plot(100*FRACTIONS, [point["spur_dbc"] for point in figures["sweep"]], label=corner)
    axes.axhline(30, color="black", linestyle="--", linewidth=0.8, label="30 dB (specification, transistors)")
    axes.axhline(36, color="gray", linestyle=":", linewidth=0.8, label="36 dB stretch (model)")
    axes.axvline(80, color="gray", linewidth=0.5)
    axes.set_xlabel("combined two-tone peak at the pins (% of full scale)")
    axes.set_ylabel("100 MHz tone over 200 MHz spur (dB)")
    axes.set_title("Two tones at 4.0 and 4.1 GHz, model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, source, path)


def plot_conversion(results, source, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for index, (corner, figures) in enumerate(results.items()):
        colour = f"C{index}"
        axes.plot(FREQUENCIES/1e9, figures["pins"], color=colour, label=f"{corner}, at the pins")
        axes.plot(FREQUENCIES/1e9, figures["source"], color=colour, linestyle="--", label=f"{corner}, from the source")
    axes.axhline(-3, color="black", linestyle="--", linewidth=0.8)
    axes.axhline(3, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("conversion against 3.5 GHz (dB)")
    axes.set_title(f"Conversion at {1e3*FLATNESS_AMPLITUDE:.0f} mV peak, model")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, source, path)


def plot_offset(results, source, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    span = max(12.0, 1.05*max(np.max(np.abs(figures["offsets"])) for figures in results.values()))
    edges = np.linspace(-span, span, 61)
    for corner, figures in results.items():
        axes.hist(figures["offsets"], bins=edges, histtype="step", label=corner)
    axes.axvline(-10, color="black", linestyle="--", linewidth=0.8, label="10% (specification, at 3 sigma)")
    axes.axvline(10, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("output DC at zero input (% of full-scale output)")
    axes.set_ylabel(f"samples of {SAMPLES}")
    axes.set_title(f"Offset under mismatch, model, seed {model.SEED}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, source, path)


# DOCUMENT
def speed_section(path):
    if not os.path.exists(path):
        return f"{SPEED_HEADING}\n\nNot measured yet: `make model-speed` writes this section.\n"
    text = open(path).read()
    if SPEED_HEADING not in text:
        raise ValueError(f"{path}: no {SPEED_HEADING} section to keep")
    return text[text.index(SPEED_HEADING):]


def summary_rows(results):
    rows = []
    for corner, figures in results.items():
        rows.append([corner, f"{1e3*figures['full_scale']:.1f}", f"{1e3*figures['transistors_full_scale']:.1f}",
                     f"{figures['full_scale_error']:.2f}", f"{figures['conversion']:.3f}",
                     f"{1e3*figures['full_scale_output']:.1f}", f"{figures['gain_error']:.2f}",
                     f"{figures['spur']:.2f}", f"{figures['snr']:.1f}", f"{100*figures['fit_reach']:.0f}"])
    return rows


def worst_rows(results):
    figures = [
        ("Model against transistors, conversion gain at 3.5 GHz, fit quality (%)", "at most 10", "max", "gain_error"),
        ("Model against transistors, full scale, fit quality (%)", "at most 5", "max", "full_scale_error"),
        ("Two-tone spur at 80% of full scale (dB)", "stretch: at least 36", "min", "spur"),
        ("Conversion against 3.5 GHz, at the pins (dB)", "within 3 (transistors)", "abs", "pins"),
        ("Conversion against 3.5 GHz, from the source (dB)", "within 3 (transistors)", "abs", "source"),
        ("Offset, mean - 3 sigma (%)", "at least -10 (transistors)", "min", "low"),
        ("Offset, mean + 3 sigma (%)", "at most 10 (transistors)", "max", "high"),
        ("SNR (dB)", "at least 40 (transistors)", "min", "snr"),
    ]
    rows = []
    for about, limit, sense, name in figures:
        values = {}
        for corner, corner_figures in results.items():
            if name in ("pins", "source"):
                values[corner] = model.worst(dict(enumerate(corner_figures[name].tolist())), "abs")[1]
            elif name in ("low", "high"):
                sign = -1 if name == "low" else 1
                values[corner] = corner_figures["offset_mean"] + sign*3*corner_figures["offset_sigma"]
            else:
                values[corner] = corner_figures[name]
        corner, value = model.worst(values, sense)
        rows.append([about, limit, f"{value:.2f}", corner])
    return rows


def sweep_rows(results):
    rows = []
    for index, fraction in enumerate(FRACTIONS):
        row = [f"{100*fraction:.1f}"]
        for figures in results.values():
            point = figures["sweep"][index]
            row += [f"{point['spur_dbc']:.2f}", f"{1e3*point['beat']:.3f}"]
        rows.append(row)
    return rows


def flatness_rows(results):
    rows = []
    for index, frequency in enumerate(TABLE_FREQUENCIES):
        row = [f"{frequency/1e9:.1f}"]
        for figures in results.values():
            pins, source = figures["table_flatness"]
            row += [f"{pins[index]:+.2f}", f"{source[index]:+.2f}"]
        rows.append(row)
    return rows


def offset_rows(results):
    rows = []
    for corner, figures in results.items():
        mean, sigma = figures["offset_mean"], figures["offset_sigma"]
        rows.append([corner, f"{mean:+.2f}", f"{sigma:.2f}", f"{mean - 3*sigma:+.2f}", f"{mean + 3*sigma:+.2f}"])
    return rows


def write_document(path, results, failures, netlists, source, command):
    corners = list(results)
    lines = [
        "# Model sweeps", "",
        f"Generated by `{command}` (model/sweeps.py), with the model's parameters from {source}; "
        "do not edit by hand. Every figure here is from the behavioural model (model/model.py); its parameters come "
        f"from block simulations (netlist: {netlists}). Limits named here are the specification's, which hold "
        "the transistors; the model's own rows are its gain and full scale against the transistors at 3.5 GHz, which "
        "read the fit's residual since the fit reads the same circuit there, the shape of its conversion over the "
        "band against whole-circuit tones (model_flat, printed by the model bench, in the datasheet), the 30 dB spur "
        "floor and the 36 dB stretch spur.", "",
    ]
    if failures:
        lines += ["## Failures", "", "These corners gave no figures, so the tables below leave them out:", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
        lines += [""]
    if results:
        lines += [
            "## Corners", "",
            "Full scale is the 3.5 GHz tone's peak at the pins where conversion falls 10% under K, the "
            "small-signal conversion; the full-scale output is 0.9·K·FS². The law's b and c come from the fs bench's "
            "3.5 GHz staircase read at the core's gates, and the transistors' full scale is that staircase's own, "
            "both from the model bench. The gain error compares the model's conversion with the transistors' "
            "reference tone. The fit reach is the combined two-tone peak at which the gate drive leaves the range "
            "that the law was fitted over; sweep points above it are extrapolation.", "",
            table(["corner", "full scale (mV)", "transistors' full scale (mV)", "full-scale error (%)", "K (V/V²)",
                   "full-scale output (mV)", "gain error (%)",
                   "spur at 80% (dB)", "SNR (dB)", "fit reach (% FS)"], summary_rows(results)), "",
            "## Worst corner", "",
            table(["figure", "limit", "worst", "corner"], worst_rows(results)), "",
            "## Two-tone power sweep", "",
            f"Tones at 4.0 and 4.1 GHz, each at half the combined peak at the pins, {len(FRACTIONS)} points from "
            f"{100*FRACTIONS[0]:.0f}% to {100*FRACTIONS[-1]:.0f}% of the corner's own full scale. The output is the "
            "static law on an exactly periodic grid, through the output's two-pole response; the beat is the "
            "100 MHz tone. A quartic law gives the same spur at the same share of its own full scale, so the corners' "
            "curves differ only by the drive and output responses.", "",
            "![Two-tone spur against combined peak](model_spur.png)", "",
            table(["combined peak (% FS)"] + [f"{corner} {name}" for corner in corners
                                             for name in ("spur (dB)", "beat (mV)")], sweep_rows(results)), "",
            "## Conversion over the band", "",
            f"Output DC change against that at 3.5 GHz for a {1e3*FLATNESS_AMPLITUDE:.0f} mV peak tone at the pins, "
            "and for a fixed open-circuit source amplitude that gives the same tone at the pins at 3.5 GHz.", "",
            "![Conversion against frequency](model_conversion.png)", "",
            table(["frequency (GHz)"] + [f"{corner} {name}" for corner in corners
                                        for name in ("pins (dB)", "source (dB)")], flatness_rows(results)), "",
            "## Offset under mismatch", "",
            f"{SAMPLES} samples at each corner (seed {model.SEED}), each device side's threshold drawn independently "
            "from the corner's mismatch entries; the output DC at zero input as a share of the corner's nominal "
            "full-scale output, with the mean kept.", "",
            "![Offset histogram](model_offset.png)", "",
            table(["corner", "mean (%)", "sigma (%)", "mean - 3 sigma (%)", "mean + 3 sigma (%)"],
                  offset_rows(results)), "",
        ]
    text = "\n".join(lines) + "\n" + speed_section(path)
    with open(path, "w") as file:
        file.write(text)


def run_sweeps(arguments):
    out = arguments.out
    os.makedirs(out, exist_ok=True)
    if arguments.parameters:
        named = {}
        for path in arguments.parameters:
            parameters = model.load_parameters(path)
            if parameters["corner"] in named:
                raise ValueError(f"{path}: corner {parameters['corner']} is given twice")
            named[parameters["corner"]] = (path, parameters)
        sources = ", ".join(path for path, _ in named.values())
        source = f"the parameter files {sources}"
        label = sources
        command = "python3 model/sweeps.py sweeps --parameters " + " ".join(arguments.parameters)
        loaded, failures = {corner: parameters for corner, (_, parameters) in named.items()}, {}
    else:
        source = (f"{arguments.runs} (`signoff sim {CONFIG} model --corner {','.join(CORNERS)} --samples 0 "
                  f"--out {arguments.runs}`)")
        command = "make model-sweeps"
        label = f"{arguments.runs} (signoff sim, bench model)"
        loaded, failures = {}, {}
        for corner in CORNERS:
            try:
                loaded[corner] = model.load_parameters(parameter_path(arguments.runs, corner))
            except ValueError as error:
                failures[corner] = str(error) + bench_log_end(arguments.runs, corner)
    results = {}
    for corner, parameters in loaded.items():
        try:
            results[corner] = corner_figures(parameters)
        except ValueError as error:
            failures[corner] = str(error)
    netlists = ", ".join(sorted({loaded[corner]["netlist"] for corner in results})) or "no"
    if results:
        plot_spur(results, label, os.path.join(out, "model_spur.png"))
        plot_conversion(results, label, os.path.join(out, "model_conversion.png"))
        plot_offset(results, label, os.path.join(out, "model_offset.png"))
    write_document(os.path.join(out, "model_sweeps.md"), results, failures, netlists, source, command)
    for corner, figures in results.items():
        print(f"{corner}: full scale {1e3*figures['full_scale']:.1f} mV, gain error {figures['gain_error']:.2f}%, "
              f"spur at 80% {figures['spur']:.2f} dB, offset {figures['offset_mean']:+.2f}% "
              f"sigma {figures['offset_sigma']:.2f}%")
    if failures:
        sys.exit("model sweeps failed at " + "; ".join(f"{corner}: {reason}" for corner, reason in failures.items()))


# SPEED
def transistor_spur(run):
    path = os.path.join(run, "spec", "values.csv")
    with open(path) as file:
        for row in csv.DictReader(file):
            if row["row"] == "twotone_spur" and row["where"] == "tt":
                value = float(row["value"])
                if not math.isfinite(value):
                    raise ValueError(f"{path}: twotone_spur at tt is {row['value']}")
                return value, row["netlist"]
    raise ValueError(f"{path}: no twotone_spur at tt")


def rounded(value):
    return f"{float(f'{value:.2g}'):.0f}"


def run_speed(arguments):
    speed = arguments.speed
    parameters_run = os.path.join(speed, "model")
    start = time.perf_counter()
    parameters_command = signoff_sim("model", ["tt"], parameters_run, os.path.join(speed, "model.log"))
    parameters_seconds = time.perf_counter() - start
    p = model.load_parameters(parameter_path(parameters_run, "tt"))

    start = time.perf_counter()
    sweep = power_sweep(p)
    model_seconds = time.perf_counter() - start

    transistor_run = os.path.join(speed, "twotone")
    start = time.perf_counter()
    transistor_command = signoff_sim("twotone", ["tt"], transistor_run, os.path.join(speed, "twotone.log"))
    transistor_seconds = time.perf_counter() - start
    spur, netlist = transistor_spur(transistor_run)

    if model_seconds <= 0 or len(sweep) != len(FRACTIONS):
        raise ValueError("the model sweep did not run")
    ratio = transistor_seconds/model_seconds
    lines = [
        SPEED_HEADING, "",
        f"Generated by `make model-speed` (model/sweeps.py speed); wall time by "
        "time.perf_counter in one run, on a machine that other jobs may share. The ratio gates nothing.", "",
        table(["run", "wall time (s)"], [
            [f"the model's parameters at tt (`{parameters_command}`)", f"{parameters_seconds:.1f}"],
            [f"{len(FRACTIONS)}-point two-tone sweep on the model at tt", f"{model_seconds:.4f}"],
            [f"one transistor two-tone run at tt (`{transistor_command}`)", f"{transistor_seconds:.1f}"],
        ]), "",
        f"One transistor two-tone run takes {rounded(ratio)} times the model's whole {len(FRACTIONS)}-point sweep, "
        f"or {rounded(ratio*len(FRACTIONS))} times one model point; the parameters are made once a corner. At 80% of "
        f"full scale the transistors give a spur of {spur:.2f} dB (signoff labels the run {netlist}) and the model "
        f"{model.two_tone(p)['spur_dbc']:.2f} dB.", "",
    ]
    path = os.path.join(arguments.out, "model_sweeps.md")
    if os.path.exists(path):
        text = open(path).read()
        text = text[:text.index(SPEED_HEADING)] if SPEED_HEADING in text else text.rstrip("\n") + "\n\n"
    else:
        text = "# Model sweeps\n\n"
    with open(path, "w") as file:
        file.write(text + "\n".join(lines))
    print(f"model sweep {model_seconds:.4f} s, transistor two-tone {transistor_seconds:.1f} s, ratio {ratio:.0f}")


def main():
    parser = argparse.ArgumentParser(description="Long sweeps on the behavioural model")
    commands = parser.add_subparsers(dest="command", required=True)
    sweeps = commands.add_parser("sweeps", help="two-tone power, conversion and offset at each corner")
    sweeps.add_argument("--runs", default=RUNS, help="the model bench's run folder")
    sweeps.add_argument("--parameters", nargs="+", help="parameter files to read in place of the runs")
    sweeps.add_argument("--out", default="doc", help="folder for the document and its figures")
    speed = commands.add_parser("speed", help="the model's sweep against one transistor two-tone run at tt")
    speed.add_argument("--speed", default=SPEED, help="folder for the runs")
    speed.add_argument("--out", default="doc", help="folder of the document")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    if arguments.command == "sweeps":
        run_sweeps(arguments)
    else:
        run_speed(arguments)


if __name__ == "__main__":
    main()
