"""Frequency of clk_out at each control step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import MeasurementError, crossings, frequency, read_wrdata  # noqa: E402

CODES = ["020", "030", "040", "050", "060", "070", "080", "090", "100"]
START_S = 21e-9
MIN_PERIODS = 10


def step_frequency(path, threshold):
    time, clock = read_wrdata(path)
    if time[-1] <= START_S:
        raise MeasurementError(f"{path}: the record ends at {time[-1]:.3g} s, before {START_S:.3g} s")

    # count whole periods after the start, then average them
    rises = crossings(time, clock, threshold, edge="rise")
    periods = int((rises >= START_S).sum()) - 1
    if periods < MIN_PERIODS:
        raise MeasurementError(f"{path}: {max(periods, 0)} whole periods after {START_S:.3g} s, "
                               f"need {MIN_PERIODS}")
    return frequency(time, clock, threshold, start=START_S)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    for code in CODES:
        hz = step_frequency(folder / f"tuning_{code}.txt", vdd / 2)
        print(f"f_{code}_ghz = {hz / 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tuning_curve_post: {error}", file=sys.stderr)
        sys.exit(1)
