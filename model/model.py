import json
import math

import numpy as np

REFERENCE_FREQUENCY = 3.5e9
SEED = 1

# FULL-SCALE DEFINITION
# Full scale is where conversion falls this share under its small-signal value.
COMPRESSION = 0.1

KEYS = {
    "static": ("a", "linear", "b", "c", "limit"),
    "drive": ("frequency", "real", "imag"),
    "source": ("frequency", "real", "imag"),
    "output": ("frequency", "q"),
    "noise": ("bandwidth", "zero_input", "full_scale"),
    "transistors": ("frequency", "amplitude", "change", "full_scale"),
}
MISMATCH_KEYS = ("name", "sigma", "offset", "linear")
TABLES = ("drive", "source")
POSITIVE = {("static", "limit"), ("output", "frequency"), ("output", "q"), ("noise", "bandwidth"),
            ("transistors", "frequency"), ("transistors", "amplitude"), ("transistors", "full_scale")}
# null where the transistors' staircase never compressed 10%, so the circuit has no full scale
MAY_BE_NULL = {("transistors", "full_scale")}


# PARAMETERS
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    return float(value)


def exact_keys(group, names, where):
    if not isinstance(group, dict):
        raise ValueError(f"{where}: expected an object")
    missing = [name for name in names if name not in group]
    unknown = [name for name in group if name not in names]
    if missing:
        raise ValueError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{where}: unknown {', '.join(unknown)}")


def check_parameters(raw):
    exact_keys(raw, tuple(KEYS) + ("mismatch", "corner", "netlist"), "parameters")
    p = {}
    for name in ("corner", "netlist"):
        if not isinstance(raw[name], str) or not raw[name]:
            raise ValueError(f"{name}: expected a non-empty string")
        p[name] = raw[name]
    for group, names in KEYS.items():
        exact_keys(raw[group], names, group)
        if group in TABLES:
            columns = {}
            for name in names:
                column = raw[group][name]
                if not isinstance(column, list) or len(column) < 2:
                    raise ValueError(f"{group}.{name}: expected a list of two or more numbers")
                columns[name] = np.array([number(value, f"{group}.{name}[{k}]") for k, value in enumerate(column)])
            if len({len(column) for column in columns.values()}) != 1:
                raise ValueError(f"{group}: frequency, real and imag differ in length")
            if np.any(np.diff(columns["frequency"]) <= 0):
                raise ValueError(f"{group}.frequency: must rise")
            p[group] = {"frequency": columns["frequency"], "value": columns["real"] + 1j*columns["imag"]}
        else:
            p[group] = {name: None if raw[group][name] is None and (group, name) in MAY_BE_NULL
                        else number(raw[group][name], f"{group}.{name}") for name in names}
            for name in names:
                if (group, name) in POSITIVE and p[group][name] is not None and p[group][name] <= 0:
                    raise ValueError(f"{group}.{name}: must be positive")
    for name in ("zero_input", "full_scale"):
        if p["noise"][name] < 0:
            raise ValueError(f"noise.{name}: must not be negative")
    if not isinstance(raw["mismatch"], list):
        raise ValueError("mismatch: expected a list")
    p["mismatch"] = []
    for k, entry in enumerate(raw["mismatch"]):
        where = f"mismatch[{k}]"
        exact_keys(entry, MISMATCH_KEYS, where)
        if not isinstance(entry["name"], str):
            raise ValueError(f"{where}.name: expected a string")
        draw = {"name": entry["name"]}
        draw.update({name: number(entry[name], f"{where}.{name}") for name in MISMATCH_KEYS[1:]})
        if draw["sigma"] < 0:
            raise ValueError(f"{where}.sigma: must not be negative")
        p["mismatch"].append(draw)
    return p


def load_parameters(path):
    try:
        with open(path) as file:
            raw = json.load(file)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    try:
        return check_parameters(raw)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


