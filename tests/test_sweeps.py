import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sweeps


def test_reads_each_corner_and_temperature(tmp_path):
    path = tmp_path/"runs.txt"
    path.write_text("bias ss_res_high temp=-40.0: ib_ua=82.9, ptat_ua=0.9, vr_mv=85.5\n"
                    "row bias_feedback, met on the schematic\n"
                    "bias ff_res_low temp=85.0: ib_ua=43.0, ptat_ua=1.75, vr_mv=84.6\n")
    runs = sweeps.read_runs(path)
    assert runs == [("ss_res_high", -40.0, {"ib_ua": "82.9", "ptat_ua": "0.9", "vr_mv": "85.5"}),
                    ("ff_res_low", 85.0, {"ib_ua": "43.0", "ptat_ua": "1.75", "vr_mv": "84.6"})]
    assert "| ff_res_low | 85 | 1.75 | 84.6 |" in sweeps.table(runs, ["ptat_ua", "vr_mv"])


def test_fails_without_results(tmp_path):
    path = tmp_path/"runs.txt"
    path.write_text("SIGNOFF ERROR: the deck never ran\n")
    with pytest.raises(ValueError):
        sweeps.read_runs(path)


def test_fails_on_a_missing_figure():
    runs = [("tt", 27.0, {"fs_mv": "250.1"}), ("tt", 85.0, {"tail_margin_mv": "140"})]
    with pytest.raises(ValueError):
        sweeps.table(runs, ["fs_mv"])


def test_worst_tail_copy_is_furthest_from_21_either_way():
    runs = [("ss_res_high", -40.0, {"tail_ratio": "21.2"}), ("ff_res_low", 85.0, {"tail_ratio": "20.7"}),
            ("ff_res_high", 27.0, {"tail_ratio": "21.0"})]
    corner, temperature, ratio, deviation = sweeps.worst_tail_copy(runs)
    assert (corner, temperature, ratio) == ("ff_res_low", 85.0, 20.7)
    assert deviation == pytest.approx(100*(20.7/21 - 1))


def write_runs(tmp_path, ratio):
    bias = tmp_path/"bias.txt"
    bias.write_text(f"bias ss_res_high temp=27.0: ib_ua=111.3, ptat_ua=1.13, vr_mv=85.1, nbias_mv=797, tail_ua=1169, "
                    f"tail_ratio={ratio}, irth_pct=0.002\n")
    fullscale = tmp_path/"fs.txt"
    fullscale.write_text("fs tt temp=27.0: fs_mv=252.2, tail_margin_mv=95.9, sink_margin_mv=404\n")
    return bias, fullscale


def test_records_the_worst_tail_copy(tmp_path, capsys):
    sweeps.main(*write_runs(tmp_path, "20.9"))
    output = capsys.readouterr().out
    assert "| ss_res_high | 27 | 111.3 | 1.13 | 85.1 | 797 | 1169 | 20.9 | 0.002 |" in output
    assert "at ss_res_high, 27 C: 20.9, -0.48%" in output


def test_fails_on_a_tail_copy_over_two_percent(tmp_path, capsys):
    with pytest.raises(SystemExit) as failure:
        sweeps.main(*write_runs(tmp_path, "20.55"))
    assert "-2.14%" in str(failure.value)
    assert "| 20.55 |" in capsys.readouterr().out
