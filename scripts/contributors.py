import glob
import math
import os
import re
import statistics
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

# KIT MISMATCH
# Threshold constants in V um. nfet_01v8 draws inside its corner shift, so the kit's length and
# width factors of that shift scale its draw too; the native's shift takes 1.37 times its draw.
THRESHOLD = {
    "nfet_01v8": 3.356e-3,
    "nfet_03v3_nvt": 6.0e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8": 5.856e-3,
    "pfet_01v8_lvt": 10.89e-3,
}
RESISTOR_BODY = 2.06e-2   # res_high_po sheet, per sqrt(w l)
RESISTOR_HEAD = 6.3e-2    # poly head, per sqrt(w)
CAPACITOR = 4.7e-3        # MIM area, per sqrt(w l)

# GROUPS
# Patterns of instance paths below xdut; every other device stands as a group of its own
GROUPS = [
    ("M1, M2 (main units)", ["xcore.xm1", "xcore.xm2"]),
    ("M3, M4 (main shifters)", ["xcore.xm3", "xcore.xm4"]),
    ("main tails", ["xcore.xtail1", "xcore.xtail2"]),
    ("main cascodes", ["xcore.xcascode1", "xcore.xcascode2"]),
    ("M5, M6 (replica units)", ["xcore.xm5", "xcore.xm6"]),
    ("M7, M8 (replica shifters)", ["xcore.xm7", "xcore.xm8"]),
    ("replica tails", ["xcore.xtail3", "xcore.xtail4"]),
    ("replica cascodes", ["xcore.xcascode3", "xcore.xcascode4"]),
    ("RL", ["xsignal.xload", "xreplica.xload"]),
    ("followers", ["xsignal.xfollower", "xreplica.xfollower"]),
    ("follower sinks", ["xsignal.xsink", "xreplica.xsink"]),
    ("output filters", ["xsignal.xfilter", "xreplica.xfilter", "xsignal.xfilter_cap", "xreplica.xfilter_cap"]),
    ("input couplers", ["xinput.xcouple_p", "xinput.xcouple_n"]),
    ("input feeds and divider", ["xinput.xfeed_p", "xinput.xfeed_n", "xinput.xtop", "xinput.xbottom"]),
    ("MA", ["xbias.xma"]),
    ("MB", ["xbias.xmb"]),
    ("PMOS mirror", ["xbias.xmirror_a", "xbias.xmirror_b"]),
    ("PMOS mirror cascodes", ["xbias.xcascode_a", "xbias.xcascode_b"]),
    ("vr divider", [r"xbias\.xdivider_\w+"]),
    ("regulator pair", ["xbias.xregulator_p", "xbias.xregulator_n"]),
    ("regulator loads", ["xbias.xregulator_load_p", "xbias.xregulator_load_n"]),
    ("vr follower and shunt", ["xbias.xfollower", "xbias.xshunt"]),
    ("OTA pair", ["xota.xinput_p", "xota.xinput_n"]),
    ("OTA loads", ["xota.xload_p", "xota.xload_n"]),
    ("PTAT pair", ["xptat.xunit", "xptat.xwide"]),
    ("PTAT mirror", ["xptat.xmirror_unit", "xptat.xmirror_wide", "xptat.xmirror_out"]),
    ("PTAT resistor", [r"xptat\.xdegenerate\d*"]),
    ("cascode reference", ["xbias.xncas_source", "xbias.xncas_diode"]),
    ("tail line driver", [r"xbias\.xdriver_\w+"]),
]


# CIRCUIT
def subcircuits(text):
    # A cell's parameter defaults go in front of its body as a .param line
    bodies = {}
    for name, header, body in re.findall(r"^\.subckt (\w+)([^\n]*)\n(.*?)^\.ends", text, flags=re.M | re.S):
        defaults = " ".join(word for word in header.split() if "=" in word)
        bodies[name] = (f".param {defaults}\n" if defaults else "") + re.sub(r"\n\+", " ", body)
    return bodies


def parameters(body):
    values = {}
    for line in body.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                values[name] = float(eval(value.strip("{}"), {"__builtins__": {}}, dict(values)))
    return values


def kit_devices(bodies, cell="leesquare", prefix="", overrides=None):
    # (path, model, width, length) of every kit device below cell, in netlist order
    devices = []
    values = parameters(bodies[cell])
    values.update(overrides or {})
    for line in bodies[cell].splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        path = prefix + words[0]
        kit = [word for word in words if word.startswith("sky130_fd_pr__")]
        if kit:
            sizes = dict(re.findall(r"\b(w|l)=(\{[^}]*\}|\S+)", line))
            width, length = (float(eval(sizes[key].strip("{}"), {"__builtins__": {}}, values)) for key in ("w", "l"))
            devices.append((path, kit[0][len("sky130_fd_pr__"):], width, length))
        elif (cell_name := [word for word in words if "=" not in word][-1]) in bodies:
            instance = {name: float(eval(value.strip("{}"), {"__builtins__": {}}, values))
                        for name, value in (word.split("=", 1) for word in words if "=" in word)}
            devices += kit_devices(bodies, cell_name, path + ".", instance)
        else:
            raise ValueError(f"{cell}: {words[0]} is neither a kit device nor a known cell")
    return devices


