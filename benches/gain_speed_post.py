"""Frequency of the drawn ring where the stage's primary gain falls to 2, from the Vsg ladder."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import MeasurementError  # noqa: E402

GAIN_FLOOR = 2.0


def read_ladder(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: no ladder written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 3:
        raise MeasurementError(f"{path}: expected the Vsg, gain and frequency lines, found {len(lines)}")
    try:
        vsg, gain, ghz = (np.array([float(value) for value in line]) for line in lines)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not len(vsg) == len(gain) == len(ghz) or len(vsg) < 2:
        raise MeasurementError(f"{path}: lines of unequal length")
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(ghz)) or np.any(ghz < 0):
        raise MeasurementError(f"{path}: a gain or frequency is not a number")
    if ghz[0] == 0:
        raise MeasurementError(f"{path}: the ring does not run with the loads off")
    return vsg, gain, ghz


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vsg, gain, ghz = read_ladder(folder / "gain_speed.txt")
    # a frequency of 0 is a ring that has stopped
    for level, stage_gain, frequency in zip(vsg, gain, ghz):
        tag = f"{level:.2f}".replace(".", "p")
        print(f"gain_vsg_{tag} = {stage_gain:.4f}")
        print(f"ghz_vsg_{tag} = {frequency:.4f}")
    print(f"gain_times_ghz_max = {np.max(gain * ghz):.4f}")

    # the first step of the ladder on which the gain falls through the floor
    below = np.where(gain < GAIN_FLOOR)[0]
    if len(below) == 0:
        print(f"ghz_at_gain_floor = {ghz[-1]:.4f}")
        print("gain_floor_reached = 0")
        return
    step = below[0]
    if step == 0:
        raise MeasurementError(f"the gain is under {GAIN_FLOOR} with the loads off")
    if ghz[step] == 0:
        raise MeasurementError(f"the ring stopped at Vsg {vsg[step]:.2f} V, before its gain fell to {GAIN_FLOOR}")
    share = (gain[step - 1] - GAIN_FLOOR) / (gain[step - 1] - gain[step])
    print(f"ghz_at_gain_floor = {ghz[step - 1] + share * (ghz[step] - ghz[step - 1]):.4f}")
    print(f"vsg_at_gain_floor = {vsg[step - 1] + share * (vsg[step] - vsg[step - 1]):.4f}")
    print("gain_floor_reached = 1")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"gain_speed_post: {error}", file=sys.stderr)
        sys.exit(1)
