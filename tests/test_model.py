import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from model import model

CASE = os.path.join(ROOT, "tests", "cases", "model_parameters.json")


def raw_case():
    with open(CASE) as file:
        return json.load(file)


def quartic(b, c, gain=0.8, output_frequency=1e18, q=0.7, mismatch=()):
    # Flat drive of the given gain; an output pole at 1e18 Hz is none
    raw = raw_case()
    raw["static"] = {"a": 0.0, "linear": 0.0, "b": b, "c": c, "limit": 0.3}
    frequency = raw["drive"]["frequency"]
    raw["drive"] = {"frequency": frequency, "real": [gain]*len(frequency), "imag": [0.0]*len(frequency)}
    raw["output"] = {"frequency": output_frequency, "q": q}
    raw["mismatch"] = list(mismatch)
    return model.check_parameters(raw)


def cosine_amplitude(time, value, frequency):
    return 2*np.mean(value*np.cos(2*np.pi*frequency*time))


# TWO-TONE PRODUCTS
def brute_products(b, c, first, second):
    # Carriers at 7 and 8 Hz: one second holds whole periods of everything up to 32 Hz
    time = np.arange(4096)/4096
    u = first*np.cos(2*np.pi*7*time) + second*np.cos(2*np.pi*8*time)
    y = b*u**2 + c*u**4
    return cosine_amplitude(time, y, 1), cosine_amplitude(time, y, 2)


CASES = [(3.0, -10.0, 0.12, 0.08), (4.8, -13.5, 0.1, 0.1), (2.0, 5.0, 0.05, 0.2)]


@pytest.mark.parametrize("b, c, first, second", CASES)
def test_products_match_brute_force(b, c, first, second):
    expected = brute_products(b, c, first, second)
    assert model.two_tone_products(b, c, first, second) == pytest.approx(expected, rel=1e-9)


def test_products_match_hand_formula_for_equal_tones():
    b, c, amplitude = 3.0, -10.0, 0.2
    beat, twice_beat = model.two_tone_products(b, c, amplitude/2, amplitude/2)
    assert beat == pytest.approx(b*amplitude**2/4 + 3*c*amplitude**4/16, rel=1e-12)
    assert abs(twice_beat) == pytest.approx(3*abs(c)*amplitude**4/64, rel=1e-12)


def wrong_quartic_beat(b, c, first, second):
    return b*first*second + 3*c*(first**2 + second**2)*first*second, 0.75*c*first**2*second**2


def wrong_sign(b, c, first, second):
    return model.two_tone_products(b, -c, first, second)


def wrong_twice_beat(b, c, first, second):
    return model.two_tone_products(b, c, first, second)[0], 1.5*c*first**2*second**2


@pytest.mark.parametrize("wrong", [wrong_quartic_beat, wrong_sign, wrong_twice_beat])
def test_brute_force_catches_a_wrong_formula(wrong):
    b, c, first, second = CASES[0]
    expected = np.array(brute_products(b, c, first, second))
    assert np.max(np.abs(np.array(wrong(b, c, first, second)) - expected)/np.abs(expected)) > 1e-3


# ONE TONE AND FULL SCALE
def test_tone_change_matches_time_average():
    p = quartic(3.0, -10.0, gain=0.8)
    amplitude = 0.2
    time = np.arange(4096)/4096
    u = 0.8*amplitude*np.cos(2*np.pi*5*time)
    expected = np.mean(model.transfer(p, u)) - model.transfer(p, 0.0)
    assert model.tone_change(p, amplitude, 3.5e9) == pytest.approx(expected, rel=1e-12)


def test_full_scale_of_known_quartic():
    # 3 u^2 - 10 u^4 compresses 10% at u = 0.2, which is 0.25 V at the pins through a drive of 0.8
    p = quartic(3.0, -10.0, gain=0.8)
    assert model.full_scale(p) == pytest.approx(0.25, rel=1e-12)
    assert model.small_signal_conversion(p) == pytest.approx(0.96, rel=1e-12)
    assert model.conversion(p, 0.25, 3.5e9) == pytest.approx(0.9*0.96, rel=1e-12)
    assert model.full_scale_output(p) == pytest.approx(0.9*0.96*0.0625, rel=1e-12)