def cell_devices(folder=os.path.join(ROOT, "cells")):
    text = "\n".join(open(path).read() for path in sorted(glob.glob(os.path.join(folder, "*.sp"))))
    return kit_devices(subcircuits(text))


def run_devices(steps):
    # The devices of the netlist that the reference run simulated
    runs = glob.glob(os.path.join(steps, "spec", "contributors", "*_step_index_0.0"))
    if not runs:
        raise ValueError(f"{steps}: no reference run")
    text = open(os.path.join(runs[0], "run.sp")).read() + open(os.path.join(runs[0], "cells.spice")).read()
    return kit_devices(subcircuits(text))


def step_lists(devices):
    # Control lines for sweeps/contributors.sp, in step order: transistors, resistors, capacitors
    names = {"transistors": [], "resistors": [], "capacitors": []}
    for path, model, _, _ in devices:
        if model in THRESHOLD:
            names["transistors"].append(f"m.xdut.{path}.msky130_fd_pr__{model}")
        elif model.startswith("res_"):
            names["resistors"].append(f"xdut.{path}")
        elif model.startswith("cap_"):
            names["capacitors"].append(f"xdut.{path}")
        else:
            raise ValueError(f"{path}: no mismatch known for {model}")
    lines = []
    for kind, words in names.items():
        lines.append(f"set {kind} = ( )")
        for first in range(0, len(words), 4):
            lines.append(f"set {kind} = ( ${kind} " + " ".join(words[first:first + 4]) + " )")
    return names["transistors"] + names["resistors"] + names["capacitors"], lines


# MISMATCH
def threshold_sigma(model, width, length):
    if model not in THRESHOLD:
        raise ValueError(f"no threshold mismatch for {model}")
    sigma = THRESHOLD[model]/math.sqrt(width*length)
    if model == "nfet_01v8":
        sigma *= (0.008*8/length + 0.992)*(0.035*7/width + 0.965)*(0.001*56/(width*length) + 0.999)
    if model == "nfet_03v3_nvt":
        sigma *= 1.37*(0.026*10/width + 0.974)
    return sigma


def resistor_sigma(width, length, body, head):
    # Relative sigma of the whole resistor, head and body drawn apart
    body_share = body/(body + head)
    return math.hypot(body_share*RESISTOR_BODY/math.sqrt(width*length), (1 - body_share)*RESISTOR_HEAD/math.sqrt(width))


def capacitor_sigma(width, length):
    return CAPACITOR/math.sqrt(width*length)


# RUNS
def figures(text):
    values = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.M):
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value} is not a number")
    return values


def read_steps(folder):
    # Per corner: the reference figures under None and, per stepped device path, its figures
    runs = {}
    for log in glob.glob(os.path.join(folder, "spec", "contributors", "*_step_index_*", "run.log")):
        corner, index = re.match(r"^(.+)_step_index_([\d.]+)$", os.path.basename(os.path.dirname(log))).groups()
        text = open(log).read()
        values = figures(text)
        if "fs_mv" not in values or "offset_pct" not in values:
            raise ValueError(f"{log}: no full scale or offset figure")
        stepped = re.findall(r"^stepped (\S+) by ", text, flags=re.M)
        if float(index) == 0:
            if stepped:
                raise ValueError(f"{log}: the reference run stepped {stepped[0]}")
            device = None
        elif len(stepped) != 1:
            raise ValueError(f"{log}: expected one stepped device")
        else:
            device = re.sub(r"^m\.xdut\.|^xdut\.", "", stepped[0])
            device = re.sub(r"\.msky130_fd_pr__\w+$", "", device)
        runs.setdefault(corner, {})[device] = values
    if not runs:
        raise ValueError(f"{folder}: no contributor runs")
    return runs


def read_samples(folder, bench="offset"):
    # Per corner: sigma of offset_pct and fs_mv over the mismatch samples
    samples = {}
    for log in glob.glob(os.path.join(folder, "spec", bench, "*_sample_*", "run.log")):
        corner = re.sub(r"_sample_\d+$", "", os.path.basename(os.path.dirname(log)))
        values = figures(open(log).read())
        if "fs_mv" not in values or "offset_pct" not in values:
            raise ValueError(f"{log}: no full scale or offset figure")
        samples.setdefault(corner, []).append(values)
    result = {}
    for corner, values in samples.items():
        if len(values) < 2:
            raise ValueError(f"{folder}: {corner} has fewer than two samples")
        result[corner] = {name: statistics.stdev(value[name] for value in values) for name in ("offset_pct", "fs_mv")}
        result[corner]["count"] = len(values)
    if not result:
        raise ValueError(f"{folder}: no mismatch samples of {bench}")
    return result


