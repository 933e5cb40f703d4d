"""Bench copies of circuit devices."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZE = re.compile(r"\b(w|l|ng)=(\S+)")


def device_size(path, name):
    # read w, l and ng of one instance line
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return dict(SIZE.findall(line))
    raise AssertionError(f"{name} not found in {path}")


@pytest.mark.parametrize("path, name", [
    ("benches/tune.sp", "xprobe"),
    ("benches/pushing.py", "xprobe"),
    ("benches/bias_noise.sp", "xnoise_tail1"),
    ("benches/bias_noise.sp", "xnoise_tail4"),
    ("benches/bias_mirror_tb.sp", "XMring1"),
    ("benches/bias_mirror_tb.sp", "XMring4"),
])
def test_tail_copies_match_the_stage(path, name):
    print(f"comparing {name} in {path} with xtail of delay_cell")
    tail = device_size(ROOT / "spice" / "delay_cell.spice", "xtail")
    assert set(tail) == {"w", "l", "ng"}
    assert device_size(ROOT / path, name) == tail


@pytest.mark.parametrize("path, name", [
    ("benches/bias_noise.sp", "xnoise_secondary1"),
    ("benches/bias_noise.sp", "xnoise_secondary4"),
    ("benches/bias_mirror_tb.sp", "XMsecondary1"),
    ("benches/bias_mirror_tb.sp", "XMsecondary4"),
])
def test_secondary_tail_copies_match_the_stage(path, name):
    print(f"comparing {name} in {path} with xsecondary_tail of delay_cell")
    tail = device_size(ROOT / "spice" / "delay_cell.spice", "xsecondary_tail")
    assert device_size(ROOT / path, name) == tail


@pytest.mark.parametrize("path, name", [
    ("benches/ring_core_tb.sp", "xdiode"),
    ("benches/ring_core_tb.sp", "xgain_diode"),
    ("benches/control_converter_tb.sp", "xdiode"),
])
def test_bias_diodes_match_the_mirror_reference(path, name):
    print(f"comparing {name} in {path} with XMref of bias_mirror")
    reference = device_size(ROOT / "spice" / "bias_mirror.spice", "XMref")
    assert device_size(ROOT / path, name) == reference


@pytest.mark.parametrize("path, name", [
    ("benches/bias_noise.sp", "xnoise_load1"),
    ("benches/bias_noise.sp", "xnoise_load8"),
    ("benches/control_converter_tb.sp", "xload1"),
    ("benches/control_converter_tb.sp", "xload8"),
])
def test_load_copies_match_the_stage(path, name):
    print(f"comparing {name} in {path} with xload_n of delay_cell")
    load = device_size(ROOT / "spice" / "delay_cell.spice", "xload_n")
    assert device_size(ROOT / path, name) == load


def test_missing_device_fails(tmp_path):
    print("reading a device that the file does not hold")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxother a b c d sg13_lv_nmos w=1u l=1u ng=1\n")
    with pytest.raises(AssertionError):
        device_size(deck, "xprobe")


@pytest.mark.parametrize("name", ["xgain_dummy_p1", "xgain_dummy_p2", "xgain_dummy_n1", "xgain_dummy_n2"])
def test_gain_speed_stage_matches_ring_core_tb(name):
    # gain_speed repeats ring_core_tb's broken-loop stage, so its dummy loads must stay equal
    print(f"comparing {name} in benches/gain_speed.sp with ring_core_tb")
    assert (device_size(ROOT / "benches" / "gain_speed.sp", name)
            == device_size(ROOT / "benches" / "ring_core_tb.sp", name))
