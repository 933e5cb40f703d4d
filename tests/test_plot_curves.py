"""Tests of the datasheet curves: the tuning_curve post script and plot_curves."""

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
from plot_curves import (CORNERS, CurveError, check_same_circuit, circuit_blocks,  # noqa: E402
                         corner_logs, guide_ghz, main, pushing_curves, read_figures,
                         tuning_curves)
from wimclockring.measure import MeasurementError  # noqa: E402

# load the post script, which is not in a package
POST = importlib.util.spec_from_file_location("tuning_curve_post", ROOT / "benches" / "tuning_curve_post.py")
tuning_curve_post = importlib.util.module_from_spec(POST)
POST.loader.exec_module(tuning_curve_post)


def signoff_folder(root, bench, log, source, corners, cells):
    # lay out a signoff output folder with a log and a netlist for each corner
    for corner in corners:
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / source, folder / log)
        shutil.copy(CASES / cells, folder / "cells.spice")
    return root


def tuning_folder(root, source="curves_tuning_post.log", corners=CORNERS, cells="curves_cells.spice"):
    return signoff_folder(root, "tuning_curve", "post.log", source, corners, cells)


def pushing_folder(root, source="curves_pushing_command.log", corners=CORNERS, cells="curves_cells.spice"):
    return signoff_folder(root, "pushing", "command.log", source, corners, cells)


# known answers

def test_tuning_curve_values(tmp_path):
    print("reading the tuning_curve logs of five corners")
    curves = tuning_curves([tuning_folder(tmp_path)])
    assert sorted(curves) == sorted(CORNERS)
    control, frequencies = curves["ss_hot"]
    assert control == pytest.approx([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0])
    assert frequencies[0] == pytest.approx(1.7847)
    assert frequencies[4] == pytest.approx(2.0142)
    assert frequencies[-1] == pytest.approx(2.5405)


def test_pushing_curve_values(tmp_path):
    print("reading the pushing logs of five corners")
    curves = pushing_curves([pushing_folder(tmp_path)])
    levels, frequencies, control = curves["ff_cold"]
    assert levels == pytest.approx([1.0804, 1.1402, 1.2000, 1.2598, 1.3196])
    assert frequencies == pytest.approx([1.8573, 1.9281, 1.9990, 2.0685, 2.1348])
    assert control == pytest.approx(0.5843)


def test_guide_slope():
    print("checking the 10 %/V guides through 2.0 GHz at 1.2 V")
    assert guide_ghz(1.2, 1) == pytest.approx(2.0)
    assert guide_ghz(1.32, 1) == pytest.approx(2.024)
    assert guide_ghz(1.32, -1) == pytest.approx(1.976)
    assert guide_ghz(1.08, 1) == pytest.approx(1.976)


def test_corners_from_several_folders(tmp_path):
    print("reading the corners from two folders")
    first = tuning_folder(tmp_path / "first", corners=CORNERS[:2])
    second = tuning_folder(tmp_path / "second", corners=CORNERS[2:])
    assert sorted(tuning_curves([first, second])) == sorted(CORNERS)


def test_circuit_blocks():
    print("splitting a netlist into its subcircuits")
    blocks = circuit_blocks(CASES / "curves_cells.spice")
    assert sorted(blocks) == ["bias_mirror", "control_converter"]
    assert "w=16u" in blocks["control_converter"]
    assert "w=16u" not in blocks["bias_mirror"]


def test_same_circuit_passes(tmp_path):
    print("comparing the netlists of ten equal runs")
    logs = [*corner_logs([tuning_folder(tmp_path / "tuning")], "tuning_curve", "post.log").values(),
            *corner_logs([pushing_folder(tmp_path / "pushing")], "pushing", "command.log").values()]
    check_same_circuit(logs)


# missing or garbled input

def test_changed_block_fails(tmp_path):
    print("comparing runs where control_converter changed between corners")
    tuning = tuning_folder(tmp_path / "tuning")
    first = pushing_folder(tmp_path / "first", corners=CORNERS[:3])
    second = pushing_folder(tmp_path / "second", corners=CORNERS[3:], cells="curves_cells_changed.spice")
    arguments = ["--tuning", str(tuning), "--pushing", str(first), str(second), "--out", str(tmp_path)]
    assert main(arguments) == 1
    assert not list(tmp_path.glob("*.png"))
    logs = corner_logs([first, second], "pushing", "command.log").values()
    with pytest.raises(CurveError, match="control_converter differs"):
        check_same_circuit(logs)