# TABLES
def group_of(path):
    for group, patterns in GROUPS:
        if any(re.fullmatch(pattern, path) for pattern in patterns):
            return group
    return path


def contributions(runs, devices, figure):
    # Per corner: rows of (group, [(sigma, unit, sensitivity)], contribution), largest first
    tables = {}
    for corner, corner_runs in runs.items():
        if None not in corner_runs:
            raise ValueError(f"{corner}: no reference run")
        reference = corner_runs[None][figure]
        missing = [path for path, _, _, _ in devices if path not in corner_runs]
        if missing:
            raise ValueError(f"{corner}: no run for {', '.join(missing)}")
        groups = {}
        for path, model, width, length in devices:
            values = corner_runs[path]
            if model.startswith("res_"):
                if "body_ohm" not in values or "head_ohm" not in values:
                    raise ValueError(f"{corner}: no resistance printed for {path}")
                sigma, unit = 100*resistor_sigma(width, length, values["body_ohm"], values["head_ohm"]), "%"
            elif model.startswith("cap_"):
                sigma, unit = 100*capacitor_sigma(width, length), "%"
            else:
                sigma, unit = 1e3*threshold_sigma(model, width, length), "mV"
            groups.setdefault(group_of(path), []).append((sigma, unit, values[figure] - reference))
        rows = [(group, items, math.sqrt(sum((sigma*sensitivity)**2 for sigma, _, sensitivity in items)))
                for group, items in groups.items()]
        tables[corner] = sorted(rows, key=lambda row: -row[2])
    return tables


def markdown(tables, samples, figure, unit, title, lead):
    lines = [f"# {title}", "", lead, ""]
    for corner in sorted(tables):
        rows = tables[corner]
        total = math.sqrt(sum(row[2]**2 for row in rows))
        shown = [row for row in rows if row[2] >= 0.01*total]
        rest = rows[len(shown):]
        lines += [f"## {corner}", "", f"| Group | sigma of each device | Sensitivity of each ({unit} per step) | Contribution ({unit}) |",
                  "|---|---|---|---|"]
        for group, items, contribution in shown:
            sigmas = ", ".join(f"{sigma:.3g} {step}" for sigma, step, _ in items)
            steps = ", ".join(f"{sensitivity:+.3g}/{step}" for _, step, sensitivity in items)
            lines.append(f"| {group} | {sigmas} | {steps} | {contribution:.3g} |")
        if rest:
            together = math.sqrt(sum(row[2]**2 for row in rest))
            lines.append(f"| {len(rest)} further groups, each under 1% of the total | | | {together:.3g} |")
        lines += ["", f"Root sum of squares: {total:.3g} {unit}."]
        measured = samples.get(corner)
        if measured:
            error = 100/math.sqrt(2*(measured["count"] - 1))
            lines.append(f"Sigma of the {measured['count']} mismatch samples: {measured[figure]:.3g} {unit} "
                         f"(a sample sigma of {measured['count']} has a standard error of about {error:.0f}%).")
        else:
            lines.append("No mismatch samples at this corner.")
        lines.append("")
    return "\n".join(lines)


def main(arguments):
    if arguments == ["devices"]:
        print("\n".join(step_lists(cell_devices())[1]))
        return
    if len(arguments) == 2 and arguments[0] == "indices":
        count = sum(len(re.findall(r"\S+", line.split("(", 1)[1])) - 2 for line in open(arguments[1]) if "$" in line)
        if count < 1:
            sys.exit(f"{arguments[1]}: no devices")
        print(",".join(str(index) for index in range(count + 1)))
        return
    if len(arguments) != 5 or arguments[0] != "tables":
        sys.exit("usage: contributors.py devices | indices DEVICES_INC | tables STEPS SAMPLES OFFSET_MD FULLSCALE_MD")
    steps, sample_folder, offset_path, fullscale_path = arguments[1:]
    devices = run_devices(steps)
    runs = read_steps(steps)
    samples = read_samples(sample_folder)
    lead = ("We step each device's threshold by 1 mV (delvto), or each resistor and capacitor by 1%, and read the change "
            "from one full-scale staircase. sigma is the kit's mismatch for the device's size, and a group's contribution is "
            "the root sum of squares of its devices' sensitivity times sigma. Generated by `make contributors` "
            "(scripts/contributors.py) from `signoff sim sweeps/contributors.toml contributors`, one nominal run a device at "
            "tt and ss_hot, and from the 30-sample run `signoff sim signoff/leesquare.toml offset --corner tt,ss_hot`, all on "
            "the schematic. Do not edit by hand.")
    with open(offset_path, "w") as output:
        output.write(markdown(contributions(runs, devices, "offset_pct"), samples, "offset_pct", "%",
                              "Offset contributors", lead + " Offset is in percent of each run's own full-scale output."))
    with open(fullscale_path, "w") as output:
        output.write(markdown(contributions(runs, devices, "fs_mv"), samples, "fs_mv", "mV",
                              "Full-scale contributors", lead + " Full scale is in mV at the pins."))


if __name__ == "__main__":
    main(sys.argv[1:])
