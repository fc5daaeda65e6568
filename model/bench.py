import json
import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from model import model  # noqa: E402
from scripts import measure  # noqa: E402
from scripts.contributors import resistor_sigma, threshold_sigma  # noqa: E402

# SETTINGS
TONE_FREQUENCY = 3.5e9
TONE_AMPLITUDE = 0.125   # peak at the pins, as the flat bench
BAND_FREQUENCIES = (3.1e9, 4.8e9)  # the band's edges, for the shape that the model was not fitted to
TWO_TONE_SHARE = 0.4     # each tone's peak at the pins against full scale, as the twotone bench
TWO_TONES = (4.0e9, 4.1e9)
WINDOW_TIME = 2e-9       # the fs staircase's window: the last 7 carrier periods of each level
TIME_STEP = 5e-12
LINEAR_CURRENT = 0.5e-6  # +-20 mV, where b u^2 cancels in the difference
THRESHOLD_STEP = 1e-3
RESISTOR_STEP = 0.01
FIT_PASSES = 4
FIT_START = 0.25  # first fit range of drive, about the design's full scale
FIT_SPAN = 1.2    # later ranges reach 1.2 of the fit's own full scale, the top of the model's power sweep
STAIRCASE_NO_FULL_SCALE = "staircase: output never fell 10% below the square law up to the last level"
OUTPUT_FIT_LIMIT = 1.5e9  # the two-pole fit covers the envelope band and a little more
NOISE_BANDWIDTH = 500e6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# CORE DEVICES
# Each side of the squarer by gate and channel nets, so that the schematic and the extracted core
# (whose devices are renumbered fingers) give the same groups.
CORE_SIDES = [
    ("M1", "gp", {"sum", "source1"}),
    ("M2", "gn", {"sum", "source2"}),
    ("M3", "gn", {"vdd", "source1"}),
    ("M4", "gp", {"vdd", "source2"}),
    ("M5", "vcm", {"replica_drain", "source3"}),
    ("M6", "vcm", {"replica_drain", "source4"}),
    ("M7", "vcm", {"vdd", "source3"}),
    ("M8", "vcm", {"vdd", "source4"}),
    ("main tail 1", "nbias", {"tail1", "vss"}),
    ("main tail 2", "nbias", {"tail2", "vss"}),
    ("replica tail 3", "nbias", {"tail3", "vss"}),
    ("replica tail 4", "nbias", {"tail4", "vss"}),
]
OUTPUT_DEVICES = [
    ("follower, signal side", "transistor", "xsignal.xfollower"),
    ("follower, replica side", "transistor", "xreplica.xfollower"),
    ("sink, signal side", "transistor", "xsignal.xsink"),
    ("sink, replica side", "transistor", "xreplica.xsink"),
    ("RL, signal side", "resistor", "xsignal.xload"),
    ("RL, replica side", "resistor", "xreplica.xload"),
]


def subcircuit(text, name):
    found = re.search(rf"^\.subckt {name}\b[^\n]*\n(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if not found:
        raise ValueError(f"the netlist has no subcircuit {name}")
    return re.sub(r"\n\+", " ", found.group(1))


def instance_sizes(line):
    sizes = dict(re.findall(r"\b(w|l)=(\S+)", line.lower()))
    return float(sizes["w"]), float(sizes["l"])


def core_sides(text):
    # {side: [(instance, width, length)]} of lsq_core's fingers
    sides = {name: [] for name, _, _ in CORE_SIDES}
    for line in subcircuit(text, "lsq_core").splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5] != "sky130_fd_pr__nfet_01v8":
            continue
        drain, gate, source = words[1:4]
        for name, side_gate, channel in CORE_SIDES:
            if gate == side_gate and {drain, source} == channel:
                sides[name].append((words[0].lower(), *instance_sizes(line)))
    for name, devices in sides.items():
        if not devices:
            raise ValueError(f"lsq_core: no finger of {name} found by its nets")
    return sides


