import re
import sys

SEGMENTS = 3
DEVICES = ("xm1", "xm2", "xm3", "xm4")
# Stacked gates share an uncontacted diffusion strip of the least poly spacing
STRIP = 0.21

DEVICE = re.compile(r"^(x\w+) (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$")


def parameters(text):
    return dict(item.split("=") for item in text.split("$")[0].split())


def segment(line):
    name, drain, gate, source, body, model, rest = DEVICE.match(line).groups()
    values = parameters(rest)
    width, length, fingers = float(values["w"]), float(values["l"]), int(values["nf"])
    inner_area = f"{width*STRIP:.4g}"
    inner_perimeter = f"{2*STRIP*fingers:.4g}"
    nodes = [drain] + [f"{name}_channel{k}" for k in range(1, SEGMENTS)] + [source]
    lines = []
    for k in range(SEGMENTS):
        drain_area, drain_perimeter = (values["ad"], values["pd"]) if k == 0 else (inner_area, inner_perimeter)
        source_area, source_perimeter = (values["as"], values["ps"]) if k == SEGMENTS - 1 else (inner_area, inner_perimeter)
        lines.append(f"{name}_{k} {nodes[k]} {gate} {nodes[k + 1]} {body} {model} w={values['w']} l={length/SEGMENTS:.4g} "
                     f"nf={fingers} ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}")
    return lines


def main(source_path):
    found = set()
    for line in open(source_path).read().splitlines():
        name = line.split(" ", 1)[0]
        if name in DEVICES:
            found.add(name)
            print("\n".join(segment(line)))
        else:
            print(line)
    if found != set(DEVICES):
        sys.exit(f"segment_core.py: {sorted(set(DEVICES) - found)} not found in {source_path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: segment_core.py CORE_NETLIST")
    main(sys.argv[1])
