import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import placement_checks as checks  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CONTRIBUTORS = ROOT / "doc" / "offset_contributors.md"
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "swapped_finger.patch"
HAND_ROWS = ["placement_common_centroid.txt", "placement_side_by_side.txt", "placement_mirrored_pair.txt",
             "placement_unequal_fingers.txt", "placement_open_end.txt"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    cell, placement = checks.drawn_cell(SCRIPTS, tmp_path_factory.mktemp("placement"))
    return cell, placement


@pytest.fixture(scope="module")
def s():
    return checks.sensitivities(CONTRIBUTORS.read_text())


# DRAWN CORE
def test_gates_drawn_as_placed(drawn):
    cell, placement = drawn
    assert placement
    assert checks.gate_misses(checks.drawn_gates(cell), placement) == []


def test_every_device_drawn(drawn, s):
    _, placement = drawn
    devices = {finger["device"] for finger in placement} - {"dummy"}
    assert devices == set(s)
    assert devices == {device for members in checks.SETS for device in members}


def test_sets_share_centroid(drawn):
    _, placement = drawn
    assert checks.centroid_misses(placement, checks.SETS) == []


def test_weighted_moments_vanish(drawn, s):
    _, placement = drawn
    assert set(checks.rows(placement)) == {"tails", "replica", "cascodes", "squarer"}
    assert checks.moment_misses(placement, s) == []


def test_islands_end_in_dummies(drawn):
    cell, placement = drawn
    islands = checks.diffusion_islands(cell)
    assert islands
    assert checks.island_misses(placement, islands) == []


def test_orientation_balanced(drawn):
    _, placement = drawn
    assert checks.orientation_misses(placement) == []


# SENSITIVITIES
def test_sensitivities_read():
    s = checks.sensitivities(CONTRIBUTORS.read_text())
    assert len(s) == 16
    assert s["m1"] < 0 < s["m3"] and s["tail1"] < 0 < s["tail3"]


@pytest.mark.parametrize("name, message", [("placement_contributors_missing_group.md", "main cascodes"),
                                           ("placement_contributors_unread_cell.md", "cannot read")])
def test_sensitivities_gap_fails(name, message):
    with pytest.raises(ValueError, match=message):
        checks.sensitivities((CASES / name).read_text())


# KNOWN ANSWERS
@pytest.mark.parametrize("name", HAND_ROWS)
def test_hand_row(name):
    case = checks.hand_row((CASES / name).read_text())
    placement = case["placement"]
    centres = checks.centroids(placement)
    for device, x in case["centroids"].items():
        assert centres[device] == pytest.approx(x, abs=1e-9)
    assert checks.moments(placement, case["s"]) == pytest.approx(case["moments"], abs=1e-4)
    found = {kind for kind, misses in (("centroid", checks.centroid_misses(placement, case["sets"])),
                                       ("moments", checks.moment_misses(placement, case["s"])),
                                       ("islands", checks.island_misses(placement, case["islands"])),
                                       ("orientation", checks.orientation_misses(placement))) if misses}
    assert found == case["misses"]


# SWAPPED FINGER
def test_swapped_finger_fails(tmp_path):
    shutil.copytree(SCRIPTS, tmp_path / "scripts")
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(FAULT)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    cell, placement = checks.drawn_cell(tmp_path / "scripts", tmp_path)
    assert checks.gate_misses(checks.drawn_gates(cell), placement) == []
    misses = checks.centroid_misses(placement, checks.SETS)
    assert any(miss.startswith("set cascode1/cascode2") for miss in misses), misses
