import math
import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")


def make_run(folder, bench="fs", label="tt", log="run.log", cells="* lsq_core, extracted by Magic\n.subckt lsq_core\n"):
    spec = folder/"spec"
    run = spec/bench/label
    run.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "values.csv"), spec/"values.csv")
    if log:
        shutil.copy(os.path.join(CASES, log), run/"run.log")
    if cells is not None:
        (run/"cells.spice").write_text(cells)
    return run


# PRINTED FIGURES
def test_reads_printed_figures_and_skips_vector_tables():
    figures = datasheet.printed_figures(os.path.join(CASES, "run.log"))
    assert figures["fs_mv"] == pytest.approx(251.866)
    assert figures["k_gain"] == pytest.approx(1.7997)
    assert "change" not in figures and "0" not in figures


def test_missing_figure_fails(tmp_path):
    make_run(tmp_path)
    assert datasheet.figure(str(tmp_path), "fs", "tt", "k_gain") == pytest.approx(1.7997)
    with pytest.raises(ValueError, match="no figure idd_ma"):
        datasheet.figure(str(tmp_path), "fs", "tt", "idd_ma")


def test_missing_run_or_log_fails(tmp_path):
    make_run(tmp_path, log=None)
    with pytest.raises(ValueError, match="no log"):
        datasheet.figure(str(tmp_path), "fs", "tt", "fs_mv")
    with pytest.raises(ValueError, match="no run of fs at ff_hot"):
        datasheet.figure(str(tmp_path), "fs", "ff_hot", "fs_mv")


def test_non_finite_figure_fails(tmp_path):
    run = make_run(tmp_path)
    (run/"run.log").write_text("fs_mv = nan\n")
    with pytest.raises(ValueError):
        datasheet.figure(str(tmp_path), "fs", "tt", "fs_mv")


# VALUES
def test_row_value_needs_exactly_one_value(tmp_path):
    make_run(tmp_path)
    values = datasheet.read_values(str(tmp_path))
    assert datasheet.row_value(values, "fs_range", "ss_hot") == pytest.approx(242.93)
    with pytest.raises(ValueError):
        datasheet.row_value(values, "fs_range", "ff_hot")
    with pytest.raises(ValueError):
        datasheet.row_value(values, "offset_3sigma", "tt, 3sigma of 30 samples")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ValueError, match="no values"):
        datasheet.read_values(str(tmp_path))
    (tmp_path/"spec").mkdir()
    (tmp_path/"spec"/"values.csv").write_text("row,where,value\nfs_range,tt,250\n")
    with pytest.raises(ValueError, match="unexpected columns"):
        datasheet.read_values(str(tmp_path))
    (tmp_path/"spec"/"values.csv").write_text("row,where,value,unit,netlist\nfs_range,tt,none,mV,schematic\n")
    with pytest.raises(ValueError, match="no number"):
        datasheet.read_values(str(tmp_path))


def test_offset_statistic_in_either_order(tmp_path):
    make_run(tmp_path)
    values = datasheet.read_values(str(tmp_path))
    typical = datasheet.offset_statistic(values, "tt")
    assert (typical["low"], typical["high"], typical["count"]) == (-8.0, 10.0, 30)
    assert typical["mean"] == pytest.approx(1.0) and typical["sigma"] == pytest.approx(3.0)
    hot = datasheet.offset_statistic(values, "ss_hot")
    assert (hot["low"], hot["high"], hot["mean"]) == (-9.0, 9.0, 0.0)
    with pytest.raises(ValueError):
        datasheet.offset_statistic(values, "ff_hot")


def test_sample_count_must_match_the_row(tmp_path):
    for sample in (1, 2):
        make_run(tmp_path, bench="offset", label=f"tt_sample_{sample}")
    samples = datasheet.sample_figures(str(tmp_path), "tt", ["offset_pct", "fs_mv"], 2)
    assert samples[0] == {"offset_pct": pytest.approx(-1.072946754), "fs_mv": pytest.approx(251.866)}
    with pytest.raises(ValueError, match="2 samples"):
        datasheet.sample_figures(str(tmp_path), "tt", ["offset_pct"], 30)
    with pytest.raises(ValueError, match="no zero_mv"):
        datasheet.sample_figures(str(tmp_path), "tt", ["zero_mv"], 2)


def test_netlist_source(tmp_path):
    make_run(tmp_path/"drawn")
    assert datasheet.netlist_source(str(tmp_path/"drawn"), "fs", "tt") == "extracted core"
    make_run(tmp_path/"plain", cells=".subckt lsq_core gp gn\n")
    assert datasheet.netlist_source(str(tmp_path/"plain"), "fs", "tt") == "schematic"
    make_run(tmp_path/"none", cells=None)
    with pytest.raises(ValueError, match="no netlist"):
        datasheet.netlist_source(str(tmp_path/"none"), "fs", "tt")


# TRACES
def test_levels_of_a_square_law():
    amplitude, change = datasheet.read_levels(os.path.join(CASES, "fullscale_levels.txt"))
    assert len(amplitude) == 6
    assert change[1:]/amplitude[1:]**2 == pytest.approx(1.8)