@pytest.mark.parametrize("b, c", [(3.0, 0.0), (3.0, 1.0), (-3.0, -10.0)])
def test_full_scale_needs_compression(b, c):
    with pytest.raises(ValueError):
        model.full_scale(quartic(b, c))


# BAND SHAPE
def shaped(b, c, drive, source):
    # Drive and source magnitudes at 3.1, 3.5 and 4.8 GHz, with phases that must not count
    raw = copy.deepcopy(raw_case())
    raw["static"] = {"a": 0.01, "linear": 0.002, "b": b, "c": c, "limit": 0.3}
    frequency = [3.1e9, 3.5e9, 4.8e9]
    for name, magnitudes in (("drive", drive), ("source", source)):
        values = [magnitude*np.exp(0.3j*k) for k, magnitude in enumerate(magnitudes)]
        raw[name] = {"frequency": frequency, "real": [v.real for v in values], "imag": [v.imag for v in values]}
    return model.check_parameters(raw)


def test_shape_of_a_flat_chain_is_zero():
    p = shaped(3.0, -10.0, [0.8]*3, [0.6]*3)
    for frequency in (3.1e9, 4.8e9):
        assert model.shape_db(p, frequency, 0.125) == pytest.approx({"pins": 0.0, "source": 0.0}, abs=1e-12)


def test_shape_of_a_square_law_follows_drive_and_source():
    # c = 0: pin-referred conversion goes as the drive squared, source-referred as drive times source squared
    p = shaped(3.0, 0.0, [0.9, 0.8, 0.7], [0.7, 0.6, 0.4])
    assert model.shape_db(p, 3.1e9, 0.125) == pytest.approx(
        {"pins": 40*math.log10(0.9/0.8), "source": 40*math.log10(0.9*0.7/(0.8*0.6))}, rel=1e-12)
    assert model.shape_db(p, 4.8e9, 0.125) == pytest.approx(
        {"pins": 40*math.log10(0.7/0.8), "source": 40*math.log10(0.7*0.4/(0.8*0.6))}, rel=1e-12)


def test_shape_of_a_quartic_law_by_hand():
    # Source-referred at 4.8 GHz: the pins see 0.125*0.4/0.6 and the drive 0.7 of that
    p = shaped(3.0, -10.0, [0.9, 0.8, 0.7], [0.7, 0.6, 0.4])

    def change(u):
        return 3.0*u**2/2 - 3*10.0*u**4/8

    reference = change(0.8*0.125)
    assert model.shape_db(p, 4.8e9, 0.125) == pytest.approx(
        {"pins": 20*math.log10(change(0.7*0.125)/reference),
         "source": 20*math.log10(change(0.7*0.125*0.4/0.6)/reference)}, rel=1e-12)


def test_shape_without_conversion_fails():
    with pytest.raises(ValueError, match="no positive change"):
        model.shape_db(shaped(-3.0, -10.0, [0.8]*3, [0.6]*3), 3.1e9, 0.125)


# TWO TONES IN TIME
def test_spur_of_pure_quartic_at_80_percent():
    # DR-10: 20 log10(0.14976/0.00256) whatever b and c
    for b, c in [(3.0, -10.0), (4.8, -13.5)]:
        result = model.two_tone(quartic(b, c))
        assert result["spur_dbc"] == pytest.approx(20*math.log10(0.14976/0.00256), abs=0.01)


def test_two_tone_matches_products_through_output_response():
    p = quartic(4.8, -13.5, gain=0.86, output_frequency=1.1e9, q=0.62)
    result = model.two_tone(p, fraction=0.8)
    tone = 0.86*0.8*model.full_scale(p)/2
    beat, twice_beat = model.two_tone_products(4.8, -13.5, tone, tone)
    beat *= abs(model.output_response(p, 100e6))
    twice_beat *= abs(model.output_response(p, 200e6))
    assert 20*math.log10(result["beat"]/abs(beat)) == pytest.approx(0, abs=0.01)
    assert 20*math.log10(result["twice_beat"]/abs(twice_beat)) == pytest.approx(0, abs=0.01)


