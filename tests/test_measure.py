import math
import os
import random
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure


def grid(stop, step=5e-12):
    return np.arange(0, round(stop/step))*step


def write_trace(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


# TONE AMPLITUDE
def test_tone_amplitude_reads_known_sine():
    time = grid(20e-9)
    value = 0.3 + 0.02*np.cos(2*np.pi*100e6*time + 0.7) + 0.5*np.cos(2*np.pi*8.1e9*time)
    assert measure.tone_amplitude(time, value, 100e6, 0, 20e-9) == pytest.approx(0.02, rel=1e-6)


def test_tone_amplitude_refuses_partial_periods():
    time = grid(20e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2*np.pi*100e6*time), 130e6, 0, 20e-9)


# TWO-TONE SPUR
def test_spur_is_wanted_over_spur():
    time = grid(20e-9)
    value = 0.01*np.cos(2*np.pi*100e6*time) + 0.0001*np.cos(2*np.pi*200e6*time)
    assert measure.spur_dbc(time, value, 100e6, 0, 20e-9) == pytest.approx(40, abs=1e-6)


def test_spur_sign_follows_the_larger_tone():
    time = grid(20e-9)
    value = 0.001*np.cos(2*np.pi*100e6*time) + 0.1*np.cos(2*np.pi*200e6*time)
    assert measure.spur_dbc(time, value, 100e6, 0, 20e-9) == pytest.approx(-40, abs=1e-6)


def test_twotone_reads_last_twenty_nanoseconds(tmp_path):
    time = grid(25e-9)
    value = np.where(time < 5e-9, 1.0, 0.0) + 0.01*np.cos(2*np.pi*100e6*time) + 0.001*np.cos(2*np.pi*200e6*time)
    write_trace(tmp_path/"twotone.txt", time, value)
    assert measure.twotone(str(tmp_path))["spur_dbc"] == pytest.approx(20, abs=1e-6)


def test_twotone_fails_without_trace(tmp_path):
    with pytest.raises(OSError):
        measure.twotone(str(tmp_path))


def test_twotone_fails_on_garbled_trace(tmp_path):
    (tmp_path/"twotone.txt").write_text("0 0\nnot a number\n")
    with pytest.raises(ValueError):
        measure.twotone(str(tmp_path))


# ENVELOPE BANDWIDTH
def one_pole(spacings, corner):
    return [1/math.sqrt(1 + (spacing/corner)**2) for spacing in spacings]


def test_bandwidth_of_one_pole():
    spacings = [50e6, 400e6, 600e6, 800e6, 1000e6, 1200e6]
    assert measure.bandwidth(spacings, one_pole(spacings, 700e6)) == pytest.approx(700e6, rel=0.03)


def test_bandwidth_ignores_input_order():
    spacings = [50e6, 400e6, 600e6, 800e6, 1000e6, 1200e6]
    amplitudes = one_pole(spacings, 550e6)
    pairs = list(zip(spacings, amplitudes))
    for shuffled in (pairs[::-1], random.Random(3).sample(pairs, len(pairs))):
        assert measure.bandwidth(*zip(*shuffled)) == pytest.approx(measure.bandwidth(spacings, amplitudes))


def test_spur_fails_without_conversion():
    time = grid(20e-9)
    value = 1e-6*np.cos(2*np.pi*100e6*time) + 1e-8*np.cos(2*np.pi*200e6*time)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, value, 100e6, 0, 20e-9)


def test_bandwidth_fails_without_conversion():
    spacings = [50e6, 400e6, 1200e6]
    with pytest.raises(ValueError):
        measure.bandwidth(spacings, [1e-6*amplitude for amplitude in one_pole(spacings, 600e6)])


def test_bandwidth_fails_when_never_reached():
    spacings = [50e6, 400e6, 1200e6]
    with pytest.raises(ValueError):
        measure.bandwidth(spacings, one_pole(spacings, 5e9))


def test_envelope_reads_each_spacing(tmp_path):
    for spacing_mhz in (50, 400, 600, 800, 1000, 1200):
        spacing = spacing_mhz*1e6
        time = grid(2e-9 + measure.beat_window(spacing))
        amplitude = one_pole([spacing], 650e6)[0]
        write_trace(tmp_path/f"envelope_{spacing_mhz}.txt", time, 0.01*amplitude*np.cos(2*np.pi*spacing*time))
    assert measure.envelope(str(tmp_path))["bw_mhz"] == pytest.approx(650, rel=0.03)


def test_envelope_fails_without_traces(tmp_path):
    with pytest.raises(ValueError):
        measure.envelope(str(tmp_path))


def test_main_refuses_unknown_measure():
    with pytest.raises(SystemExit):
        measure.main(["loudness"])