def test_garbled_levels_fail(tmp_path):
    path = tmp_path/"levels.txt"
    path.write_text("0.03\n0.06\n0.09\n0.12\n0.15\n")
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_levels(str(path))
    path.write_text("".join(f"{amplitude} 0.001\n" for amplitude in (0.03, 0.06, 0.05, 0.12, 0.15)))
    with pytest.raises(ValueError, match="rise"):
        datasheet.read_levels(str(path))
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_levels(str(tmp_path/"absent.txt"))


def test_tones_and_their_frequencies(tmp_path):
    tones = datasheet.read_tones(os.path.join(CASES, "flat_tones.txt"))
    assert tones["frequency"] == pytest.approx([3.1e9, 3.5e9, 4.8e9])
    assert tones["source_change"][2] == pytest.approx(0.0225)
    assert tones["input_cap"][0] == pytest.approx(390e-15)
    lines = open(os.path.join(CASES, "flat_tones.txt")).read().splitlines()
    (tmp_path/"tones.txt").write_text("\n".join(lines[:1] + [lines[1].replace("3.5000000000e+09  7.5", "3.6000000000e+09  7.5")]))
    with pytest.raises(ValueError, match="disagree"):
        datasheet.read_tones(str(tmp_path/"tones.txt"))


def write_trace(path, time, value):
    np.savetxt(path, np.column_stack([time, value]))


def test_spectrum_of_known_tones(tmp_path):
    time = np.arange(5000)*5e-12
    value = 0.05 + 0.01*np.cos(2*np.pi*100e6*time) + 0.001*np.sin(2*np.pi*200e6*time)
    write_trace(tmp_path/"twotone.txt", time, value)
    frequency, amplitude = datasheet.spectrum(str(tmp_path/"twotone.txt"))
    assert frequency[1] == pytest.approx(50e6)
    assert amplitude[0] == pytest.approx(0.05)
    assert amplitude[2] == pytest.approx(0.01)
    assert amplitude[4] == pytest.approx(0.001)
    assert amplitude[3] < 1e-12


def test_envelope_response_sorted_by_spacing(tmp_path):
    for spacing, amplitude in ((600, 0.5), (50, 1.0), (400, 0.9)):
        time = np.arange(0, 2e-9 + measure_window(spacing), 5e-12)
        write_trace(tmp_path/f"envelope_{spacing}.txt", time, amplitude*np.cos(2*np.pi*spacing*1e6*time))
    spacings, amplitudes = datasheet.measure.envelope_response(str(tmp_path))
    assert spacings == pytest.approx([50e6, 400e6, 600e6])
    assert amplitudes == pytest.approx([1.0, 0.9, 0.5], rel=1e-3)
    os.remove(tmp_path/"envelope_600.txt")
    with pytest.raises(ValueError, match="fewer than three"):
        datasheet.measure.envelope_response(str(tmp_path))


def measure_window(spacing):
    return math.ceil(spacing*1e6*10e-9 - 1e-6)/(spacing*1e6)


# DOCUMENTS AND TABLES
def test_root_sums_per_corner(tmp_path):
    assert datasheet.root_sums(os.path.join(CASES, "contributors.md")) == {"ss_hot": (3.21, "%"), "tt": (2.6, "%")}
    (tmp_path/"empty.md").write_text("# Offset contributors\n\n## tt\n")
    with pytest.raises(ValueError, match="no root sums"):
        datasheet.root_sums(str(tmp_path/"empty.md"))
    with pytest.raises(ValueError, match="missing"):
        datasheet.root_sums(str(tmp_path/"absent.md"))


def test_transit_frequency_interpolates_on_log_density(tmp_path):
    shutil.copy(os.path.join(CASES, "unit_device.csv"), tmp_path/"nfet_01v8_l0.75.csv")
    assert datasheet.transit_frequency(str(tmp_path), 10.0) == pytest.approx(4.0)
    assert datasheet.transit_frequency(str(tmp_path), math.sqrt(10)) == pytest.approx(2.5)
    with pytest.raises(ValueError, match="outside"):
        datasheet.transit_frequency(str(tmp_path), 500.0)
    with pytest.raises(ValueError, match="make tables"):
        datasheet.transit_frequency(str(tmp_path/"absent"), 10.0)


def test_unit_density_from_the_core_comment(tmp_path):
    path = tmp_path/"core.sp"
    path.write_text("* MAIN SQUARER\n* unit devices: gm/ID 10.7 and fT 2.8 GHz at 6.4 uA/um (tables); WL 5.4 um2\n")
    assert datasheet.unit_density(str(path)) == 6.4
    path.write_text("* MAIN SQUARER\n")
    with pytest.raises(ValueError):
        datasheet.unit_density(str(path))