def output_sizes(text, path):
    # The load's length is a parameter of lsq_output, set per instance in leesquare
    instance, device = path.split(".")
    header = re.search(r"^\.subckt lsq_output\b([^\n]*)", text, flags=re.M | re.I)
    values = dict(re.findall(r"(\w+)=(\S+)", header.group(1))) if header else {}
    for line in open(os.path.join(ROOT, "cells", "leesquare.sp")).read().splitlines():
        if line.split() and line.split()[0].lower() == instance:
            values.update(re.findall(r"(\w+)=(\S+)", line))
    for line in subcircuit(text, "lsq_output").splitlines():
        if line.split() and line.split()[0].lower() == device:
            sizes = dict(re.findall(r"\b(w|l)=(\S+)", line.split("$")[0]))
            return tuple(float(eval(sizes[key].strip("{}"), {"__builtins__": {}}, {name: float(value) for name, value in values.items()}))
                         for key in ("w", "l"))
    raise ValueError(f"lsq_output has no {device}")


def side_sigma(devices):
    # Width-weighted mean of independent finger draws
    total = sum(width for _, width, _ in devices)
    return math.sqrt(sum((width*threshold_sigma("nfet_01v8", width, length))**2 for _, width, length in devices))/total


# DECKS
def front(header, netlist, title, nodesets=()):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/frontend.inc",
        "vstep step 0 0",
        "* Differential current into the gate nets sets a DC gate split; the sum-node source injects the envelope.",
        "isplit xdut.gn xdut.gp dc 0",
        "isum xdut.sum 0 dc 0 ac 0",
        "",
        *nodesets,
        "",
    ])


def start_deck(header, netlist):
    return "\n".join([front(header, netlist, "model start: the operating point that every later op starts from"),
                       ".control", "op", "print all > nodes.txt", ".endc", ".end", ""])


def nodesets(path):
    # The self-biased circuit also has a dead state, where a dc sweep lands at ss_cold and where a
    # bare op needs source stepping (seconds each); every later op starts from the live one.
    lines = []
    for name, value in re.findall(r"^(\S+) = (\S+)$", open(path).read(), flags=re.M):
        if "#" in name or name.startswith(("@", "i(")):
            continue
        lines.append(f".nodeset v({name[2:-1] if name.startswith('v(') else name})={float(value):.10g}")
    if len(lines) < 20:
        raise ValueError(f"{path}: only {len(lines)} node voltages")
    return lines


def step_lines(label, alters):
    # alters: (parameter, step, relative); each is stepped, the circuit read, then restored. Values
    # pass through shell variables, since each op starts a new plot.
    lines = []
    for index, (parameter, step, relative) in enumerate(alters):
        name = f"{label}_{index}"
        lines.append(f"let base_{name} = {parameter}")
        lines.append(f"set base_{name}_value = $&base_{name}")
        change = f"base_{name}*{1 + step}" if relative else f"base_{name} + {step}"
        lines.append(f"let new_{name} = {change}")
        lines.append(f"set new_{name}_value = $&new_{name}")
        lines.append(f"alter {parameter} = $new_{name}_value")
    for point, current in (("rest", 0), ("plus", LINEAR_CURRENT), ("minus", -LINEAR_CURRENT)):
        lines += [f"alter isplit = {current}", "op",
                  f"let {point}_{label} = v(outp) - v(outn)", f"print {point}_{label}",
                  f"let {point}_replica_{label} = v(outp)", f"print {point}_replica_{label}"]
        if current:
            lines += [f"let {point}_split_{label} = v(xdut.gp) - v(xdut.gn)", f"print {point}_split_{label}",
                      f"let {point}_drive_{label} = (v(xdut.gp) - v(xdut.xcore.source1)) - (v(xdut.gn) - v(xdut.xcore.source2))",
                      f"print {point}_drive_{label}"]
    lines.append("alter isplit = 0")
    for index, (parameter, _, _) in enumerate(alters):
        lines.append(f"alter {parameter} = $base_{label}_{index}_value")
    return lines


