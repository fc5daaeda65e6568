import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
STANDIN = os.path.join(ROOT, "tests", "cases", "core_currents.sp")


def run_core(tmp_path, sum_current, ref_current):
    # DECK
    # The stand-in core of tests/cases sinks the given currents; 2IB is the bench's 110 uA, and the main
    # units' 2I_u is 21/11 of it, 210 uA, against which the replica's current counts 21/11 times.
    standin = open(STANDIN).read().replace(".param sum_current=100u ref_current=101.1u",
                                           f".param sum_current={sum_current} ref_current={ref_current}")
    title, body = open(os.path.join(ROOT, "benches", "core.sp")).read().split("\n", 1)
    (tmp_path/"run.sp").write_text(f"{title}\n.param vdd=1.8\n{standin}\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M))


@pytest.mark.parametrize("sum_current, ref_current", [("210u", "108.9u"), ("207.9u", "110u")])
def test_error_is_scaled_difference_over_two_unit_currents(tmp_path, sum_current, ref_current):
    figures = run_core(tmp_path, sum_current, ref_current)
    assert float(figures["standing_error_pct"]) == pytest.approx(1.0, rel=1e-3)


def test_dead_core_gives_no_figure(tmp_path):
    assert "standing_error_pct" not in run_core(tmp_path, "0", "0")


def test_missing_core_gives_no_figure(tmp_path):
    (tmp_path/"empty.sp").write_text("")
    title, body = open(os.path.join(ROOT, "benches", "core.sp")).read().split("\n", 1)
    (tmp_path/"run.sp").write_text(f"{title}\n.param vdd=1.8\n{body}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "standing_error_pct =" not in result.stdout