# RESPONSES
def interpolate(table, frequency, name):
    grid = table["frequency"]
    f = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(f)) or np.any(f < grid[0]) or np.any(f > grid[-1]):
        raise ValueError(f"{name}: {frequency} Hz lies outside the table's {grid[0]:g} to {grid[-1]:g} Hz")
    magnitude = np.interp(f, grid, np.abs(table["value"]))
    phase = np.interp(f, grid, np.unwrap(np.angle(table["value"])))
    return magnitude*np.exp(1j*phase)


def drive(p, frequency):
    return interpolate(p["drive"], frequency, "drive")


def source(p, frequency):
    return interpolate(p["source"], frequency, "source")


def output_response(p, frequency):
    s = 2j*np.pi*np.asarray(frequency, dtype=float)
    w0 = 2*np.pi*p["output"]["frequency"]
    return 1/(1 + s/(w0*p["output"]["q"]) + (s/w0)**2)


# STATIC LAW
def transfer(p, u):
    static = p["static"]
    return static["a"] + static["linear"]*u + static["b"]*u**2 + static["c"]*u**4


# ONE TONE
def tone_change(p, amplitude, frequency):
    # The linear term and the carriers average out of the DC change
    gain = np.abs(drive(p, frequency))
    u = gain*np.asarray(amplitude, dtype=float)
    return p["static"]["b"]*u**2/2 + 3*p["static"]["c"]*u**4/8


def conversion(p, amplitude, frequency):
    return tone_change(p, amplitude, frequency)/np.asarray(amplitude, dtype=float)**2


def small_signal_conversion(p, frequency=REFERENCE_FREQUENCY):
    return p["static"]["b"]*float(abs(drive(p, frequency)))**2/2


def full_scale_drive(b, c, where):
    # Drive amplitude u where 3c u^4/8 = -COMPRESSION b u^2/2
    if b <= 0 or c >= 0:
        raise ValueError(f"{where}: b = {b:g} and c = {c:g} give no compression, so no full scale")
    return math.sqrt(-4*COMPRESSION*b/(3*c))


# BAND SHAPE
# Conversion at a frequency against the reference, in dB, as the flat bench reads it: pin-referred tones
# keep the reference's pin amplitude, source-referred tones keep the source that gives it there.
def shape_db(p, frequency, pin_amplitude):
    reference = float(tone_change(p, pin_amplitude, REFERENCE_FREQUENCY))
    source_amplitude = pin_amplitude/float(abs(source(p, REFERENCE_FREQUENCY)))
    changes = {"pins": float(tone_change(p, pin_amplitude, frequency)),
               "source": float(tone_change(p, source_amplitude*float(abs(source(p, frequency))), frequency))}
    if reference <= 0 or min(changes.values()) <= 0:
        raise ValueError(f"{p['corner']}: the model's tones at {frequency:g} Hz give no positive change")
    return {name: 20*math.log10(change/reference) for name, change in changes.items()}


def full_scale(p, frequency=REFERENCE_FREQUENCY):
    return full_scale_drive(p["static"]["b"], p["static"]["c"], p["corner"])/float(abs(drive(p, frequency)))


def full_scale_output(p):
    amplitude = full_scale(p)
    return (1 - COMPRESSION)*small_signal_conversion(p)*amplitude**2


def gain_error_pct(p):
    reference = p["transistors"]
    transistors = reference["change"]/reference["amplitude"]**2
    if transistors == 0:
        raise ValueError(f"{p['corner']}: the transistors' reference tone gave no change")
    model = conversion(p, reference["amplitude"], reference["frequency"])
    return float(100*abs(model - transistors)/abs(transistors))


def full_scale_error_pct(p):
    # Against the fs bench's full scale of the same circuit and corner
    if p["transistors"]["full_scale"] is None:
        raise ValueError(f"{p['corner']}: the transistors have no full scale, so the model has no full-scale error")
    return float(100*abs(full_scale(p)/p["transistors"]["full_scale"] - 1))


# TWO TONES
def two_tone_products(b, c, first, second):
    # Signed cosine amplitudes of the beat and twice the beat at the output of b u^2 + c u^4, for
    # u = first cos(w1 t) + second cos(w2 t); the low-frequency part of u^4 is 3/8 |z|^4 with
    # |z|^2 = first^2 + second^2 + 2 first second cos((w2 - w1) t).
    beat = b*first*second + 1.5*c*(first**2 + second**2)*first*second
    twice_beat = 0.75*c*first**2*second**2
    return beat, twice_beat