def test_two_tone_refuses_fractional_carriers():
    with pytest.raises(ValueError):
        model.two_tone(quartic(3.0, -10.0), first=4.0e9 + 0.5)


# RESPONSES
def test_drive_interpolates_magnitude_and_unwrapped_phase():
    raw = raw_case()
    first, second = 1.0*np.exp(3.0j), 0.5*np.exp(-3.0j)
    raw["drive"] = {"frequency": [3e9, 4e9], "real": [first.real, second.real], "imag": [first.imag, second.imag]}
    p = model.check_parameters(raw)
    middle = model.drive(p, 3.5e9)
    assert abs(middle) == pytest.approx(0.75, rel=1e-12)
    assert np.angle(middle) % (2*np.pi) == pytest.approx(math.pi, rel=1e-9)


@pytest.mark.parametrize("frequency", [9e7, 1.01e10])
def test_drive_refuses_frequency_outside_table(frequency):
    p = model.load_parameters(CASE)
    with pytest.raises(ValueError):
        model.drive(p, frequency)


def test_output_response_of_two_poles():
    p = quartic(3.0, -10.0, output_frequency=1e9, q=0.5)
    assert model.output_response(p, 0.0) == pytest.approx(1.0)
    # At f0 the response is -j q
    assert model.output_response(p, 1e9) == pytest.approx(-0.5j, rel=1e-12)


# WORST CORNER
@pytest.mark.parametrize("sense, values, expected", [
    ("min", {"tt": 31.2, "ss_hot": 30.4}, ("ss_hot", 30.4)),
    ("max", {"tt": 2.1, "ff_hot": 7.9}, ("ff_hot", 7.9)),
    ("abs", {"tt": -2.5, "ss_cold": 1.0}, ("tt", -2.5)),
])
def test_worst_in_both_orders(sense, values, expected):
    assert model.worst(values, sense) == expected
    assert model.worst(dict(reversed(list(values.items()))), sense) == expected


