import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")


def run_deck(tmp_path, bench, standin, parameters, replace=None):
    # DECK
    # The stand-in of tests/cases goes in front of the bench's body, with its parameters set; replace
    # edits the stand-in (to drop a probed device).
    cells = open(os.path.join(CASES, standin)).read()
    for name, value in parameters.items():
        cells, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cells, count=1)
        assert count == 1, name
    if replace:
        assert replace[0] in cells
        cells = cells.replace(*replace)
    title, body = open(os.path.join(ROOT, "benches", bench)).read().split("\n", 1)
    body = body.replace(".include ../cells/leesquare.sp\n", "")
    (tmp_path/"run.sp").write_text(f"{title}\n.param vdd=1.8\n{cells}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M)), output


# STARTUP
# A first-order lag of tau behind a ramp that ends at t_end after a rise of length rise leaves an error
# of (tau/rise)(exp(rise/tau) - 1) exp(-(t - t_end + rise)/tau) at time t.
def lag_error_pct(tau, rise, ramp_end, time):
    return 100*(tau/rise)*math.expm1(rise/tau)*math.exp(-(time - ramp_end + rise)/tau)


# vref follows vdd (1.8 V over 10 us) up to 1.2 V at 6.67 us; the late reference rises over 14 to 15 us
PROMPT = dict(rise=1.2/1.8*10e-6, ramp_end=1.2/1.8*10e-6, time=12e-6)
LATE = dict(rise=1e-6, ramp_end=15e-6, time=17e-6)


def test_settle_is_lag_error_at_each_check(tmp_path):
    figures, _ = run_deck(tmp_path, "startup.sp", "startup_bias.sp", {})
    assert float(figures["settle_pct"]) == pytest.approx(lag_error_pct(2e-6, **PROMPT), rel=0.01)
    assert float(figures["settle_late_pct"]) == pytest.approx(lag_error_pct(2e-6, **LATE), rel=0.01)


@pytest.mark.parametrize("slow", ["sink_tau", "vr_tau", "ptat_tau"])
def test_settle_takes_slowest_of_three(tmp_path, slow):
    figures, _ = run_deck(tmp_path, "startup.sp", "startup_bias.sp",
                          {"sink_tau": "1u", "vr_tau": "1u", "ptat_tau": "1u", slow: "3u"})
    assert float(figures["settle_pct"]) == pytest.approx(lag_error_pct(3e-6, **PROMPT), rel=0.01)
    assert float(figures["settle_late_pct"]) == pytest.approx(lag_error_pct(3e-6, **LATE), rel=0.01)


def test_settling_elsewhere_fails_by_the_forty_microsecond_error(tmp_path):
    # 3% held off the .op: 2.5 x 3 = 7.5% outweighs the prompt check, the late check outweighs it
    figures, _ = run_deck(tmp_path, "startup.sp", "startup_bias.sp", {"elsewhere": "0.03"})
    prompt = 100 - 0.97*(100 - lag_error_pct(2e-6, **PROMPT))
    late = 100 - 0.97*(100 - lag_error_pct(2e-6, **LATE))
    assert prompt < 7.5 < late
    assert float(figures["settle_pct"]) == pytest.approx(7.5, rel=0.01)
    assert float(figures["settle_late_pct"]) == pytest.approx(late, rel=0.01)


def test_dead_ptat_operating_point_fails_both_cases(tmp_path):
    figures, output = run_deck(tmp_path, "startup.sp", "startup_bias.sp", {"ptat_current": "0.4u"})
    assert "dead PTAT cell" in output
    assert float(figures["settle_pct"]) == 100
    assert float(figures["settle_late_pct"]) == 100


def test_missing_ptat_device_is_an_error(tmp_path):
    _, output = run_deck(tmp_path, "startup.sp", "startup_bias.sp", {},
                         replace=("xwide drain gate vss vss sky130_fd_pr__nfet_01v8", "rwide drain gate 1k"))
    assert "Error" in output


# LOOP HEADROOM
def headroom(vds_and_overdrive):
    parameters = {}
    for device, (vds, overdrive) in vds_and_overdrive.items():
        parameters[f"{device}_vds"] = vds
        parameters[f"{device}_overdrive"] = overdrive
    return parameters


@pytest.mark.parametrize("order", [0, 1])
def test_headroom_is_vds_less_vdsat_worst_side(tmp_path, order):
    sides = [(0.4, 0.2), (0.3, 0.22)]
    cascodes = [(0.5, 0.1), (0.2, 0.15)]
    if order:
        sides.reverse()
        cascodes.reverse()
    figures, _ = run_deck(tmp_path, "loop.sp", "loop_bias.sp", headroom({
        "shunt": (0.08, 0.1), "ma": (0.35, 0.1), "mb": (0.25, 0.16),
        "mirror_a": sides[0], "mirror_b": sides[1], "cascode_a": cascodes[0], "cascode_b": cascodes[1]}))
    assert float(figures["shunt_margin_mv"]) == pytest.approx(-20, rel=1e-3)
    assert float(figures["ma_margin_mv"]) == pytest.approx(250, rel=1e-3)
    assert float(figures["mb_margin_mv"]) == pytest.approx(90, rel=1e-3)
    assert float(figures["mirror_margin_mv"]) == pytest.approx(80, rel=1e-3)
    assert float(figures["mirror_cascode_margin_mv"]) == pytest.approx(50, rel=1e-3)


def test_missing_shunt_is_an_error(tmp_path):
    _, output = run_deck(tmp_path, "loop.sp", "loop_bias.sp", {},
                         replace=("xshunt shunt_drain shunt_gate_set vss vss sky130_fd_pr__nfet_01v8_lvt",
                                  "rshunt shunt_drain shunt_gate_set 1k"))
    assert "no such device" in output


# KICK
# 0.7 mA for 1 ns into a line of R and C to a level settles, from the kick's start, after
# 1 ns + tau ln(peak/band), with peak = 0.7 mA R (1 - exp(-1 ns/tau)) and band 0.5% of the level.
def kick_settle_ns(tau, level=0.8, resistance=1e3):
    peak = 0.7e-3*resistance*(1 - math.exp(-1e-9/tau))
    return 1 + tau*1e9*math.log(peak/(0.005*level))


@pytest.mark.parametrize("tau", ["2n", "4n"])
def test_kick_settle_is_time_into_band_both_ways(tmp_path, tau):
    figures, _ = run_deck(tmp_path, "loop.sp", "loop_bias.sp", {"nbias_tau": tau})
    expected = kick_settle_ns(float(tau[:-1])*1e-9)
    assert float(figures["settle_kick_ns"]) == pytest.approx(expected, rel=0.02)
    assert float(figures["settle_kick_out_ns"]) == pytest.approx(expected, rel=0.02)
    assert float(figures["kick_peak_mv"]) == pytest.approx(700*(1 - math.exp(-1/float(tau[:-1]))), rel=0.02)


def test_unsettled_line_reads_a_thousand(tmp_path):
    figures, _ = run_deck(tmp_path, "loop.sp", "loop_bias.sp", {"nbias_tau": "30n"})
    assert float(figures["settle_kick_ns"]) == 1000
    assert float(figures["settle_kick_out_ns"]) == 1000


def test_kick_inside_band_is_an_error(tmp_path):
    # a line that never leaves the band shows a kick that did not arrive, so the figure is not made
    figures, output = run_deck(tmp_path, "loop.sp", "loop_bias.sp", {"nbias_level": "1000"})
    assert "settle_kick_ns" not in figures
    assert "settle_kick_out_ns" not in figures