def test_core_size_from_gds(tmp_path):
    import gdstk

    library = gdstk.Library()
    cell = library.new_cell("lsq_core")
    cell.add(gdstk.rectangle((-33, -2.3), (33, 34.4), layer=65, datatype=20))
    library.write_gds(str(tmp_path/"core.gds"))
    width, height = datasheet.core_size(str(tmp_path/"core.gds"))
    assert (width, height) == (pytest.approx(66.0), pytest.approx(36.7))
    with pytest.raises(ValueError, match="no drawn"):
        datasheet.core_size(str(tmp_path/"core.gds"), cell="lsq_bias")
    with pytest.raises(ValueError, match="make layout"):
        datasheet.core_size(str(tmp_path/"absent.gds"))


def test_spread_in_both_orders():
    corners = ["tt", "ss_hot", "ff_hot"]
    assert datasheet.spread({"tt": 2.0, "ss_hot": 1.0, "ff_hot": 3.0}, corners) == (1.0, 2.0, 3.0)
    assert datasheet.spread({"tt": 2.0, "ss_hot": 3.0, "ff_hot": 1.0}, corners) == (1.0, 2.0, 3.0)


def test_limit_text():
    assert datasheet.limit_text({"min": 200, "max": 300, "origin": "specification"}) == "200 to 300 (specification)"
    assert datasheet.limit_text({"max": 3.6, "corners": ["tt"], "origin": "specification"}) == "at most 3.6 at tt (specification)"
    assert datasheet.limit_text({"min": 36, "stretch": True, "origin": "specification"}) == "at least 36, stretch (specification)"


def test_ports_must_match_the_pin_table(tmp_path):
    path = tmp_path/"top.sp"
    path.write_text(".subckt leesquare inp inn outp outn vref vdd vss\n.ends\n")
    assert datasheet.top_ports(str(path)) == ["inp", "inn", "outp", "outn", "vref", "vdd", "vss"]
    path.write_text(".subckt leesquare inp inn outp outn vref enable vdd vss\n.ends\n")
    with pytest.raises(ValueError, match="differ"):
        datasheet.top_ports(str(path))


# INTERFACE
def test_interface_figures_take_the_worse_output(tmp_path):
    make_run(tmp_path, bench="interface", label="tt", log="interface.log")
    figures = datasheet.interface_figures(str(tmp_path), "tt")
    assert figures["rout_ohm"] == 630.0
    assert figures["load_max_ff"] == 410.0 and figures["vref_ua"] == 2.6
    log = tmp_path/"spec"/"interface"/"tt"/"run.log"
    log.write_text(log.read_text().replace("6.2000000000e+02", "6.5000000000e+02"))
    assert datasheet.interface_figures(str(tmp_path), "tt")["rout_ohm"] == 650.0


def test_interface_refuses_a_missed_half_scale_or_a_missing_figure(tmp_path):
    run = make_run(tmp_path, bench="interface", label="tt", log="interface.log")
    text = (run/"run.log").read_text()
    (run/"run.log").write_text(text.replace("half_change_mv = 2.8500000000e+01", "half_change_mv = 2.9000000000e+01"))
    with pytest.raises(ValueError, match="half-scale"):
        datasheet.interface_figures(str(tmp_path), "tt")
    (run/"run.log").write_text(text.replace("load_max_ff = 4.1000000000e+02\n", ""))
    with pytest.raises(ValueError, match="no figure load_max_ff"):
        datasheet.interface_figures(str(tmp_path), "tt")
    with pytest.raises(ValueError, match="no run of interface at ss_hot"):
        datasheet.interface_figures(str(tmp_path), "ss_hot")


def test_ripple_share_of_full_scale_output():
    # 40 dB turns 10 mV of vdd ripple into 0.1 mV, 0.1% of a 100 mV full-scale output; 20 dB into 1 mV
    data = {"corners": ["tt", "ff_hot"], "interface": {"psr": {"tt": 40.0, "ff_hot": 20.0}},
            "fs_output_mv": {"tt": 100.0, "ff_hot": 50.0}}
    share = datasheet.ripple_share(data, "psr")
    assert share["tt"] == pytest.approx(0.1)
    assert share["ff_hot"] == pytest.approx(2.0)


def test_spread_text_in_both_orders():
    for values in ({"tt": 1.8, "ss_cold": 2.76, "ff_hot": 1.29}, {"ff_hot": 1.29, "ss_cold": 2.76, "tt": 1.8}):
        assert datasheet.spread_text(values, "V/V²", 3) == "1.29 V/V² at ff_hot to 2.76 V/V² at ss_cold, a ratio of 2.14"


# PLOTS
def test_every_corner_of_the_limits_has_a_colour():
    corners = datasheet.configuration(os.path.join(os.path.dirname(__file__), ".."))["corners"]
    assert len(corners) == 5
    assert all(corner in datasheet.COLOURS for corner in corners)
    assert len({datasheet.COLOURS[corner] for corner in corners}) == len(corners)


def test_frequency_plot_of_five_corners(tmp_path):
    tones = datasheet.read_tones(os.path.join(CASES, "flat_tones.txt"))
    corners = list(datasheet.COLOURS)
    datasheet.plot_frequency({"corners": corners, "tones": {corner: tones for corner in corners}},
                             str(tmp_path/"frequency.png"), "test")
    assert 0 < os.path.getsize(tmp_path/"frequency.png") < 100e3
