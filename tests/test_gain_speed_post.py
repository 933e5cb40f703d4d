"""Tests of the gain_speed post script on written ladders."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# load the post script, which is not in a package
SPEC = importlib.util.spec_from_file_location("gain_speed_post", ROOT / "benches" / "gain_speed_post.py")
gain_speed_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gain_speed_post)


def run_post(tmp_path, monkeypatch, case):
    shutil.copy(CASES / case, tmp_path / "gain_speed.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    gain_speed_post.main()


def test_frequency_at_the_gain_floor(tmp_path, monkeypatch, capsys):
    print("a ladder whose ring stops at the top reads the floor between 0.55 and 0.65 V")
    run_post(tmp_path, monkeypatch, "gain_speed_ladder.txt")
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["ghz_at_gain_floor"]) == pytest.approx(2.4974, abs=1e-3)
    assert float(figures["vsg_at_gain_floor"]) == pytest.approx(0.5611, abs=1e-3)
    assert figures["ghz_vsg_0p85"] == "0.0000"
    assert figures["gain_floor_reached"] == "1"


@pytest.mark.parametrize("case, words", [
    ("gain_speed_stopped.txt", "the ring stopped"),
    ("gain_speed_garbled.txt", "not a number"),
    ("gain_speed_short.txt", "unequal length"),
])
def test_bad_ladders_fail(tmp_path, monkeypatch, case, words):
    print(f"{case} must fail with '{words}'")
    with pytest.raises(gain_speed_post.MeasurementError, match=words):
        run_post(tmp_path, monkeypatch, case)


def test_missing_file_fails(tmp_path, monkeypatch):
    print("a run folder without the ladder fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(gain_speed_post.MeasurementError, match="no ladder"):
        gain_speed_post.main()
