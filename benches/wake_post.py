"""Settling, ready and clock figures of the wake and rewake benches."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import (MeasurementError, crossings, frequency,  # noqa: E402
                                  read_wrdata, settling_time)

FINAL_WINDOW = 20e-9


def settled_swing(time, value, vdd, start):
    # read each level halfway between its edges, so the overshoot at the edges is left out
    rises = crossings(time, value, vdd / 2, edge="rise")
    falls = crossings(time, value, vdd / 2, edge="fall")
    rises, falls = rises[rises > start], falls[falls > start]
    highs = [np.interp((rise + falls[falls > rise][0]) / 2, time, value)
             for rise in rises[:-1] if np.any(falls > rise)]
    lows = [np.interp((fall + rises[rises > fall][0]) / 2, time, value)
            for fall in falls if np.any(rises > fall)]
    if not highs or not lows:
        raise MeasurementError("no whole clk_out cycle for the swing")
    return float(np.mean(highs) - np.mean(lows))


def read_signals(path, count):
    time, values = read_wrdata(path)
    if values.ndim != 2 or len(values) != count:
        found = 1 if values.ndim == 1 else len(values)
        raise MeasurementError(f"{path}: {found} signal(s), expected {count}")
    return time, values


def wake_edge(time, enable, vdd):
    """The one rising enable edge of a run that starts asleep."""
    rises = crossings(time, enable, vdd / 2, edge="rise")
    if len(rises) != 1:
        raise MeasurementError(f"expected one enable edge, found {len(rises)}")
    return rises[0]


def rewake_edge(time, enable, ready, vdd):
    """The rising enable edge of a run that starts awake, sleeps once and wakes again."""
    if enable[0] < vdd / 2:
        raise MeasurementError("enable starts low, expected a run that starts awake")
    falls = crossings(time, enable, vdd / 2, edge="fall")
    rises = crossings(time, enable, vdd / 2, edge="rise")
    if len(falls) != 1 or len(rises) != 1:
        raise MeasurementError(
            f"expected one enable fall and one rise, found {len(falls)} and {len(rises)}")
    if rises[0] < falls[0]:
        raise MeasurementError("enable rose before it fell")

    # the sleep must have cleared ready
    if np.interp(rises[0], time, ready) >= vdd / 2:
        raise MeasurementError("ready still high when enable rose again")
    return rises[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--after-sleep", action="store_true",
                        help="read rewake.txt, a run that starts awake and sleeps once")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    # take enable and ready at the macro pins
    if args.after_sleep:
        time, (clock, enable, ready, tail_bias, reference) = read_signals(
            folder / "rewake.txt", 5)
        enabled = rewake_edge(time, enable, ready, vdd)
    else:
        time, (clock, enable, ready, tail_bias) = read_signals(folder / "wake.txt", 4)
        enabled = wake_edge(time, enable, vdd)
    ready_edges = crossings(time, ready, vdd / 2, edge="rise")
    if args.after_sleep:
        ready_edges = ready_edges[ready_edges > enabled]
    if len(ready_edges) == 0:
        raise MeasurementError("ready never rose")
    if ready_edges[0] < enabled:
        raise MeasurementError("ready rose before enable")
    ready_ns = (ready_edges[0] - enabled) * 1e9

    # settle clk_out against its last 20 ns
    settle_ns = settling_time(time, clock, vdd / 2, enabled, tolerance=0.01,
                              window=FINAL_WINDOW) * 1e9
    final = time >= time[-1] - FINAL_WINDOW
    clock_ghz = frequency(time, clock, vdd / 2, start=time[-1] - FINAL_WINDOW) / 1e9
    swing_pct = 100 * settled_swing(time, clock, vdd, time[-1] - FINAL_WINDOW) / vdd

    # first clk_out edge after enable
    starts = crossings(time, clock, vdd / 2, edge="rise")
    starts = starts[starts > enabled]
    if len(starts) == 0:
        raise MeasurementError("clk_out never toggled after enable")
    ring_start_ns = (starts[0] - enabled) * 1e9

    # tail_bias within 1 % of its final value for good
    tail_final = tail_bias[final].mean()
    outside = np.where((time > enabled) & (np.abs(tail_bias - tail_final) > 0.01 * tail_final))[0]
    if len(outside) == 0:
        raise MeasurementError("tail_bias never left its final band after enable")
    bias_settle_ns = (time[min(outside[-1] + 1, len(time) - 1)] - enabled) * 1e9

    print(f"settle_ns = {settle_ns:.3f}")
    print(f"ready_ns = {ready_ns:.3f}")
    print(f"ready_margin_ns = {ready_ns - settle_ns:.3f}")
    print(f"clock_ghz = {clock_ghz:.4f}")
    print(f"clock_swing_pct = {swing_pct:.2f}")
    print(f"bias_settle_ns = {bias_settle_ns:.3f}")
    print(f"ring_start_ns = {ring_start_ns:.3f}")
    if args.after_sleep:
        print(f"reference_at_wake_v = {np.interp(enabled, time, reference):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        sys.exit(1)
