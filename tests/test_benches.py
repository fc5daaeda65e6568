import math
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCHES = os.path.join(ROOT, "benches")
SQUARER = os.path.join(ROOT, "tests", "cases", "square_law.sp")


def run_bench(tmp_path, bench, quartic, network=None):
    # DECK
    # The ideal squarer of tests/cases stands in for leesquare; its quartic sets the full scale,
    # and network, when given, replaces the two coupling capacitors.
    squarer = open(SQUARER).read().replace("4.2667*", f"{quartic}*")
    if network:
        squarer = squarer.replace("cp inp gp 2p\ncn inn gn 2p\n", network)
    (tmp_path/"squarer.sp").write_text(squarer)
    deck = open(os.path.join(BENCHES, bench)).read()
    frontend = open(os.path.join(BENCHES, "frontend.inc")).read().replace(".include ../cells/leesquare.sp", ".include squarer.sp")
    (tmp_path/"frontend.inc").write_text(frontend)
    deck = deck.replace(".include frontend.inc", f".include {tmp_path/'frontend.inc'}")
    deck = re.sub(r"^\.include (\w+\.inc)$", lambda match: f".include {os.path.join(BENCHES, match.group(1))}",
                  deck, flags=re.M)
    title, body = deck.split("\n", 1)
    (tmp_path/"run.sp").write_text(f"{title}\n.param vdd=1.8\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))


@pytest.mark.parametrize("fullscale", [0.25, 0.2, 0.3])
def test_search_finds_known_full_scale(tmp_path, fullscale):
    # 1 - (3c/4K) A^2 = 0.9 with K = 2 gives c = 0.2667/A^2
    figures = run_bench(tmp_path, "fs.sp", 0.26667/fullscale**2)
    assert float(figures["fs_mv"]) == pytest.approx(1000*fullscale, rel=0.02)


def test_search_gives_no_figure_without_compression(tmp_path):
    assert "fs_mv" not in run_bench(tmp_path, "fs.sp", 0)


def test_search_gives_no_figure_without_conversion(tmp_path):
    dead = "rdead inp vss 1meg\nrdeadn inn vss 1meg\n"
    assert "fs_mv" not in run_bench(tmp_path, "fs.sp", 4.2667, dead)


# FLATNESS
# Buffered pins drive gn directly and gp through an RC with the squarer's 10 kohm to vcm, so
# the DC change goes as |1 + H|^2 and the conversion against 3.5 GHz is 40 log10 |1 + H| / |1 + H(3.5 GHz)|.
BUFFERS = "eplus buffered vcm inp vss 1\neminus gn vcm inn vss 1\n"
LOW_PASS = BUFFERS + "rlow buffered gp 1k\nclow gp vcm 31.83f\n"
HIGH_PASS = BUFFERS + "chigh buffered gp 31.83f\nrhigh gp vcm 1k\n"


def parallel(*impedances):
    return 1/sum(1/impedance for impedance in impedances)


def low_pass(frequency):
    shunt = parallel(10e3, 1/(2j*math.pi*frequency*31.83e-15))
    return shunt/(1e3 + shunt)


def high_pass(frequency):
    shunt = parallel(10e3, 1e3)
    return shunt/(shunt + 1/(2j*math.pi*frequency*31.83e-15))


def flatness(response):
    reference = abs(1 + response(3.5e9))
    return max(abs(40*math.log10(abs(1 + response(frequency))/reference))
               for frequency in (3.1e9, 4.0e9, 4.4e9, 4.8e9))


@pytest.mark.parametrize("network, response", [(LOW_PASS, low_pass), (HIGH_PASS, high_pass)])
def test_flat_finds_worst_either_end(tmp_path, network, response):
    expected = flatness(response)
    assert expected > 0.5
    assert float(run_bench(tmp_path, "flat.sp", 0, network)["flat_db"]) == pytest.approx(expected, abs=0.03)


def test_flat_gives_no_figure_without_conversion(tmp_path):
    figures = run_bench(tmp_path, "flat.sp", 0, "rdead inp gp 1meg\ncdead gp vss 1n\nrdeadn inn gn 1meg\ncdeadn gn vss 1n\n")
    assert not math.isfinite(float(figures.get("flat_db", "nan")))