def whole_hertz(frequency):
    if frequency <= 0 or frequency != round(frequency):
        raise ValueError(f"{frequency} Hz: two-tone carriers must be positive whole hertz")
    return int(round(frequency))


def two_tone(p, fraction=0.8, first=4.0e9, second=4.1e9, amplitude=None):
    # PERIODIC GRID
    # One period of the carriers' common divisor holds whole periods of both carriers and the beat.
    low, high = sorted((whole_hertz(first), whole_hertz(second)))
    if low == high:
        raise ValueError("two-tone carriers must differ")
    base = math.gcd(low, high)
    highest = high//base
    points = 2**math.ceil(math.log2(8*highest + 2))
    if points > 2**20:
        raise ValueError(f"{first:g} and {second:g} Hz share too small a divisor ({base} Hz) for a periodic grid")
    time = np.arange(points)/(points*base)

    # TONES AT THE PINS
    if amplitude is None:
        amplitude = fraction*full_scale(p)/2
    amplitude = number(amplitude, "two-tone amplitude")
    drives = drive(p, np.array([first, second]))
    u = sum(np.real(gain*amplitude*np.exp(2j*np.pi*f*time)) for gain, f in zip(drives, (first, second)))

    # OUTPUT RESPONSE
    spectrum = np.fft.rfft(transfer(p, u))*output_response(p, np.arange(points//2 + 1)*base)
    beat_index = (high - low)//base
    beat = float(2*abs(spectrum[beat_index])/points)
    twice_beat = float(2*abs(spectrum[2*beat_index])/points)
    if beat <= 0 or twice_beat <= 0:
        raise ValueError(f"{p['corner']}: beat {beat:g} V or twice-beat {twice_beat:g} V is zero")
    return {"amplitude": amplitude, "beat": beat, "twice_beat": twice_beat,
            "spur_dbc": 20*math.log10(beat/twice_beat)}


# NOISE
def output_noise(p, amplitude):
    # Power between the two .noise points is linear in (A/FS)^2
    share = (np.asarray(amplitude, dtype=float)/full_scale(p))**2
    zero, full = p["noise"]["zero_input"]**2, p["noise"]["full_scale"]**2
    return np.sqrt(zero + (full - zero)*share)


def snr_db(p):
    # As the snr row: the gates held apart by the full-scale amplitude at DC, over the noise there
    noise = p["noise"]["full_scale"]
    if noise <= 0:
        raise ValueError(f"{p['corner']}: no output noise at full scale")
    signal = transfer(p, full_scale(p)) - transfer(p, 0.0)
    return 20*math.log10(abs(signal)/noise)


# MISMATCH
def draw_samples(p, count, seed):
    if not p["mismatch"]:
        raise ValueError(f"{p['corner']}: no mismatch entries to draw")
    generator = np.random.default_rng(seed)
    sigma = np.array([draw["sigma"] for draw in p["mismatch"]])
    draws = generator.normal(size=(count, len(sigma)))*sigma
    offset = np.array([draw["offset"] for draw in p["mismatch"]])
    linear = np.array([draw["linear"] for draw in p["mismatch"]])
    return {"a": p["static"]["a"] + draws @ offset, "linear": p["static"]["linear"] + draws @ linear}


def offset_samples(p, count, seed):
    return 100*draw_samples(p, count, seed)["a"]/full_scale_output(p)


# WORST CORNER
SENSES = {"min": min, "max": max, "abs": lambda values, key: max(values, key=lambda item: abs(key(item)))}


def worst(values, sense):
    # values maps a corner to its figure; sense is the row's kind of limit: "min" (the least is
    # worst), "max" (the greatest) or "abs" (the greatest magnitude).
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} is not min, max or abs")
    if not values:
        raise ValueError("no values to pick the worst of")
    for corner, value in values.items():
        number(value, corner)
    return SENSES[sense](values.items(), key=lambda item: item[1])
