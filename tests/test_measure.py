"""Tests of the waveform measurements."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wimclockring.measure import (
    MeasurementError,
    crossings,
    duty_cycles,
    duty_max,
    duty_mean,
    duty_min,
    frequency,
    read_wrdata,
    settling_time,
)

CASES = Path(__file__).resolve().parent / "cases"
PYTHON_DIR = Path(__file__).resolve().parent.parent / "python"
STEP = 5e-12
LONG_STEP = 10e-12
THRESHOLD = 0.6


def write_wrdata(name, time, *signals):
    """Write signals as ngspice wrdata does, one 'time value' pair per signal and line."""
    CASES.mkdir(exist_ok=True)
    path = CASES / f"{name}.dat"
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e")
    return path


def write_text(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / f"{name}.dat"
    path.write_text(text)
    return path


def trapezoid(time, period, rise, high, fall, level=1.2, delay=0.0):
    """Periodic trapezoid that starts low and begins to rise at delay."""
    phase = np.mod(time - delay, period)
    corners_t = [0.0, rise, rise + high, rise + high + fall, period]
    corners_v = [0.0, level, level, 0.0, 0.0]
    return np.interp(phase, corners_t, corners_v)


def pulse_train(time, duties, period=1e-9, edge=20e-12, level=1.2):
    """Cycles of given duty at mid level, with equal linear edges, from a low start."""
    times = [time[0]]
    values = [0.0]
    for index, duty in enumerate(list(duties) + [None]):
        start = index * period
        times += [start - edge / 2, start + edge / 2]
        values += [0.0, level]
        if duty is None:
            break
        times += [start + duty * period - edge / 2, start + duty * period + edge / 2]
        values += [level, 0.0]
    times.append(time[-1])
    values.append(level)
    return np.interp(time, times, values)


# read_wrdata

def test_read_two_signals():
    time = np.arange(0, 1e-9, STEP)
    path = write_wrdata("two_signals", time, np.sin(time * 1e10), np.cos(time * 1e10))
    read_time, values = read_wrdata(path)
    assert values.shape == (2, len(time))
    assert np.allclose(read_time, time, rtol=0, atol=1e-20)
    assert np.allclose(values[1], np.cos(time * 1e10), atol=1e-11)
    _, second = read_wrdata(path, 1)
    assert second.shape == (len(time),)
    assert np.allclose(second, values[1])
    _, both = read_wrdata(path, [1, 0])
    assert np.allclose(both[0], values[1])


def test_read_one_signal():
    time = np.arange(0, 1e-9, STEP)
    path = write_wrdata("one_signal", time, np.sin(time * 1e10))
    _, value = read_wrdata(path)
    assert value.shape == (len(time),)


# sine of known frequency

def test_sine_frequency_and_crossings():
    frequency_hz = 2.0e9
    offset = 0.3
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    path = write_wrdata("sine_2ghz", time, THRESHOLD + 0.5 * np.sin(2 * np.pi * frequency_hz * time + offset))
    time, value = read_wrdata(path, 0)

    measured = frequency(time, value, THRESHOLD)
    print(f"sine: {measured / 1e9:.6f} GHz")
    assert measured == pytest.approx(frequency_hz, rel=1e-5)

    # rising crossings where the phase passes whole cycles
    rises = crossings(time, value, THRESHOLD, "rise")
    expected = (np.arange(1, 21) - offset / (2 * np.pi)) / frequency_hz
    assert len(rises) == 20
    assert np.allclose(rises, expected, rtol=0, atol=0.05e-12)

    # falls half a period after each rise, and both edges in order
    # The record starts above the threshold, so its first fall precedes every rise.
    falls = crossings(time, value, THRESHOLD, "fall")
    assert falls[0] < rises[0]
    assert np.allclose(falls[1:] - rises[: len(falls) - 1], 0.25e-9, rtol=0, atol=0.05e-12)
    both = crossings(time, value, THRESHOLD, "both")
    assert len(both) == len(rises) + len(falls)
    assert np.all(np.diff(both) > 0)

    assert duty_mean(time, value, THRESHOLD) == pytest.approx(0.5, abs=1e-4)


def test_sine_window():
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    value = THRESHOLD + 0.5 * np.sin(2 * np.pi * 2.0e9 * time)
    assert frequency(time, value, THRESHOLD, start=1.9e-9, stop=6.1e-9) == pytest.approx(2.0e9, rel=1e-5)
    assert len(duty_cycles(time, value, THRESHOLD, start=1.9e-9, stop=6.1e-9)) == 8


# unequal edges, both orders

@pytest.mark.parametrize(
    "name, rise, high, fall, expected_duty",
    [
        # above 0.36 V for 0.7 x 300 + 200 + 0.7 x 50 ps of 1 ns
        ("slow_rise_fast_fall", 300e-12, 200e-12, 50e-12, 0.445),
        # above 0.36 V for 0.7 x 50 + 450 + 0.7 x 300 ps of 1 ns
        ("fast_rise_slow_fall", 50e-12, 450e-12, 300e-12, 0.695),
    ],
    ids=["slow_rise", "fast_rise"],
)
def test_unequal_edges(name, rise, high, fall, expected_duty):
    threshold = 0.36
    time = np.arange(0, 8e-9 + STEP / 2, STEP)
    path = write_wrdata(name, time, trapezoid(time, 1e-9, rise, high, fall, delay=0.1e-9))
    time, value = read_wrdata(path, 0)

    duty = duty_cycles(time, value, threshold)
    print(f"{name}: duty {np.round(100 * duty, 3)} %")
    assert len(duty) == 7
    assert np.allclose(duty, expected_duty, rtol=0, atol=1e-6)

    # crossing at 30 % of each edge
    rises = crossings(time, value, threshold, "rise")
    falls = crossings(time, value, threshold, "fall")
    assert rises[0] == pytest.approx(0.1e-9 + 0.3 * rise, abs=1e-16)
    assert falls[0] == pytest.approx(0.1e-9 + rise + high + 0.7 * fall, abs=1e-16)
    assert frequency(time, value, threshold) == pytest.approx(1e9, rel=1e-9)


# duty that varies from cycle to cycle

@pytest.mark.parametrize(
    "name, duties",
    [
        ("duty_worst_first", [0.40, 0.47, 0.50, 0.53, 0.61]),
        ("duty_worst_last", [0.61, 0.53, 0.50, 0.47, 0.40]),
    ],
    ids=["worst_first", "worst_last"],
)
def test_varying_duty(name, duties):
    time = np.arange(-0.5e-9, 5.5e-9 + STEP / 2, STEP)
    path = write_wrdata(name, time, pulse_train(time, duties))
    time, value = read_wrdata(path, 0)

    measured = duty_cycles(time, value, THRESHOLD)
    print(f"{name}: duty {np.round(100 * measured, 3)} %")
    assert np.allclose(measured, duties, rtol=0, atol=1e-6)
    assert duty_min(time, value, THRESHOLD) == pytest.approx(0.40, abs=1e-6)
    assert duty_max(time, value, THRESHOLD) == pytest.approx(0.61, abs=1e-6)
    assert duty_mean(time, value, THRESHOLD) == pytest.approx(np.mean(duties), abs=1e-6)


# frequency step that settles

def stepped_sine(time, first, second, step_time):
    phase = np.where(time < step_time, first * time, first * step_time + second * (time - step_time))
    return THRESHOLD + 0.5 * np.sin(2 * np.pi * phase)


def test_settling_after_step():
    # 1 GHz rises at whole ns up to 10 ns. The step at 10.25 ns leaves three quarters of a
    # cycle at 2 GHz, so the straddling period ends at 10.625 ns and all later ones are 0.5 ns.
    time = np.arange(0, 40e-9 + LONG_STEP / 2, LONG_STEP)
    path = write_wrdata("frequency_step", time, stepped_sine(time, 1e9, 2e9, 10.25e-9))
    time, value = read_wrdata(path, 0)

    settle = settling_time(time, value, THRESHOLD, t_start=2e-9)
    print(f"frequency step: settled {settle * 1e9:.4f} ns after t_start")
    assert settle == pytest.approx(8.625e-9, abs=1e-12)

    # a 30 % tolerance passes the 0.625 ns period, so settling ends at 10 ns
    assert settling_time(time, value, THRESHOLD, 2e-9, tolerance=0.3) == pytest.approx(8.0e-9, abs=1e-12)
    assert frequency(time, value, THRESHOLD, start=20e-9) == pytest.approx(2e9, rel=1e-6)


def test_settling_never_settles():
    time = np.arange(0, 40e-9 + LONG_STEP / 2, LONG_STEP)
    chirp = THRESHOLD + 0.5 * np.sin(2 * np.pi * (1e9 * time + 2.5e16 * time**2))
    path = write_wrdata("chirp", time, chirp)
    time, value = read_wrdata(path, 0)
    with pytest.raises(MeasurementError, match="never settles"):
        settling_time(time, value, THRESHOLD, t_start=0)


def test_settling_short_window():
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    value = THRESHOLD + 0.5 * np.sin(2 * np.pi * 2e9 * time)
    with pytest.raises(MeasurementError, match="need two"):
        settling_time(time, value, THRESHOLD, t_start=0, window=0.6e-9)


# bad files

def test_empty_file():
    path = write_text("empty", "")
    with pytest.raises(MeasurementError, match=r"empty\.dat: empty file"):
        read_wrdata(path)


def test_garbled_file():
    path = write_text("garbled", " 0.0 0.1\n 1.0e-12 0.2\n 2.0e-12 0.2x7\n 3.0e-12 0.4\n")
    with pytest.raises(MeasurementError, match=r"garbled\.dat line 3: non-numeric field '0\.2x7'"):
        read_wrdata(path)


def test_flat_file():
    time = np.arange(0, 5e-9, STEP)
    path = write_wrdata("flat", time, np.zeros_like(time))
    time, value = read_wrdata(path, 0)
    with pytest.raises(MeasurementError, match="0 rising crossing"):
        frequency(time, value, THRESHOLD)
    with pytest.raises(MeasurementError, match="no whole cycle"):
        duty_cycles(time, value, THRESHOLD)
    with pytest.raises(MeasurementError, match="fewer than two"):
        settling_time(time, value, THRESHOLD, t_start=0)


MALFORMED = [
    ("ragged", " 0.0 0.1 0.0 0.5\n 1.0e-12 0.2 1.0e-12\n 2.0e-12 0.3 2.0e-12 0.5\n", "line 2: ragged row"),
    ("odd_columns", " 0.0 0.1 0.5\n 1.0e-12 0.2 0.5\n 2.0e-12 0.3 0.5\n", "line 1: 3 fields"),
    ("backwards", " 0.0 0.1\n 2.0e-12 0.2\n 1.0e-12 0.3\n", "line 3: time does not increase"),
    ("repeated_time", " 0.0 0.1\n 1.0e-12 0.2\n 1.0e-12 0.3\n", "line 3: time does not increase"),
    ("two_rows", " 0.0 0.1\n 1.0e-12 0.2\n", "too few rows"),
    ("blank_line", " 0.0 0.1\n\n 1.0e-12 0.2\n 2.0e-12 0.3\n", "line 2: blank line"),
    ("not_a_number", " 0.0 0.1\n 1.0e-12 nan\n 2.0e-12 0.3\n", "line 2: non-finite"),
    ("header", "time v(clk_out)\n 0.0 0.1\n 1.0e-12 0.2\n", "line 1: non-numeric field 'time'"),
    ("skewed_time", " 0.0 0.1 0.0 0.5\n 1.0e-12 0.2 1.5e-12 0.5\n 2.0e-12 0.3 2.0e-12 0.5\n", "differs"),
]


@pytest.mark.parametrize("name, text, message", MALFORMED, ids=[case[0] for case in MALFORMED])
def test_malformed_file(name, text, message):
    path = write_text(name, text)
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(path)
    assert f"{name}.dat" in str(caught.value)


def test_missing_file():
    path = CASES / "absent.dat"
    path.unlink(missing_ok=True)
    with pytest.raises(MeasurementError, match=r"absent\.dat: cannot read"):
        read_wrdata(path)


# command line

def run_command(*arguments):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(PYTHON_DIR), environment.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "wimclockring.measure", *arguments],
                          capture_output=True, text=True, env=environment)


def test_command_line_good():
    time = np.arange(0, 10e-9 + STEP / 2, STEP)
    path = write_wrdata("command_sine", time, THRESHOLD + 0.5 * np.sin(2 * np.pi * 2.0e9 * time))

    result = run_command(str(path), "--threshold", "0.6", "--what", "frequency")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "frequency_hz"
    assert float(value) == pytest.approx(2.0e9, rel=1e-5)

    result = run_command(str(path), "--threshold", "0.6", "--what", "duty", "--start", "1e-9", "--stop", "9e-9")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert int(figures["duty_cycles"]) == 16
    assert float(figures["duty_mean_pct"]) == pytest.approx(50.0, abs=0.01)

    time = np.arange(0, 40e-9 + LONG_STEP / 2, LONG_STEP)
    path = write_wrdata("command_step", time, stepped_sine(time, 1e9, 2e9, 10.25e-9))
    result = run_command(str(path), "--threshold", "0.6", "--what", "settling", "--t-start", "2e-9")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(8.625e-9, abs=1e-12)


@pytest.mark.parametrize(
    "name, text, what",
    [
        ("command_garbled", " 0.0 0.1\n 1.0e-12 abc\n 2.0e-12 0.3\n", "frequency"),
        ("command_flat", "".join(f" {k * 1e-12:.6e} 0.0\n" for k in range(100)), "duty"),
    ],
    ids=["garbled", "flat"],
)
def test_command_line_bad(name, text, what):
    path = write_text(name, text)
    result = run_command(str(path), "--threshold", "0.6", "--what", what)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"{name}.dat" in result.stderr
    assert result.stderr.startswith("error:")


def test_command_line_missing_option():
    result = run_command("nofile.dat", "--what", "frequency")
    assert result.returncode != 0
    assert "--threshold" in result.stderr