def test_netlist_without_subcircuit_fails(tmp_path):
    print("reading a netlist with no subcircuit")
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench pushing\n")
    with pytest.raises(CurveError, match="no subcircuit"):
        circuit_blocks(path)


def test_corner_in_two_folders_fails(tmp_path):
    print("reading tt from two folders")
    first = tuning_folder(tmp_path / "first")
    second = tuning_folder(tmp_path / "second", corners=["tt"])
    with pytest.raises(CurveError, match="tt"):
        tuning_curves([first, second])


def test_missing_corner_fails(tmp_path):
    print("reading four corners of five")
    folder = pushing_folder(tmp_path, corners=[corner for corner in CORNERS if corner != "ss_cold"])
    with pytest.raises(CurveError, match="ss_cold"):
        pushing_curves([folder])


def test_garbled_figure_fails(tmp_path):
    print("reading a figure that is not a number")
    with pytest.raises(CurveError, match="f_060_ghz"):
        tuning_curves([tuning_folder(tmp_path, source="curves_garbled_post.log")])


def test_missing_figure_fails(tmp_path):
    print("reading a pushing log without f_132_ghz")
    with pytest.raises(CurveError, match="f_132_ghz"):
        pushing_curves([pushing_folder(tmp_path, source="curves_short_command.log")])


def test_stopped_pushing_run_fails(tmp_path):
    print("reading a pushing log that ends before power_mw")
    with pytest.raises(CurveError, match="power_mw"):
        pushing_curves([pushing_folder(tmp_path, source="curves_stopped_command.log")])


def test_missing_bench_fails(tmp_path):
    print("reading a folder with no tuning_curve run")
    folder = pushing_folder(tmp_path)
    with pytest.raises(CurveError, match="tuning_curve"):
        tuning_curves([folder])


def test_unreadable_log_fails(tmp_path):
    print("reading a log that is a folder")
    path = tmp_path / "post.log"
    path.mkdir()
    with pytest.raises(CurveError, match="cannot read"):
        read_figures(path)


def test_main_reports_missing_input(tmp_path, capsys):
    print("running the script on an empty folder")
    assert main(["--tuning", str(tmp_path), "--pushing", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no run of bench tuning_curve" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# frequency of one control step

def clock_record(path, frequency, stop, level=1.2, step=2e-12):
    # square clock with 20 ps edges, written as wrdata does
    time = np.arange(0, stop, step)
    phase = np.mod(time * frequency, 1.0)
    edge = 20e-12 * frequency
    value = level * np.clip(np.minimum(phase / edge, (0.5 - phase) / edge + 1), 0, 1)
    np.savetxt(path, np.column_stack([time, value]), fmt="% .10e")
    return path


def test_step_frequency_known_answer(tmp_path):
    print("measuring a 1.5 GHz record of 30 ns")
    path = clock_record(tmp_path / "tuning_020.txt", 1.5e9, 30e-9)
    assert tuning_curve_post.step_frequency(path, 0.6) == pytest.approx(1.5e9, rel=1e-4)


def test_step_frequency_short_record_fails(tmp_path):
    print("measuring a record that ends before the start of the window")
    path = clock_record(tmp_path / "tuning_020.txt", 1.5e9, 20e-9)
    with pytest.raises(MeasurementError, match="before"):
        tuning_curve_post.step_frequency(path, 0.6)


def test_step_frequency_few_periods_fails(tmp_path):
    print("measuring 0.9 GHz, which gives fewer than ten periods after 21 ns")
    path = clock_record(tmp_path / "tuning_020.txt", 0.9e9, 30e-9)
    with pytest.raises(MeasurementError, match="whole periods"):
        tuning_curve_post.step_frequency(path, 0.6)


def test_step_frequency_missing_file_fails(tmp_path):
    print("measuring a record that is not there")
    with pytest.raises(MeasurementError, match="cannot read"):
        tuning_curve_post.step_frequency(tmp_path / "tuning_020.txt", 0.6)