def blocks_deck(header, netlist, groups, starts):
    lines = [front(header, netlist, "model blocks: input network, output, offset steps, reference tone", starts),
             ".control", "op",
             "let rest = v(outp) - v(outn)", "set rest_value = $&rest", "print rest",
             "",
             "* INPUT NETWORK",
             "* Open-circuit source of 1 V; pins are inp - inn, drive is the units' gate-source difference.",
             "ac dec 20 1e8 1.2e10",
             "let pins = v(inp) - v(inn)",
             "let drive = (v(xdut.gp) - v(xdut.xcore.source1)) - (v(xdut.gn) - v(xdut.xcore.source2))",
             "let pins_real = real(pins)", "let pins_imag = imag(pins)",
             "let drive_real = real(drive)", "let drive_imag = imag(drive)",
             "wrdata input_wide.txt pins_real pins_imag drive_real drive_imag",
             "ac lin 18 3.1e9 4.8e9",
             "let pins = v(inp) - v(inn)",
             "let drive = (v(xdut.gp) - v(xdut.xcore.source1)) - (v(xdut.gn) - v(xdut.xcore.source2))",
             "let pins_real = real(pins)", "let pins_imag = imag(pins)",
             "let drive_real = real(drive)", "let drive_imag = imag(drive)",
             "wrdata input_band.txt pins_real pins_imag drive_real drive_imag",
             "",
             "* OUTPUT",
             "alter @vcalibrate[acmag] = 0",
             "alter @isum[acmag] = 1",
             "ac dec 20 1e6 1e10",
             "let response = v(outp) - v(outn)",
             "let response_real = real(response)", "let response_imag = imag(response)",
             "wrdata output.txt response_real response_imag",
             "alter @isum[acmag] = 0",
             "alter @vcalibrate[acmag] = 1",
             "",
             "* OFFSET STEPS",
             "* Threshold steps by delvto, resistor steps on the kit's body and head together.",
             ]
    lines += step_lines("nominal", [])
    for index, (_, kind, parameters) in enumerate(groups):
        if kind == "transistor":
            alters = [(f"@{path}[delvto]", THRESHOLD_STEP, False) for path in parameters]
        else:
            alters = [(f"@{path}[resistance]", RESISTOR_STEP, True) for path in parameters]
        lines += step_lines(f"group{index}", alters)
    lines += [
        "",
        "* RESISTOR SEGMENTS",
        "print @r.xdut.xsignal.xload.rbody[resistance] @r.xdut.xsignal.xload.rhead[resistance]",
        "",
        "* REFERENCE TONE",
        "* 125 mV peak at the pins from a one-point .ac, then 6 ns on 60 points a period, averaged",
        "* over the whole periods of the last 2 ns, as the flat bench does.",
        f"ac lin 1 {TONE_FREQUENCY} {TONE_FREQUENCY}",
        f"let source_amp = {TONE_AMPLITUDE}/mag(v(inp) - v(inn))",
        "let drive_per_gates = mag(((v(xdut.gp) - v(xdut.xcore.source1)) - (v(xdut.gn) - v(xdut.xcore.source2)))/(v(xdut.gp) - v(xdut.gn)))",
        "print drive_per_gates",
        "set source_value = $&source_amp",
        f"alterparam tone_freq = {TONE_FREQUENCY}",
        "alterparam tone_amp = $source_value",
        "reset",
        f"tran {1/(60*TONE_FREQUENCY):.6g} 6n 0 5p",
        "linearize v(outp) v(outn)",
        "let last = length(v(outp)) - 1",
        f"let first = last - 60*{math.floor(2e-9*TONE_FREQUENCY)} + 1",
        "let tone_change = mean(v(outp)[first, last] - v(outn)[first, last]) - $rest_value",
        "print tone_change",
        "",
        "* BAND TONES",
        "* As the flat bench: 125 mV peak at the pins from a one-point .ac, then the reference tone's source.",
        ]
    for frequency in BAND_FREQUENCIES:
        label = f"{frequency/1e6:.0f}"
        tone = [f"tran {1/(60*frequency):.6g} 6n 0 5p",
                "linearize v(outp) v(outn)",
                "let last = length(v(outp)) - 1",
                f"let first = last - 60*{math.floor(2e-9*frequency)} + 1"]
        lines += ["alterparam tone_amp = 0", "reset",
                  f"ac lin 1 {frequency} {frequency}",
                  f"let band_amp = {TONE_AMPLITUDE}/mag(v(inp) - v(inn))",
                  "set band_value = $&band_amp",
                  f"alterparam tone_freq = {frequency}",
                  "alterparam tone_amp = $band_value",
                  "reset", *tone,
                  f"let band_pins_{label} = mean(v(outp)[first, last] - v(outn)[first, last]) - $rest_value",
                  f"print band_pins_{label}",
                  "alterparam tone_amp = $source_value",
                  "reset", *tone,
                  f"let band_source_{label} = mean(v(outp)[first, last] - v(outn)[first, last]) - $rest_value",
                  f"print band_source_{label}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def staircase_deck(header, netlist, starts):
    return "\n".join([
        "model staircase: the fs bench's 3.5 GHz staircase through the whole circuit, read at the pins and the gates",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/benches/frontend.inc",
        f".include {ROOT}/benches/fullscale.inc",
        ".save v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(outp) v(outn)",
        *starts,
        ".control",
        "if $fullscale_value gt 0",
        "  let transistors_fs_mv = $fullscale_value*1000",
        "  print transistors_fs_mv",
        "else",
        f"  echo \"{STAIRCASE_NO_FULL_SCALE}\"",
        "end",
        "echo \"level_seconds = $level_seconds\"",
        "setplot tran1",
        "linearize v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(outp) v(outn)",
        "let pins = v(inp) - v(inn)",
        "let gates = v(xdut.gp) - v(xdut.gn)",
        "let output = v(outp) - v(outn)",
        "wrdata staircase.txt pins gates output",
        "",
        "* TWO TONES",
        "* The twotone bench's run: 4.0 and 4.1 GHz, each at 0.4 of the staircase's full scale at the pins.",
        "if $fullscale_value gt 0",
        "  alterparam search_scale = 0",
        "  reset",
        f"  ac lin 1 {TWO_TONES[0]:g} {TWO_TONES[0]:g}",
        f"  let first_amp = {TWO_TONE_SHARE}*$fullscale_value/mag(v(inp) - v(inn))",
        "  set first_value = $&first_amp",
        f"  ac lin 1 {TWO_TONES[1]:g} {TWO_TONES[1]:g}",
        f"  let second_amp = {TWO_TONE_SHARE}*$fullscale_value/mag(v(inp) - v(inn))",
        "  set second_value = $&second_amp",
        f"  alterparam tone_freq = {TWO_TONES[0]:g}",
        "  alterparam tone_amp = $first_value",
        f"  alterparam second_freq = {TWO_TONES[1]:g}",
        "  alterparam second_amp = $second_value",
        "  reset",
        "  tran 5p 25n 0 5p",
        "  linearize v(outp) v(outn)",
        "  let output = v(outp) - v(outn)",
        "  wrdata twotone.txt output",
        "end",
        ".endc", ".end", ""])


def noise_deck(header, netlist, current, starts):
    return "\n".join([front(header, netlist, "model noise: output noise at zero input and at a full-scale gate split", starts),
                      ".control",
                      "* KLU gives wrong .noise results, so this deck runs on the sparse solver.",
                      "option sparse",
                      "op",
                      f"noise v(outp,outn) vcalibrate dec 20 10k {NOISE_BANDWIDTH:g}",
                      "let noise_zero = onoise_total",
                      "print noise_zero",
                      f"alter isplit = {current}",
                      "op",
                      "let split_full = v(xdut.gp) - v(xdut.gn)",
                      "print split_full",
                      f"noise v(outp,outn) vcalibrate dec 20 10k {NOISE_BANDWIDTH:g}",
                      "let noise_full = onoise_total",
                      "print noise_full",
                      ".endc", ".end", ""])


# RUNS
def run(folder, name, text):
    with open(os.path.join(folder, name + ".sp"), "w") as deck:
        deck.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as file:
        file.write(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*(Error|error)\b|is not available|no such vector", line)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    return log


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)", log, flags=re.M)
    if len(found) != 1:
        raise ValueError(f"expected one printed {name}, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value}")
    return value


def table(path, columns):
    # wrdata writes each vector after its own copy of the scale
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2*columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} vectors of finite values")
    return data[:, 0], [data[:, 2*index + 1] for index in range(columns)]


