"""Tests of the wake post script on written rewake records."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 5e-12
FALL = 3e-9
RISE = 19e-9

# load the post script, which is not in a package
SPEC = importlib.util.spec_from_file_location("wake_post", ROOT / "benches" / "wake_post.py")
wake_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wake_post)


def ramp(time, start, low, high):
    """A 100 ps edge from low to high at start."""
    return low + (high - low) * np.clip((time - start) / 100e-12, 0, 1)


def rewake_record(path, settle_at, ready_at, stop=141e-9, enable_start=VDD, ready_cleared=True):
    """Write a rewake record whose clock runs at 1.8 GHz and then 2.0 GHz from settle_at."""
    time = np.arange(0, stop + STEP / 2, STEP)

    # enable high, low from FALL, high again from RISE
    enable = np.where(time < FALL, enable_start, 0.0)
    enable = np.maximum(enable, ramp(time, RISE, 0, VDD))

    # ready high from the run before, cleared asleep, up again at ready_at
    ready = np.where(time < FALL + 1e-9, VDD, VDD if not ready_cleared else 0.0)
    ready = np.maximum(ready, ramp(time, ready_at, 0, VDD))

    # clock from 5 ns after the wake, a sine whose frequency steps up at settle_at
    start = RISE + 5e-9
    frequency = np.where(time < settle_at, 1.8e9, 2.0e9)
    phase = np.cumsum(np.where(time >= start, frequency, 0.0)) * STEP
    clock = np.where(time >= start, VDD / 2 * (1 - np.cos(2 * np.pi * phase)), 0.0)

    tail_bias = 0.5 * (1 - np.exp(-np.clip(time - RISE, 0, None) / 8e-9))
    reference = np.full_like(time, 0.05)
    columns = []
    for signal in (clock, enable, ready, tail_bias, reference):
        columns += [time, signal]
    np.savetxt(path / "rewake.txt", np.column_stack(columns), fmt="% .12e")


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wake_post.main(["--after-sleep"])
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in lines if " = " in line)}


def test_ready_after_settling(tmp_path, monkeypatch, capsys):
    print("clock settled 60 ns and ready 101.5 ns after the second enable edge")
    rewake_record(tmp_path, settle_at=RISE + 60e-9, ready_at=RISE + 101.5e-9)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["settle_ns"] == pytest.approx(60, abs=0.6)
    assert result["ready_ns"] == pytest.approx(101.5, abs=0.01)
    assert result["ready_margin_ns"] == pytest.approx(41.5, abs=0.6)
    assert result["clock_ghz"] == pytest.approx(2.0, rel=1e-3)
    assert result["reference_at_wake_v"] == pytest.approx(0.05)


def test_ready_before_settling(tmp_path, monkeypatch, capsys):
    print("clock settled 110 ns after the edge, past ready, reads a negative margin")
    rewake_record(tmp_path, settle_at=RISE + 110e-9, ready_at=RISE + 101.5e-9, stop=161e-9)
    result = figures(tmp_path, monkeypatch, capsys)
    assert result["settle_ns"] == pytest.approx(110, abs=0.6)
    assert result["ready_margin_ns"] == pytest.approx(-8.5, abs=0.6)


@pytest.mark.parametrize("change, words", [
    ({"enable_start": 0.0}, "enable starts low"),
    ({"ready_cleared": False}, "ready still high"),
])
def test_bad_records_fail(tmp_path, monkeypatch, capsys, change, words):
    print(f"a record with {change} must fail with '{words}'")
    rewake_record(tmp_path, settle_at=RISE + 60e-9, ready_at=RISE + 101.5e-9, **change)
    with pytest.raises(wake_post.MeasurementError, match=words):
        figures(tmp_path, monkeypatch, capsys)


def test_wake_record_in_rewake_mode_fails(tmp_path, monkeypatch, capsys):
    print("a four-signal record read as a rewake record fails")
    time = np.arange(0, 10e-9, STEP)
    columns = []
    for _ in range(4):
        columns += [time, np.zeros_like(time)]
    np.savetxt(tmp_path / "rewake.txt", np.column_stack(columns))
    with pytest.raises(wake_post.MeasurementError, match="4 signal"):
        figures(tmp_path, monkeypatch, capsys)


def test_missing_record_fails(tmp_path, monkeypatch, capsys):
    print("a run folder without rewake.txt fails")
    with pytest.raises(wake_post.MeasurementError, match="cannot read"):
        figures(tmp_path, monkeypatch, capsys)
