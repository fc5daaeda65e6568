import glob
import math
import os
import sys

import numpy as np


def read_trace(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise ValueError(f"{path}: expected two columns of time and value")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time must rise and values must be finite")
    return time, value


def tone_amplitude(time, value, frequency, start, stop):
    # WINDOW
    step = time[1] - time[0]
    select = (time >= start - step/2) & (time < stop - step/2)
    if np.count_nonzero(select) < 16:
        raise ValueError("window holds too few points")
    if not np.allclose(np.diff(time[select]), step, rtol=1e-3):
        raise ValueError("window is not on a uniform time grid")
    periods = frequency*(stop - start)
    if abs(periods - round(periods)) > 1e-3:
        raise ValueError(f"window holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")

    # SINGLE-BIN DFT
    phase = 2*np.pi*frequency*time[select]
    return 2*abs(np.mean(value[select]*np.exp(-1j*phase)))


# A circuit that does not convert must not pass, so a wanted tone under this gives no figure.
LEAST_TONE = 1e-4


def spur_dbc(time, value, beat, start, stop):
    wanted = tone_amplitude(time, value, beat, start, stop)
    spur = tone_amplitude(time, value, 2*beat, start, stop)
    if wanted < LEAST_TONE or spur <= 0:
        raise ValueError(f"wanted tone {wanted:.3g} V or spur {spur:.3g} V too small to measure")
    return 20*math.log10(wanted/spur)


def beat_window(spacing):
    # Whole beat periods, at least 10 ns
    return math.ceil(spacing*10e-9 - 1e-6)/spacing


def bandwidth(spacings, amplitudes, drop_db=3.0):
    order = np.argsort(spacings)
    spacing = np.asarray(spacings, dtype=float)[order]
    amplitude = np.asarray(amplitudes, dtype=float)[order]
    if amplitude[0] < LEAST_TONE:
        raise ValueError(f"beat of {amplitude[0]:.3g} V at the least spacing is too small to measure")
    level = 20*np.log10(amplitude/amplitude[0])
    for k in range(1, len(spacing)):
        if level[k] <= -drop_db:
            low, high = math.log10(spacing[k - 1]), math.log10(spacing[k])
            share = (-drop_db - level[k - 1])/(level[k] - level[k - 1])
            return 10**(low + share*(high - low))
    raise ValueError(f"response never fell {drop_db} dB up to {spacing[-1]:g} Hz")


def twotone(folder):
    time, value = read_trace(os.path.join(folder, "twotone.txt"))
    stop = time[-1] + (time[1] - time[0])
    return {"spur_dbc": spur_dbc(time, value, 100e6, stop - 20e-9, stop)}


def envelope_response(folder):
    # Beat amplitude against tone spacing, in rising spacing
    spacings, amplitudes = [], []
    for path in glob.glob(os.path.join(folder, "envelope_*.txt")):
        spacing = float(os.path.basename(path)[len("envelope_"):-len(".txt")])*1e6
        time, value = read_trace(path)
        stop = time[-1] + (time[1] - time[0])
        spacings.append(spacing)
        amplitudes.append(tone_amplitude(time, value, spacing, stop - beat_window(spacing), stop))
    if len(spacings) < 3:
        raise ValueError(f"{folder}: fewer than three envelope traces")
    order = np.argsort(spacings)
    return np.array(spacings)[order], np.array(amplitudes)[order]


def envelope(folder):
    return {"bw_mhz": bandwidth(*envelope_response(folder))/1e6}


def main(arguments):
    measures = {"twotone": twotone, "envelope": envelope}
    if len(arguments) != 1 or arguments[0] not in measures:
        sys.exit("usage: measure.py twotone|envelope (reads $SIGNOFF_DIR)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name, figure in measures[arguments[0]](folder).items():
        print(f"{name} = {figure:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