# FITS
def staircase_levels(path, level_time, pin_levels):
    # Pin and gate-split amplitudes and output DC change of each level over the fs staircase's
    # windows; the pins must agree with the staircase's own levels, which checks the windows.
    time, (pins, gates, output) = table(path, 3)
    if len(time) < 2 or not np.allclose(np.diff(time), TIME_STEP, rtol=1e-3, atol=0):
        raise ValueError(f"{path}: not on a {TIME_STEP:g} s grid")
    levels = len(pin_levels)
    if time[-1] < levels*level_time - 1.5*TIME_STEP:
        raise ValueError(f"{path}: ends at {time[-1]:.4g} s, before the end of level {levels}")
    amplitude = {"pins": np.zeros(levels), "gates": np.zeros(levels)}
    change = np.zeros(levels)
    for level in range(levels):
        end = (level + 1)*level_time
        window = (time >= end - WINDOW_TIME - TIME_STEP/2) & (time < end - TIME_STEP/2)
        for name, trace in (("pins", pins), ("gates", gates)):
            wave = trace[window] - np.mean(trace[window])
            amplitude[name][level] = math.sqrt(2*np.mean(wave**2))
        change[level] = np.mean(output[window])
    if not np.allclose(amplitude["pins"], pin_levels, rtol=1e-4, atol=1e-6):
        raise ValueError(f"{path}: pin amplitudes differ from the staircase's own levels, so the windows are not its")
    return amplitude["gates"][1:], change[1:] - change[0]


