"""Ring model against answers worked by hand."""

import math
from pathlib import Path

import pytest

from wimclockring import model
from wimclockring.model import ModelError, RingModel, load_parameters

CASES = Path(__file__).parent / "cases"


def test_equation_8():
    # 750 uA / (2 x 4 x 0.5 V x 25 fF) = 750e-6 / 1e-13 = 7.5 GHz
    assert model.frequency_hz(750e-6, 0.5, 25e-15) == pytest.approx(7.5e9, rel=1e-12)


@pytest.mark.parametrize("stages, swing_v, capacitance_f", [(8, 0.5, 25e-15), (4, 1.0, 25e-15),
                                                            (4, 0.5, 50e-15)])
def test_equation_8_halves_with_any_doubled_term(stages, swing_v, capacitance_f):
    assert model.frequency_hz(750e-6, swing_v, capacitance_f, stages) == pytest.approx(3.75e9, rel=1e-12)


def test_effective_capacitance_gives_back_the_delay():
    # 750 uA x 62.5 ps / 0.5 V = 93.75 fF, and 1 / (8 x 62.5 ps) = 2 GHz
    capacitance = model.effective_capacitance_f(750e-6, 0.5, 62.5e-12)
    assert capacitance == pytest.approx(93.75e-15, rel=1e-12)
    assert model.frequency_hz(750e-6, 0.5, capacitance) == pytest.approx(2e9, rel=1e-12)


def test_equation_3():
    # 8 / (3 x 0.75) = 3.5556, times N = 4 gives 14.222
    # kT at 27 C = 1.380649e-23 x 300.15 = 4.1440e-21 J, Ps = 4 x 1.2 V x 1 mA = 4.8 mW
    # kT / Ps = 8.6334e-19, bracket F VDD / Vsw = 2 x 1.2 / 0.6 = 4, (2 GHz / 10 MHz)^2 = 4e4
    # 14.222 x 8.6334e-19 x 4 x 4e4 = 1.9646e-12, or -117.07 dBc/Hz
    value = model.leeson_dbc(10e6, 2e9, 1.2, 1e-3, 0.6, 0.75, 2.0, 27.0)
    assert value == pytest.approx(-117.07, abs=0.01)


@pytest.mark.parametrize("change", [{"eta": 0.375}, {"factor": 4.0}, {"tail_a": 0.5e-3}])
def test_equation_3_moves_3_db_with_a_factor_of_2(change):
    terms = {"offset_hz": 10e6, "carrier_hz": 2e9, "vdd_v": 1.2, "tail_a": 1e-3, "swing_v": 0.6,
             "eta": 0.75, "factor": 2.0, "temp_c": 27.0}
    terms.update(change)
    assert model.leeson_dbc(**terms) == pytest.approx(-117.07 + 3.01, abs=0.01)


def test_equation_3_falls_20_db_a_decade():
    near = model.leeson_dbc(1e6, 2e9, 1.2, 1e-3, 0.6, 0.75, 2.0, 27.0)
    far = model.leeson_dbc(10e6, 2e9, 1.2, 1e-3, 0.6, 0.75, 2.0, 27.0)
    assert near - far == pytest.approx(20.0, abs=1e-9)


def test_noise_factor_of_two_resistors_is_one():
    # two resistors RL = 0.6 V / 1 mA = 600 ohm give 2 kT / RL between the outputs
    thermal = 2 * 1.380649e-23 * 300.15 / 600
    assert model.noise_factor(thermal, 1e-3, 0.6, 27.0) == pytest.approx(1.0, rel=1e-12)
    assert model.noise_factor(2 * thermal, 1e-3, 0.6, 27.0) == pytest.approx(2.0, rel=1e-12)


def test_shared_term():
    # 5 GHz/V x 20 nV/rtHz = 100 Hz/rtHz, 100^2 / (2 x (10 MHz)^2) = 5e-11, or -103.01 dBc/Hz
    assert model.shared_dbc(20e-9, 5e9, 10e6) == pytest.approx(-103.01, abs=0.01)
    assert model.shared_dbc(20e-9, -5e9, 10e6) == pytest.approx(-103.01, abs=0.01)


