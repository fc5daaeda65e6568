import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, model  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# TONE STAIRCASE
LEVEL_TIME = 3.5e-9
GATES_PER_PIN = 0.95


def write_staircase(folder, law, levels, pins_levels=None, time_step=5e-12):
    # Tones at 3.5 GHz stepped every LEVEL_TIME, through a memoryless law, in wrdata's layout
    count = round(len(levels)*LEVEL_TIME/time_step)
    time = np.arange(count)*time_step
    level = np.minimum((time/LEVEL_TIME + 1e-9).astype(int), len(levels) - 1)
    carrier = np.sin(2*np.pi*3.5e9*time)
    gates = np.asarray(levels)[level]*carrier
    pins = gates/GATES_PER_PIN
    columns = [time, pins, time, gates, time, law(gates)]
    np.savetxt(folder/"staircase.txt", np.column_stack(columns))
    return np.asarray(levels if pins_levels is None else pins_levels)/GATES_PER_PIN


def quartic_law(b, c):
    return lambda u: 0.02 + 0.003*u + b*u**2 + c*u**4


LEVELS = [0.0] + [0.025*k for k in range(1, 15)]


def test_staircase_of_a_known_law(tmp_path):
    pin_levels = write_staircase(tmp_path, quartic_law(4.8, -13.5), LEVELS)
    gates, change = bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, pin_levels)
    assert gates == pytest.approx(LEVELS[1:], rel=1e-6)
    expected = 4.8*gates**2/2 + 3*(-13.5)*gates**4/8
    assert change == pytest.approx(expected, rel=1e-6)


def test_staircase_fit_gives_the_law(tmp_path):
    # 4.8 u^2 - 13.5 u^4 compresses 10% at u = 0.2177; the fit reaches the last level under 1.2 times that
    pin_levels = write_staircase(tmp_path, quartic_law(4.8, -13.5), LEVELS)
    gates, change = bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, pin_levels)
    fit = bench.fit_tone(gates, change, 0.25)
    assert fit["b"] == pytest.approx(4.8, rel=1e-6)
    assert fit["c"] == pytest.approx(-13.5, rel=1e-6)
    assert fit["limit"] == pytest.approx(0.25)
    assert math.sqrt(0.4*4.8/(3*13.5)) == pytest.approx(0.2177, abs=1e-4)


def test_staircase_fit_of_a_sextic_law_moves_to_its_own_range():
    # A sixth-order term bends the law; the fit's range follows its own full scale, not the first guess
    drive = np.array(LEVELS[1:])
    change = 4.8*drive**2/2 - 3*13.5*drive**4/8 - 5*200*drive**6/16
    narrow = bench.fit_tone(drive, change, 0.1)
    wide = bench.fit_tone(drive, change, 0.35)
    assert narrow == wide
    assert narrow["c"] < -13.5


def test_staircase_with_other_windows_fails(tmp_path):
    pin_levels = write_staircase(tmp_path, quartic_law(4.8, -13.5), LEVELS)
    with pytest.raises(ValueError, match="windows"):
        bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, np.roll(pin_levels, 1))
    with pytest.raises(ValueError, match="windows"):
        bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, 2*pin_levels)


def test_missing_or_garbled_staircase_fails(tmp_path):
    pin_levels = write_staircase(tmp_path, quartic_law(4.8, -13.5), LEVELS)
    with pytest.raises(OSError):
        bench.staircase_levels(str(tmp_path/"absent.txt"), LEVEL_TIME, pin_levels)
    with pytest.raises(ValueError, match="before the end"):
        bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, np.append(pin_levels, 0.5))
    data = np.loadtxt(tmp_path/"staircase.txt")
    np.savetxt(tmp_path/"short.txt", data[:, :4])
    with pytest.raises(ValueError, match="3 vectors"):
        bench.staircase_levels(str(tmp_path/"short.txt"), LEVEL_TIME, pin_levels)
    data[100, 5] = np.nan
    np.savetxt(tmp_path/"nan.txt", data)
    with pytest.raises(ValueError, match="finite"):
        bench.staircase_levels(str(tmp_path/"nan.txt"), LEVEL_TIME, pin_levels)
    write_staircase(tmp_path, quartic_law(4.8, -13.5), LEVELS, time_step=10e-12)
    with pytest.raises(ValueError, match="grid"):
        bench.staircase_levels(str(tmp_path/"staircase.txt"), LEVEL_TIME, pin_levels)


def test_staircase_fit_refuses_expanding_law():
    drive = np.array(LEVELS[1:])
    with pytest.raises(ValueError, match="no compression"):
        bench.fit_tone(drive, 4.8*drive**2/2 + 3*13.5*drive**4/8, 0.25)