@pytest.mark.parametrize("values, sense", [({"tt": float("nan"), "ss_hot": 1.0}, "min"), ({}, "max"),
                                           ({"tt": 1.0}, "least"), ({"tt": "30"}, "min")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(ValueError):
        model.worst(values, sense)


# PARAMETER FILE
def test_loads_case():
    p = model.load_parameters(CASE)
    assert p["corner"] == "tt"
    assert model.drive(p, 3.5e9) == pytest.approx(0.86 - 0.11j)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        model.load_parameters(tmp_path/"parameters.json")


def test_bad_json_fails(tmp_path):
    path = tmp_path/"parameters.json"
    path.write_text(open(CASE).read()[:-20])
    with pytest.raises(ValueError, match="not JSON"):
        model.load_parameters(path)


def drop_key(raw):
    del raw["static"]["c"]


def text_value(raw):
    raw["noise"]["full_scale"] = "1.6e-4"


def boolean_value(raw):
    raw["output"]["q"] = True


def infinite_value(raw):
    raw["static"]["b"] = float("inf")


def short_column(raw):
    raw["drive"]["imag"].pop()


def falling_frequency(raw):
    raw["source"]["frequency"][2], raw["source"]["frequency"][3] = 3.5e9, 3.1e9


def unknown_key(raw):
    raw["static"]["d"] = 1.0


def mismatch_without_sigma(raw):
    del raw["mismatch"][0]["sigma"]


def empty_corner(raw):
    raw["corner"] = ""


def no_transistor_full_scale(raw):
    del raw["transistors"]["full_scale"]


def negative_transistor_full_scale(raw):
    raw["transistors"]["full_scale"] = -0.245


def test_transistors_without_full_scale_load_but_give_no_error(tmp_path):
    raw = raw_case()
    raw["transistors"]["full_scale"] = None
    path = tmp_path/"parameters.json"
    path.write_text(json.dumps(raw))
    p = model.load_parameters(str(path))
    assert p["transistors"]["full_scale"] is None
    with pytest.raises(ValueError, match="no full scale"):
        model.full_scale_error_pct(p)


@pytest.mark.parametrize("garble", [drop_key, text_value, boolean_value, infinite_value, short_column,
                                    falling_frequency, unknown_key, mismatch_without_sigma, empty_corner,
                                    no_transistor_full_scale, negative_transistor_full_scale])
def test_garbled_file_fails(tmp_path, garble):
    raw = raw_case()
    garble(raw)
    path = tmp_path/"parameters.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ValueError):
        model.load_parameters(path)


def test_nan_in_file_fails(tmp_path):
    path = tmp_path/"parameters.json"
    path.write_text(open(CASE).read().replace('"zero_input": 1.2e-4', '"zero_input": NaN'))
    with pytest.raises(ValueError, match="not finite"):
        model.load_parameters(path)


# MISMATCH
def test_offset_sigma_from_one_draw():
    draw = {"name": "M1", "sigma": 1e-3, "offset": -0.95, "linear": 5.0}
    p = quartic(3.0, -10.0, gain=0.8, mismatch=[draw])
    samples = model.offset_samples(p, 1000, seed=model.SEED)
    expected = 1e-3*0.95/(0.9*0.96*0.0625)*100
    assert np.std(samples) == pytest.approx(expected, rel=0.05)
    normal = np.random.default_rng(model.SEED).normal(size=(1000, 1))[:, 0]
    assert samples == pytest.approx(-normal*expected, rel=1e-12)
    assert np.array_equal(samples, model.offset_samples(p, 1000, seed=model.SEED))
    assert not np.array_equal(samples, model.offset_samples(p, 1000, seed=model.SEED + 1))


def test_linear_term_follows_the_same_draws():
    draw = {"name": "M1", "sigma": 1e-3, "offset": -0.95, "linear": 5.0}
    p = quartic(3.0, -10.0, mismatch=[draw])
    samples = model.draw_samples(p, 100, seed=7)
    assert samples["linear"] == pytest.approx(samples["a"]*5.0/-0.95, rel=1e-12)


def test_offset_without_mismatch_fails():
    with pytest.raises(ValueError):
        model.offset_samples(quartic(3.0, -10.0), 10, seed=1)


# GAIN AGAINST TRANSISTORS
def test_gain_error_on_hand_case():
    # K = 4(0.5)^2/2 + 3(-1)(0.5)^4(0.2)^2/8 = 0.4990625 against 0.02/0.2^2 = 0.5
    p = quartic(4.0, -1.0, gain=0.5)
    p["transistors"] = {"frequency": 3.5e9, "amplitude": 0.2, "change": 0.02, "full_scale": 0.25}
    assert model.gain_error_pct(p) == pytest.approx(0.1875, rel=1e-9)


@pytest.mark.parametrize("transistors, expected", [(0.24, 100*(0.25/0.24 - 1)), (0.26, 100*(1 - 0.25/0.26))])
def test_full_scale_error_on_hand_case(transistors, expected):
    # The model's full scale is 0.25 V (test_full_scale_of_known_quartic); the error is absolute
    p = quartic(3.0, -10.0, gain=0.8)
    p["transistors"]["full_scale"] = transistors
    assert model.full_scale_error_pct(p) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(4.1667 if transistors < 0.25 else 3.8462, abs=1e-4)


def test_gain_error_needs_a_transistor_change():
    p = quartic(4.0, -1.0, gain=0.5)
    p["transistors"] = {"frequency": 3.5e9, "amplitude": 0.2, "change": 0.0, "full_scale": 0.25}
    with pytest.raises(ValueError):
        model.gain_error_pct(p)


# NOISE
def test_noise_interpolates_power():
    p = quartic(3.0, -10.0, gain=0.8)
    p["noise"] = {"bandwidth": 5e8, "zero_input": 1e-4, "full_scale": 2e-4}
    assert model.output_noise(p, 0.0) == pytest.approx(1e-4)
    assert model.output_noise(p, 0.25) == pytest.approx(2e-4)
    assert model.output_noise(p, 0.25/math.sqrt(2)) == pytest.approx(math.sqrt(2.5e-8))
    # full scale 0.25 V at the pins held as a DC split: 3 x 0.25^2 - 10 x 0.25^4
    assert model.snr_db(p) == pytest.approx(20*math.log10(0.1484375/2e-4))
