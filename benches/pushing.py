"""Supply pushing, power and tail current of clock_core, with control trimmed for 2.0 GHz."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import numpy as np  # noqa: E402
from wimclockring.measure import (MeasurementError, crossings, frequency, read_wrdata,  # noqa: E402
                                  settling_time)

FIXTURE = ROOT / "benches" / "fixture.spice"

TARGET_HZ = 2.0e9
NOMINAL_V = 1.2
LEVELS_V = [1.08, 1.14, 1.20, 1.26, 1.32]
STEP_A = 0.020
# the series resistance of bench_rail in the fixture
SOURCE_OHM = 1.0
SEARCH_TOLERANCE = 0.001
SEARCH_STEPS = 8
CONTROL_RANGE_V = (0.2, 1.0)
STEP_TIME = 26e-9
STOP_TIME = 40e-9
# the current and search runs read only the window before the step, so they end at it
SEARCH_STOP_TIME = STEP_TIME
RECOVERY_TOLERANCE = 0.001
# the settled frequency after a step is the mean period over the last 4 ns of the run
RECOVERY_WINDOW = 4e-9


class BenchError(RuntimeError):
    pass


def clock_core_text():
    # drop the schematic includes, since the netlist from signoff carries the cells
    text = (ROOT / "spice" / "clock_core.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(name, control_v, rail_v, neighbour_before, neighbour_after, stop_time):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    # the rail after the step is read only by runs that go past it
    after_measure = after_echo = ""
    if stop_time > STEP_TIME:
        after_measure = "meas tran pin_after avg v(VDD) from=30n to=40n\n"
        after_echo = 'echo "result pin_after $&pin_after"\n'
    return f"""pushing {name}
.include {header}
.include {netlist}
{clock_core_text()}

* bench fixture
.include {FIXTURE}

* rail set at the source, and neighbouring logic stepping with 50 ps edges
Vss VSS 0 0
xrail VDD VSS bench_rail level={rail_v:.6f} above=0
Ineighbour VDD VSS pwl(0 {neighbour_before} {STEP_TIME:.4g} {neighbour_before} {STEP_TIME + 50e-12:.6g} {neighbour_after})

* reference and loop filter preset by a weak source
xreference iref VSS bench_reference
Vcontrol control 0 {control_v:.6f}
xfilter control vctrl VSS bench_loop_filter

* run through 1 kohm, awake from the start
xrun run run_b VSS bench_run level={rail_v:.6f}

xcore vctrl iref clk_out run run_b VDD VSS clock_core

* divider input
xdivider clk_out VSS bench_divider level={rail_v:.6f}

* tail current probe
* A copy of the stage-1 tail sees its gate and drain voltages, so its current is the tail's.
* Keep its size equal to xtail in delay_cell.
Eprobe_gate probe_gate 0 xcore.tail_bias 0 1
Eprobe_drain probe_copy 0 xcore.xring.common1 0 1
Vprobe probe_copy probe_drain 0
xprobe probe_drain probe_gate 0 0 sg13_lv_nmos w=192u l=1u ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u

.ic v(xcore.xring.n1)={rail_v:.4f} v(xcore.xring.p1)={rail_v / 2:.4f}
.save v(clk_out) v(VDD) v(xcore.load_gate) i(v.xrail.vsource) i(v.xreference.vmeter) i(Vprobe)
.tran 2p {stop_time:.4g} 0 2p

