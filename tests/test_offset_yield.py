import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import offset_yield  # noqa: E402

EXTRACTED = "* lsq_core, extracted by Magic\n.subckt lsq_core gp gn\n.ends\n"


def write_run(root, corners, netlist=EXTRACTED):
    """A signoff run folder: one run.log and netlist a sample, and the offset row in values.csv."""
    rows = ["row,where,value,unit,netlist"]
    for corner, values in corners.items():
        for index, value in enumerate(values, start=70001):
            folder = root/"spec"/"offset"/f"{corner}_sample_{index}"
            folder.mkdir(parents=True)
            (folder/"run.log").write_text(f"fs_mv = 2.5e+02\noffset_pct = {value!r}\nNote: done\n")
            (folder/"run.sp").write_text(f"* offset\n.option seed={index} rshunt=1e12\n.end\n")
            (folder/"cells.spice").write_text(netlist)
        rows += [f'offset_3sigma,"{corner}, 3sigma of {len(values)} samples",{edge},%,layout' for edge in (-9, 9)]
    (root/"spec"/"values.csv").write_text("\n".join(rows) + "\n")
    return root


# STATISTICS
def test_known_mean_sigma_and_interval():
    # values 0.5 + (-3, -1, 1, 3): mean 0.5, sigma sqrt(20/3); chi-square(3) 2.5% and 97.5% points 0.2158, 9.348
    result = offset_yield.summary({1: -2.5, 2: -0.5, 3: 1.5, 4: 3.5})
    sigma = math.sqrt(20/3)
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(0.5)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["sigma_low"] == pytest.approx(sigma*math.sqrt(3/9.348), rel=1e-3)
    assert result["sigma_high"] == pytest.approx(sigma*math.sqrt(3/0.2158), rel=1e-3)
    assert result["minus"] == pytest.approx(0.5 - 3*sigma)
    assert result["plus"] == pytest.approx(0.5 + 3*sigma)


def test_negative_mean_keeps_its_sign():
    result = offset_yield.summary({1: -4.0, 2: -3.0, 3: -2.0})
    assert result["mean"] == pytest.approx(-3.0)
    assert result["minus"] == pytest.approx(-6.0)
    assert result["plus"] == pytest.approx(0.0)


@pytest.mark.parametrize("values", [[-7.5, 1.0, 6.25, 0.0], [6.25, 0.0, -7.5, 1.0]])
def test_extreme_samples_in_either_order(values):
    samples = dict(enumerate(values, start=1))
    result = offset_yield.summary(samples)
    assert result["lowest"] == (values.index(-7.5) + 1, -7.5)
    assert result["highest"] == (values.index(6.25) + 1, 6.25)


def test_too_few_samples_fail():
    with pytest.raises(ValueError):
        offset_yield.summary({1: 1.0, 2: 2.0})


# RUN FILES
def test_reads_every_sample_by_index(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.5, -2.0, 0.25]})
    assert offset_yield.sample_offsets(str(run), "ss_hot") == {70001: 1.5, 70002: -2.0, 70003: 0.25}
    assert offset_yield.row_count(str(run), "ss_hot") == 3
    assert offset_yield.netlist_source(str(run), "ss_hot") == "extracted core"


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]})
    with pytest.raises(ValueError):
        offset_yield.sample_offsets(str(run), "ff_hot")


def test_missing_log_fails(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]})
    os.remove(run/"spec"/"offset"/"ss_hot_sample_70002"/"run.log")
    with pytest.raises(ValueError):
        offset_yield.sample_offsets(str(run), "ss_hot")


@pytest.mark.parametrize("text", ["offset_pct = nan\n", "offset_pct = 1.0e\n", "offset: no full scale found\n",
                                  "offset_pct = 1.0\noffset_pct = 2.0\n"])
def test_garbled_log_fails(tmp_path, text):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]})
    (run/"spec"/"offset"/"ss_hot_sample_70003"/"run.log").write_text(text)
    with pytest.raises(ValueError):
        offset_yield.sample_offsets(str(run), "ss_hot")


def test_sample_run_with_another_seed_fails(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]})
    (run/"spec"/"offset"/"ss_hot_sample_70002"/"run.sp").write_text(".option seed=1 rshunt=1e12\n")
    with pytest.raises(ValueError):
        offset_yield.sample_offsets(str(run), "ss_hot")


def test_missing_values_fail(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]})
    os.remove(run/"spec"/"values.csv")
    with pytest.raises(ValueError):
        offset_yield.row_count(str(run), "ss_hot")


def test_schematic_run_is_named(tmp_path):
    run = write_run(tmp_path, {"ss_hot": [1.0, 2.0, 3.0]}, netlist=".subckt lsq_core gp gn\n.ends\n")
    assert offset_yield.netlist_source(str(run), "ss_hot") == "schematic"


# DOCUMENT
def arguments(run, out, corners="ss_hot,ff_hot"):
    return ["--run", str(run), "--corners", corners, "--seed", "7", "--command", "signoff sim x offset --seed 7",
            "--out", str(out)]


def test_document_per_corner(tmp_path):
    # ss_hot: mean 0, sigma 2, within 10% at 3 sigma; ff_hot: mean 6, sigma 2, mean + 3 sigma at 12%
    run = write_run(tmp_path/"run", {"ss_hot": [-2.0, 0.0, 2.0], "ff_hot": [4.0, 8.0, 6.0]})
    out = tmp_path/"offset_yield.md"
    offset_yield.main(arguments(run, out))
    text = out.read_text()
    assert "`signoff sim x offset --seed 7`" in text
    assert "extracted core" in text
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ss_hot") or line.startswith("| ff_hot")}
    assert rows["ss_hot"][:3] == ["3", "+0.00", "2.00"]
    assert rows["ss_hot"][4:6] == ["-6.00", "+6.00"]
    assert rows["ss_hot"][7] == "met"
    assert rows["ff_hot"][1:3] == ["+6.00", "2.00"]
    assert rows["ff_hot"][5] == "+12.00"
    assert rows["ff_hot"][7] == "missed"
    assert rows["ff_hot"][8:] == ["+4.00 (sample 70001)", "+8.00 (sample 70002)"]


def test_count_against_the_row_fails(tmp_path):
    run = write_run(tmp_path/"run", {"ss_hot": [-2.0, 0.0, 2.0], "ff_hot": [4.0, 8.0, 6.0]})
    text = (run/"spec"/"values.csv").read_text().replace("ff_hot, 3sigma of 3", "ff_hot, 3sigma of 4")
    (run/"spec"/"values.csv").write_text(text)
    with pytest.raises(ValueError):
        offset_yield.main(arguments(run, tmp_path/"offset_yield.md"))