def test_power_sum():
    assert model.power_sum_dbc(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)
    assert model.power_sum_dbc(-100.0, -130.0) == pytest.approx(-99.996, abs=0.001)


@pytest.mark.parametrize("x, value", [(1.0, 0.4400505857), (2.0, 0.5767248078), (3.831705970, 0.0),
                                      (-1.0, -0.4400505857)])
def test_bessel_j1_against_tables(x, value):
    assert model.bessel_j1(x) == pytest.approx(value, abs=1e-9)


def test_spur():
    # 10 MHz/V x 20 mV = 200 kHz of deviation at 10 MHz: index 0.02, J1 = 0.0099995, -40.00 dBc
    assert model.spur_dbc(10e6, 0.02, 10e6) == pytest.approx(-40.0004, abs=1e-3)
    # doubling the ripple raises the sideband by 6 dB while the index is small
    assert model.spur_dbc(10e6, 0.04, 10e6) - model.spur_dbc(10e6, 0.02, 10e6) == pytest.approx(
        6.02, abs=0.01)


def test_interpolate_inside_and_past_the_ends():
    points = [(0.0, 0.0), (1.0, 2.0), (2.0, 3.0)]
    assert model.interpolate(points, 0.5) == pytest.approx(1.0)
    assert model.interpolate(points, 1.5) == pytest.approx(2.5)
    assert model.interpolate(points, -1.0) == pytest.approx(-2.0)
    assert model.interpolate(points, 3.0) == pytest.approx(4.0)


def test_ring_model_from_a_parameter_file():
    ring = RingModel(load_parameters(CASES / "model_parameters.json"))
    # 1 mA / (8 x 0.5 V x 125 fF) = 2 GHz at mid control, 1 mA / (8 x 0.7 V x 125 fF) at 0.2 V
    assert ring.frequency_hz() == pytest.approx(2.0e9, rel=1e-12)
    assert ring.frequency_hz(0.2) == pytest.approx(1e-3 / 7e-13, rel=1e-12)
    assert ring.frequency_hz(0.4) == pytest.approx(1e-3 / 6e-13, rel=1e-12)
    # the tail follows the rail 0.1 mA in 0.12 V, so f moves 2 GHz x 0.1 / 0.12 per volt
    assert ring.pushing_hz_per_v() == pytest.approx(2e9 * 0.1 / 0.12, rel=1e-9)
    # 0.8 mA at 105 C scales the tail by 0.8
    assert ring.frequency_hz(temp_c=105.0) == pytest.approx(1.6e9, rel=1e-12)


def test_ring_model_phase_noise_adds_its_terms():
    ring = RingModel(load_parameters(CASES / "model_parameters.json"))
    stage = model.leeson_dbc(10e6, 2e9, 1.2, 1e-3, 0.5, 0.75, 2.0, 27.0)
    load_gate = model.shared_dbc(20e-9, 5e9, 10e6)
    tail_bias = model.shared_dbc(5e-9, 1e9, 10e6)
    expected = 10 * math.log10(10 ** (stage / 10) + 10 ** (load_gate / 10) + 10 ** (tail_bias / 10))
    assert ring.phase_noise_dbc(10e6) == pytest.approx(expected, abs=1e-9)
    assert ring.phase_noise_dbc(10e6) > max(stage, load_gate, tail_bias)


@pytest.mark.parametrize("name", ["model_garbled.json", "model_missing.json", "model_unsorted.json",
                                  "no_such_file.json"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(ModelError):
        load_parameters(CASES / name)


def test_command_line_labels_every_figure(capsys):
    assert model.main([str(CASES / "model_parameters.json")]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines and all(line.startswith("model estimate:") for line in lines)
    assert model.main([str(CASES / "model_garbled.json")]) == 1


@pytest.mark.parametrize("arguments", [(0.0, 0.5, 25e-15), (750e-6, -0.5, 25e-15), (750e-6, 0.5, 0.0)])
def test_equation_8_refuses_nonphysical_terms(arguments):
    with pytest.raises(ModelError):
        model.frequency_hz(*arguments)
