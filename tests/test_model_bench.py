"""Netlist reading of the model bench."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, value", [("2f", 2e-15), ("1.5p", 1.5e-12), ("3e-15", 3e-15),
                                         ("2meg", 2e6), ("4.7u", 4.7e-6), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "f2"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_ring_phases_lag_45_degrees_a_stage():
    assert [bench.ring_phase(net) for net in ("p1", "p2", "p3", "p4")] == [0, 315, 270, 225]
    assert [bench.ring_phase(net) for net in ("n1", "n4")] == [180, 45]


def test_stage_bench_phases_follow_the_drive():
    # the stage under test lags its primary drive by one stage, 45 degrees
    assert bench.chain_phase(1, "p") == 315
    assert bench.chain_phase(1, "n") == 135
    assert bench.chain_phase(3, "n") == 45


def test_wire_capacitors_land_on_nodes_of_the_same_phase():
    lines = bench.wire_capacitors(CASES / "model_ring_core.spice")
    print("\n".join(lines))
    # p1 and n1 have the phases of the primary drive, p2 of the stage under test
    assert "Cring0 zero_p VSS 2e-15" in lines
    assert "Cring1 zero_p zero_n 1.5e-15" in lines
    # the drive has no common node, so common1 is taken as ground
    assert "Cring2 VSS zero_p 5e-16" in lines
    assert "Cring3 stage_p load_gate 1e-15" in lines
    # n4 sits at 45 degrees, on after_n, and an unknown net is taken as ground
    assert "Cring4 after_n VSS 2.5e-16" in lines
    assert len(lines) == 5


def test_ring_wire_sum():
    # p1 carries 2 + 1.5 + 0.5 fF, n1 1.5 fF, p2 1 fF, n4 0.25 fF, over eight nets
    assert bench.ring_wire_f(CASES / "model_ring_core.spice") == pytest.approx(6.75e-15 / 8, rel=1e-9)


def test_netlist_without_ring_core_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n.subckt other a b\n.ends other\n")
    with pytest.raises(bench.BenchError):
        bench.wire_capacitors(path)
    with pytest.raises(bench.BenchError):
        bench.ring_wire_f(path)


def test_dummy_loads_match_the_ring():
    print("comparing the stage bench's dummy gates with xdummy_p1a of ring_core")
    ring = next(line.split() for line in (ROOT / "spice" / "ring_core.spice").read_text().splitlines()
                if line.startswith("xdummy_p1a "))
    lines = bench.loads("stage", common="next_common").splitlines()
    assert len(lines) == 4
    for line in lines:
        fields = line.split()
        # gate on the stage output, drain and source on the common node of the stage it drives
        assert fields[2] in ("stage_p", "stage_n")
        assert fields[1] == fields[3] == "next_common"
        assert fields[5:] == ring[5:]