def fit_tone(drive, change, limit):
    # change = b u^2/2 + 3c u^4/8 for a tone u = drive sin(wt), by least squares on change/u^2 over
    # drive <= limit, the limit moved to FIT_SPAN of the fit's own full scale
    widened = False
    for _ in range(FIT_PASSES):
        used = drive <= limit
        if np.count_nonzero(used) < 4:
            raise ValueError(f"only {np.count_nonzero(used)} staircase levels under {limit:.3g} V of drive")
        terms = np.column_stack([np.full(np.count_nonzero(used), 0.5), 3*drive[used]**2/8])
        b, c = np.linalg.lstsq(terms, change[used]/drive[used]**2, rcond=None)[0]
        try:
            limit = FIT_SPAN*model.full_scale_drive(b, c, "tone staircase")
        except ValueError:
            # A law that expands over the first range can still compress above it, so the fit takes
            # every level once before it gives up.
            if widened or np.all(used):
                raise
            limit = float(np.max(drive))
            widened = True
    return {"b": float(b), "c": float(c), "limit": float(np.max(drive[used]))}


def fit_two_pole(frequency, response):
    # H = gain/(1 + s/(w0 q) + (s/w0)^2), with the gain fitted too since the lowest point already turns
    used = frequency <= OUTPUT_FIT_LIMIT
    relative = response[used]*np.sign(response[0].real)/abs(response[0])

    def residual(values):
        frequency0, q, gain = np.exp(values)
        s = 2j*np.pi*frequency[used]
        w0 = 2*np.pi*frequency0
        error = relative*(1 + s/(w0*q) + (s/w0)**2)/gain - 1
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([1e9, 0.6, 1.0]), xtol=1e-12, ftol=1e-12)
    if not fit.success:
        raise ValueError(f"two-pole fit failed: {fit.message}")
    frequency0, q, _ = np.exp(fit.x)
    return {"frequency": float(frequency0), "q": float(q), "fit_error": float(np.max(np.abs(fit.fun)))}


def band_differences(parameters, changes, reference):
    # {(name, frequency): dB} of the model's shape minus the transistors', each against its own 3.5 GHz
    # tone; changes holds the transistors' DC change of each pin- or source-referred band tone.
    differences = {}
    for (name, frequency), change in changes.items():
        if change <= 0 or reference <= 0:
            raise ValueError(f"the transistors' {name}-referred tone at {frequency:g} Hz or at 3.5 GHz gave no positive change")
        shape = model.shape_db(parameters, frequency, TONE_AMPLITUDE)[name]
        differences[name, frequency] = shape - 20*math.log10(change/reference)
    return differences


def complex_table(frequency, real, imag):
    return {"frequency": [float(f) for f in frequency], "real": [float(x) for x in real], "imag": [float(x) for x in imag]}


