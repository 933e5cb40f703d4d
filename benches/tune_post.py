"""Frequency and duty of clk_out at the two ends of the control range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import (MeasurementError, crossings, duty_cycles,  # noqa: E402
                                  frequency, read_wrdata)


def stage_delays(path, start):
    # stage k turns when its output difference p(k) - n(k) rises through zero
    time, phases = read_wrdata(path)
    turns = []
    for stage in range(4):
        edges = crossings(time, phases[2 * stage] - phases[2 * stage + 1], 0.0, edge="rise")
        turns.append(edges[edges > start])
    if min(len(edges) for edges in turns) < 3:
        raise MeasurementError(f"{path}: fewer than three turns of a stage after {start:.3g} s")
    period = np.mean(np.diff(turns[0]))

    # phase of each stage against stage 1, then the step from the stage before
    reference = turns[0][1]
    phase = [((edges[np.argmin(np.abs(edges - reference))] - reference) / period * 360) % 360
             for edges in turns]
    # the wrap inverts, so stage 1 is measured from stage 4 less 180 degrees
    steps = [(phase[0] + 180 - phase[3]) % 360]
    steps += [(phase[stage] - phase[stage - 1]) % 360 for stage in (1, 2, 3)]
    return steps


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    duties = []
    for end, name in (("low", "f_low_ghz"), ("high", "f_high_ghz")):
        time, value = read_wrdata(folder / f"tune_{end}.txt")
        # judge the last 20 ns, after the ring and the divider have settled
        start = time[-1] - 20e-9
        print(f"{name} = {frequency(time, value, vdd / 2, start=start) / 1e9:.4f}")
        duties.extend(duty_cycles(time, value, vdd / 2, start=start))
    print(f"duty_min_pct = {100 * min(duties):.3f}")
    print(f"duty_max_pct = {100 * max(duties):.3f}")
    steps = stage_delays(folder / "tune_phases.txt", start)
    for stage, step in enumerate(steps, 1):
        print(f"stage{stage}_deg = {step:.2f}")
    print(f"stage_delay_spread_pct = {100 * (max(steps) - min(steps)) / np.mean(steps):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