def test_staircase_fit_widens_once_for_a_law_that_expands_first():
    # Expands over the first range (c = +5.1 there) and compresses over every level
    drive = np.array(LEVELS[1:])
    change = 4.8*drive**2/2 + 3*20*drive**4/8 - 5*300*drive**6/16
    fit = bench.fit_tone(drive, change, 0.25)
    assert fit["c"] == pytest.approx(-8.405, rel=1e-3)
    assert fit["limit"] == pytest.approx(0.35)


def test_staircase_fit_needs_four_levels():
    drive = np.array(LEVELS[1:])
    with pytest.raises(ValueError, match="levels"):
        bench.fit_tone(drive, 4.8*drive**2/2 - 3*13.5*drive**4/8, 0.09)


# OUTPUT FIT
def test_two_pole_fit_recovers_poles():
    frequency = np.logspace(6, 10, 81)
    s = 2j*np.pi*frequency
    w0 = 2*np.pi*1.1e9
    response = 1500/(1 + s/(w0*0.62) + (s/w0)**2)
    fit = bench.fit_two_pole(frequency, response)
    assert fit["frequency"] == pytest.approx(1.1e9, rel=1e-4)
    assert fit["q"] == pytest.approx(0.62, rel=1e-4)


# NETLIST GROUPS
def test_core_sides_from_schematic():
    text = open(os.path.join(CASES, "..", "..", "cells", "lsq_core.sp")).read()
    sides = bench.core_sides(text)
    assert [device for device, _, _ in sides["M1"]] == ["xm1"]
    assert sides["M3"][0][1:] == (195.5, 0.75)
    assert bench.side_sigma(sides["M1"]) > bench.side_sigma(sides["M3"])


def test_core_sides_missing_side_fails():
    text = open(os.path.join(CASES, "..", "..", "cells", "lsq_core.sp")).read()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xm2 "))
    with pytest.raises(ValueError):
        bench.core_sides(text)


# PRINTED FIGURES
def test_printed_needs_one_finite_value():
    assert bench.printed("rest = 1.5e-03\n", "rest") == 1.5e-3
    with pytest.raises(ValueError):
        bench.printed("rest = 1\nrest = 2\n", "rest")
    with pytest.raises(ValueError):
        bench.printed("other = 1\n", "rest")
    with pytest.raises(ValueError):
        bench.printed("rest = nan\n", "rest")


def test_short_node_file_fails(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("v(outp) = 4.8e-01\n")
    with pytest.raises(ValueError):
        bench.nodesets(str(path))


# BAND SHAPE
def band_case(drive):
    raw = json.load(open(os.path.join(CASES, "model_parameters.json")))
    raw["static"] = {"a": 0.0, "linear": 0.0, "b": 3.0, "c": 0.0, "limit": 0.3}
    raw["drive"] = {"frequency": [3.1e9, 3.5e9, 4.8e9], "real": list(drive), "imag": [0.0]*3}
    raw["source"] = {"frequency": [3.1e9, 3.5e9, 4.8e9], "real": [0.7, 0.6, 0.4], "imag": [0.0]*3}
    return model.check_parameters(raw)


def test_band_differences_of_a_matching_circuit_are_zero():
    # Square law: the transistors' changes as the model's own
    p = band_case([0.9, 0.8, 0.7])
    reference = 3.0*(0.8*0.125)**2/2
    changes = {("pins", 3.1e9): 3.0*(0.9*0.125)**2/2, ("source", 4.8e9): 3.0*(0.7*0.125*0.4/0.6)**2/2}
    differences = bench.band_differences(p, changes, reference)
    assert differences == pytest.approx({("pins", 3.1e9): 0.0, ("source", 4.8e9): 0.0}, abs=1e-12)


def test_band_differences_of_a_held_drive():
    # A model with no shape against transistors whose drive falls to 0.7/0.8 at 4.8 GHz
    p = band_case([0.8, 0.8, 0.8])
    reference = 3.0*(0.8*0.125)**2/2
    differences = bench.band_differences(p, {("pins", 4.8e9): 3.0*(0.7*0.125)**2/2}, reference)
    assert differences[("pins", 4.8e9)] == pytest.approx(-40*math.log10(0.7/0.8), rel=1e-12)


def test_band_differences_need_positive_changes():
    p = band_case([0.9, 0.8, 0.7])
    with pytest.raises(ValueError, match="no positive change"):
        bench.band_differences(p, {("pins", 3.1e9): -1e-3}, 0.02)
    with pytest.raises(ValueError, match="no positive change"):
        bench.band_differences(p, {("pins", 3.1e9): 1e-3}, 0.0)