# MAIN
def main():
    header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write(SPICEINIT)
    text = open(netlist).read()
    extracted = "lsq_core, extracted" in text

    # GROUPS
    groups, sigmas = [], []
    for name, devices in core_sides(text).items():
        groups.append((name, "transistor", [f"m.xdut.xcore.{device}.msky130_fd_pr__nfet_01v8" for device, _, _ in devices]))
        sigmas.append(side_sigma(devices))
    for name, kind, path in OUTPUT_DEVICES:
        width, length = output_sizes(text, path)
        if kind == "transistor":
            groups.append((name, kind, [f"m.xdut.{path}.msky130_fd_pr__nfet_01v8"]))
            sigmas.append(threshold_sigma("nfet_01v8", width, length))
        else:
            groups.append((name, kind, [f"r.xdut.{path}.rbody", f"r.xdut.{path}.rhead"]))
            sigmas.append((width, length))

    # BLOCK SIMULATIONS
    run(folder, "start", start_deck(header, netlist))
    starts = nodesets(os.path.join(folder, "nodes.txt"))
    blocks = run(folder, "blocks", blocks_deck(header, netlist, groups, starts))
    body = printed(blocks, "@r.xdut.xsignal.xload.rbody[resistance]")
    head = printed(blocks, "@r.xdut.xsignal.xload.rhead[resistance]")
    sigmas = [resistor_sigma(*sigma, body, head) if isinstance(sigma, tuple) else sigma for sigma in sigmas]
    replica = [float(value) for value in re.findall(r"^\w+_replica_\w+ = (\S+)$", blocks, flags=re.M)]
    if len(replica) != 3*(len(groups) + 1) or np.ptp(replica) > 0.01:
        raise ValueError(f"the replica output moved by {1e3*np.ptp(replica):.3g} mV over the offset steps, so an op left the live state")

    # OFFSET AND LINEAR TERMS
    split_step = printed(blocks, "plus_split_nominal") - printed(blocks, "minus_split_nominal")
    drive_per_split = (printed(blocks, "plus_drive_nominal") - printed(blocks, "minus_drive_nominal"))/split_step
    split_per_current = split_step/(2*LINEAR_CURRENT)
    rest = printed(blocks, "rest_nominal")
    linear = (printed(blocks, "plus_nominal") - printed(blocks, "minus_nominal"))/split_step

    # SQUARE AND QUARTIC TERMS
    # Read at the gates in the fs staircase, not injected there: a tone current into the gate nets
    # leaves a DC split at every level edge that falls off its peak (about the step over wC, held for
    # the 130 ns of the 20 kohm feeds). The gate split becomes the drive u as in the input network's
    # table, the units' gate-source difference at 3.5 GHz over that of a DC split.
    staircase = run(folder, "staircase", staircase_deck(header, netlist, starts))
    pin_levels, _ = table(os.path.join(folder, "fullscale_levels.txt"), 1)
    gate_amplitude, change = staircase_levels(os.path.join(folder, "staircase.txt"), printed(staircase, "level_seconds"), pin_levels)
    tone = fit_tone(gate_amplitude*printed(blocks, "drive_per_gates")/drive_per_split, change, FIT_START)
    static = {"a": rest, "linear": linear, **tone}
    # A circuit that never compresses over the staircase has no full scale, as in the fs bench; the
    # model's own figures are still printed, and the full-scale error is not.
    if STAIRCASE_NO_FULL_SCALE in staircase:
        transistors_full_scale = None
    else:
        transistors_full_scale = printed(staircase, "transistors_fs_mv")/1e3
    transistors = {"frequency": TONE_FREQUENCY, "amplitude": TONE_AMPLITUDE, "change": printed(blocks, "tone_change"),
                   "full_scale": transistors_full_scale}

    # INPUT NETWORK
    frequency, columns = [], [[], [], [], []]
    for name in ("input_wide.txt", "input_band.txt"):
        scale, values = table(os.path.join(folder, name), 4)
        frequency.append(scale)
        for column, value in zip(columns, values):
            column.append(value)
    order = np.argsort(np.concatenate(frequency))
    frequency = np.concatenate(frequency)[order]
    keep = np.concatenate([[True], np.diff(frequency) > 1e3])
    pins_real, pins_imag, drive_real, drive_imag = (np.concatenate(column)[order][keep] for column in columns)
    frequency = frequency[keep]
    pins = pins_real + 1j*pins_imag
    drive_pins = (drive_real + 1j*drive_imag)/pins/drive_per_split

    # OUTPUT
    scale, (response_real, response_imag) = table(os.path.join(folder, "output.txt"), 2)
    output_fit = fit_two_pole(scale, response_real + 1j*response_imag)

    # MISMATCH
    mismatch = []
    for index, ((name, kind, _), sigma) in enumerate(zip(groups, sigmas)):
        label = f"group{index}"
        step = THRESHOLD_STEP if kind == "transistor" else RESISTOR_STEP
        group_linear = (printed(blocks, f"plus_{label}") - printed(blocks, f"minus_{label}"))/(
            printed(blocks, f"plus_split_{label}") - printed(blocks, f"minus_split_{label}"))
        mismatch.append({"name": name, "sigma": float(sigma),
                         "offset": (printed(blocks, f"rest_{label}") - rest)/step,
                         "linear": (group_linear - linear)/step})

    parameters = {
        "corner": corner,
        "netlist": "lsq_core extracted (C only), other blocks schematic" if extracted else "schematic",
        "static": static,
        "drive": complex_table(frequency, drive_pins.real, drive_pins.imag),
        "source": complex_table(frequency, pins.real, pins.imag),
        "output": {"frequency": output_fit["frequency"], "q": output_fit["q"]},
        "noise": {"bandwidth": NOISE_BANDWIDTH, "zero_input": 0.0, "full_scale": 0.0},
        "mismatch": mismatch,
        "transistors": transistors,
    }

    # NOISE AT ZERO INPUT AND FULL SCALE
    # The model's own full scale sets the gate split, so the file is read once before its noise is known.
    path = os.path.join(folder, "parameters.json")
    with open(path, "w") as file:
        json.dump(parameters, file, indent=1)
    full_scale = model.full_scale(model.load_parameters(path), TONE_FREQUENCY)
    noise = run(folder, "noise", noise_deck(header, netlist, full_scale/split_per_current, starts))
    parameters["noise"]["zero_input"] = printed(noise, "noise_zero")
    parameters["noise"]["full_scale"] = printed(noise, "noise_full")
    with open(path, "w") as file:
        json.dump(parameters, file, indent=1)
    parameters = model.load_parameters(path)

    # FIGURES
    conversion_model = model.conversion(parameters, TONE_AMPLITUDE, TONE_FREQUENCY)
    conversion_transistors = transistors["change"]/TONE_AMPLITUDE**2
    print(f"k_model = {conversion_model:.6g}")
    print(f"k_transistors = {conversion_transistors:.6g}")
    print(f"gain_err_pct = {model.gain_error_pct(parameters):.6g}")
    print(f"spur_dbc = {model.two_tone(parameters)['spur_dbc']:.6g}")
    print(f"fs_model_mv = {1e3*full_scale:.6g}")
    if transistors["full_scale"] is None:
        print("model: the transistors' staircase never compressed 10%, so no full-scale error", file=sys.stderr)
    else:
        print(f"fs_transistors_mv = {1e3*transistors['full_scale']:.6g}")
        print(f"fs_err_pct = {model.full_scale_error_pct(parameters):.6g}")
    print(f"snr_db = {model.snr_db(parameters):.6g}")
    print(f"b_tone = {static['b']:.6g}")
    print(f"c_tone = {static['c']:.6g}")
    print(f"output_pole_mhz = {output_fit['frequency']/1e6:.6g}")
    print(f"output_q = {output_fit['q']:.6g}")
    print(f"output_fit_error_pct = {100*output_fit['fit_error']:.6g}")
    print(f"noise_zero_uv = {1e6*parameters['noise']['zero_input']:.6g}")
    print(f"noise_full_uv = {1e6*parameters['noise']['full_scale']:.6g}")
    samples = model.offset_samples(parameters, 1000, model.SEED)
    print(f"offset_sigma_pct = {np.std(samples, ddof=1):.6g}")

    # BAND SHAPE AGAINST THE TRANSISTORS
    changes = {(name, frequency): printed(blocks, f"band_{name}_{frequency/1e6:.0f}")
               for frequency in BAND_FREQUENCIES for name in ("pins", "source")}
    differences = band_differences(parameters, changes, transistors["change"])
    for (name, frequency), difference in differences.items():
        print(f"flat_{name}_{frequency/1e6:.0f}_db = {difference:.6g}")
    print(f"flat_db = {max(abs(value) for value in differences.values()):.6g}")

    # TWO TONES AGAINST THE TRANSISTORS
    # At the transistors' tone amplitudes, so that the beat compares law and output response alone
    if transistors["full_scale"] is None:
        print("model: no transistor full scale, so no two-tone run to compare", file=sys.stderr)
        return
    time, value = measure.read_trace(os.path.join(folder, "twotone.txt"))
    stop = time[-1] + (time[1] - time[0])
    spacing = TWO_TONES[1] - TWO_TONES[0]
    beat = measure.tone_amplitude(time, value, spacing, stop - 20e-9, stop)
    spur = measure.spur_dbc(time, value, spacing, stop - 20e-9, stop)
    products = model.two_tone(parameters, first=TWO_TONES[0], second=TWO_TONES[1],
                              amplitude=TWO_TONE_SHARE*transistors["full_scale"])
    print(f"beat_transistors_mv = {1e3*beat:.6g}")
    print(f"beat_err_db = {20*math.log10(products['beat']/beat):.6g}")
    print(f"spur_transistors_dbc = {spur:.6g}")
    print(f"spur_err_db = {products['spur_dbc'] - spur:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
