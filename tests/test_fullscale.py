import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BENCHES = os.path.join(ROOT, "benches")
SQUARER = os.path.join(ROOT, "tests", "cases", "square_law.sp")


def run_bench(tmp_path, bench, quartic):
    # DECK
    # The ideal squarer of tests/cases stands in for leesquare; its quartic sets the full scale.
    squarer = open(SQUARER).read().replace("4.2667*", f"{quartic}*")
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