.control
set numdgt=15
option noinit
run
wrdata {name}.txt v(clk_out) v(VDD)
meas tran rail_before avg i(v.xrail.vsource) from=14n to=25n
meas tran iref_before avg i(v.xreference.vmeter) from=14n to=25n
meas tran pin_before avg v(VDD) from=14n to=25n
meas tran gate_before avg v(xcore.load_gate) from=14n to=25n
{after_measure}meas tran tail_before avg i(Vprobe) from=14n to=25n
echo "result rail_before $&rail_before iref_before $&iref_before pin_before $&pin_before gate_before $&gate_before tail_before $&tail_before"
{after_echo}.endc
.end
"""


def simulate(name, control_v, rail_v, before=0.0, after=0.0, stop_time=STOP_TIME):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(deck(name, control_v, rail_v, before, after, stop_time))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    match = re.search(r"result rail_before (\S+) iref_before (\S+) pin_before (\S+) "
                      r"gate_before (\S+) tail_before (\S+)", log)
    if result.returncode != 0 or match is None or "rror" in log:
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    rail_a, iref_a, pin_before, gate_before, tail_a = (float(value) for value in match.groups())
    time, (clock, _) = read_wrdata(folder / f"{name}.txt")
    threshold = pin_before / 2
    before_hz = frequency(time, clock, threshold, start=12e-9, stop=STEP_TIME)
    pin_after = after_hz = recovery = None
    if stop_time > STEP_TIME:
        match = re.search(r"result pin_after (\S+)", log)
        if match is None:
            raise BenchError(f"no rail level after the step in {name}.log")
        pin_after = float(match.group(1))
        after_hz = frequency(time, clock, threshold, start=STEP_TIME + 3e-9, stop=STOP_TIME)
        recovery = step_recovery(time, clock, threshold)
    return {
        "macro_a": -rail_a - before,
        "iref_a": iref_a,
        "pin_before": pin_before,
        "pin_after": pin_after,
        "load_vsg": pin_before - gate_before,
        "tail_a": tail_a,
        "before_hz": before_hz,
        "after_hz": after_hz,
        "recovery": recovery,
    }


def step_recovery(time, clock, threshold):
    """Time from the step to the last clock period outside the tolerance, and whether it settled.

    The settled frequency is the mean over the last window of the run. Where a period in that
    window is itself outside the tolerance, the clock has not recovered, and the time to the
    end of the run is returned.
    """
    rises = crossings(time, clock, threshold, "rise")
    periods = np.diff(rises)
    last = periods[rises[:-1] >= time[-1] - RECOVERY_WINDOW]
    if len(last) < 2:
        raise MeasurementError(f"{len(last)} whole period(s) in the last {RECOVERY_WINDOW:g} s, need two")
    if np.max(np.abs(last / np.mean(last) - 1)) > RECOVERY_TOLERANCE:
        return time[-1] - STEP_TIME, False
    return settling_time(time, clock, threshold, STEP_TIME, RECOVERY_TOLERANCE, RECOVERY_WINDOW), True


def trim_control(rail_v, first_point):
    # secant search on vctrl for 2.0 GHz at the nominal pin level, from the current run's
    # point (its pins sit about 1 mV above nominal, which moves f by under 0.01 %) and one
    # run 0.1 V towards the target; every later point is run at the nominal pin level
    control_v, found_hz = first_point
    points = [first_point]
    second_v = control_v + (0.1 if found_hz < TARGET_HZ else -0.1)
    run = simulate(f"search_{len(points)}", second_v, rail_v, stop_time=SEARCH_STOP_TIME)
    points.append((second_v, run["before_hz"]))
    for _ in range(SEARCH_STEPS):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if abs(f1 / TARGET_HZ - 1) < SEARCH_TOLERANCE:
            break
        if f1 == f0:
            break
        guess = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        guess = min(max(guess, CONTROL_RANGE_V[0]), CONTROL_RANGE_V[1])
        if guess == v1:
            break
        run = simulate(f"search_{len(points)}", guess, rail_v, stop_time=SEARCH_STOP_TIME)
        points.append((guess, run["before_hz"]))
    return points[-1]


def main():
    # find the macro current once, so that every rail level is set at the pins
    first = simulate("current", 0.6, NOMINAL_V + 0.005, stop_time=SEARCH_STOP_TIME)
    macro_a = first["macro_a"]

    control_v, found_hz = trim_control(NOMINAL_V + macro_a * SOURCE_OHM, (0.6, first["before_hz"]))
    print(f"control_v = {control_v:.4f}")
    # the row bounds the size of the error, so its sign goes in a figure of its own
    error_pct = 100 * (found_hz / TARGET_HZ - 1)
    print(f"search_offset_pct = {error_pct:.3f}")
    print(f"search_error_pct = {abs(error_pct):.3f}")

    levels = []
    for level in LEVELS_V:
        # at the bottom of the range the step is a release, so the pins never fall below it
        before, after = (STEP_A, 0.0) if level == LEVELS_V[0] else (0.0, STEP_A)
        rail_v = level + (macro_a + before) * SOURCE_OHM
        run = simulate(f"level_{int(round(level * 100))}", control_v, rail_v, before, after)
        levels.append((level, run))
        print(f"rail_{int(round(level * 100))}_v = {run['pin_before']:.4f}")
        print(f"step_{int(round(level * 100))}_v = {run['pin_after']:.4f}")
        print(f"f_{int(round(level * 100))}_ghz = {run['before_hz'] / 1e9:.4f}")
        if level in (LEVELS_V[0], LEVELS_V[-1]):
            print(f"tail_ua_{int(round(level * 100))} = {1e6 * run['tail_a']:.2f}")
        print(f"load_vsg_{int(round(level * 100))}_v = {run['load_vsg']:.5f}")
        print(f"recovery_{int(round(level * 100))}_ns = {1e9 * run['recovery'][0]:.3f}")

    nominal = dict(levels)[NOMINAL_V]
    reference_hz = nominal["before_hz"]

    # static pushing between adjacent levels, dynamic pushing across each step
    slopes = []
    for (_, low), (_, high) in zip(levels, levels[1:]):
        slopes.append(abs(high["before_hz"] - low["before_hz"])
                      / (high["pin_before"] - low["pin_before"]) / reference_hz)
    for _, run in levels:
        slopes.append(abs(run["after_hz"] - run["before_hz"])
                      / abs(run["pin_after"] - run["pin_before"]) / reference_hz)
    print(f"pushing_pct_per_v = {100 * max(slopes):.3f}")

    # drift of the loads' Vsg over the rail levels, and the slowest recovery from a step
    vsg = [run["load_vsg"] for _, run in levels]
    print(f"load_vsg_drift_mv = {1e3 * (max(vsg) - min(vsg)):.3f}")
    for level, run in levels:
        if not run["recovery"][1]:
            print(f"pushing: the clock has not recovered within {RECOVERY_TOLERANCE:.1%} by the end of the "
                  f"run after the step at {level:.2f} V, so the time to the end is given", file=sys.stderr)
    print(f"step_recovery_ns = {1e9 * max(run['recovery'][0] for _, run in levels):.3f}")

    power_w = nominal["pin_before"] * (nominal["macro_a"] + nominal["iref_a"])
    print(f"power_mw = {1e3 * power_w:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        sys.exit(1)
