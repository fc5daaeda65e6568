import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# STATIC FIT
def test_static_fit_recovers_quartic():
    split = np.linspace(-0.4, 0.4, 161)
    output = 0.01 + 0.002*split + 4.8*split**2 - 13.5*split**4
    fit = bench.fit_static(split, output, 0.25)
    assert fit["b"] == pytest.approx(4.8, rel=1e-6)
    assert fit["c"] == pytest.approx(-13.5, rel=1e-6)
    assert fit["linear"] == pytest.approx(0.002, rel=1e-6)
    assert fit["limit"] == pytest.approx(math.sqrt(0.4*4.8/(3*13.5)), rel=1e-9)


def test_static_fit_refuses_expanding_law():
    split = np.linspace(-0.4, 0.4, 161)
    with pytest.raises(ValueError):
        bench.fit_static(split, 4.8*split**2 + 13.5*split**4, 0.25)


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
    assert sides["M3"][0][1:] == (172.0, 0.63)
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
