"""Waveform measurements on ngspice wrdata files."""

import argparse
import sys
from pathlib import Path

import numpy as np

MIN_ROWS = 3
EDGES = ("rise", "fall", "both")


class MeasurementError(Exception):
    pass


def read_wrdata(path, columns=None):
    """Return (time, values) from a wrdata file.

    Each line holds one 'time value' pair per saved vector. values is one-dimensional for
    a file of one signal or when columns is a single index, and otherwise has one row per
    signal (all of them, or those that columns lists).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror or error})") from None

    # split into rows, allowing only a trailing newline
    lines = text.rstrip().split("\n") if text.strip() else []
    if not lines:
        raise MeasurementError(f"{path}: empty file")

    # parse every field
    rows = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            raise MeasurementError(f"{path} line {number}: blank line")
        if width is None:
            width = len(fields)
            if width % 2:
                raise MeasurementError(
                    f"{path} line {number}: {width} fields, expected time and value pairs")
        elif len(fields) != width:
            raise MeasurementError(
                f"{path} line {number}: ragged row, {len(fields)} fields where line 1 has {width}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path} line {number}: non-numeric field '{bad}'") from None
        if not all(np.isfinite(row)):
            raise MeasurementError(f"{path} line {number}: non-finite value")
        rows.append(row)
    if len(rows) < MIN_ROWS:
        raise MeasurementError(f"{path}: too few rows ({len(rows)}, need at least {MIN_ROWS})")

    # check the time columns
    data = np.array(rows)
    time = data[:, 0]
    for pair in range(1, width // 2):
        if not np.array_equal(data[:, 2 * pair], time):
            raise MeasurementError(f"{path}: time column of signal {pair} differs from signal 0")
    steps = np.diff(time)
    if np.any(steps <= 0):
        number = int(np.argmax(steps <= 0)) + 2
        raise MeasurementError(f"{path} line {number}: time does not increase ({time[number - 1]:g})")

    # pick the signals
    values = data[:, 1::2].T
    if columns is None:
        return time, values[0] if len(values) == 1 else values
    try:
        return time, values[columns]
    except IndexError:
        raise MeasurementError(
            f"{path}: no signal {columns}, the file holds {values.shape[0]}") from None


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def crossings(time, value, threshold, edge="rise"):
    """Linearly interpolated times where value crosses threshold."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, not '{edge}'")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasurementError("time and value must be one-dimensional and of equal length")

    # a sample at the threshold counts as high
    high = value >= threshold
    change = np.nonzero(high[1:] != high[:-1])[0]
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]

    # interpolate between the samples either side
    t0, t1 = time[change], time[change + 1]
    v0, v1 = value[change], value[change + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def _window(times, start, stop):
    lower = -np.inf if start is None else start
    upper = np.inf if stop is None else stop
    return times[(times >= lower) & (times <= upper)]


def frequency(time, value, threshold, start=None, stop=None):
    """Mean frequency over the whole periods between start and stop."""
    rises = _window(crossings(time, value, threshold, "rise"), start, stop)
    if len(rises) < 2:
        raise MeasurementError(
            f"frequency: {len(rises)} rising crossing(s) of {threshold:g} in the window, need two")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty_cycles(time, value, threshold, start=None, stop=None):
    """Duty of every whole cycle (rise to next rise) between start and stop."""
    rises = _window(crossings(time, value, threshold, "rise"), start, stop)
    falls = crossings(time, value, threshold, "fall")
    if len(rises) < 2:
        raise MeasurementError(f"duty: no whole cycle crosses {threshold:g} in the window")

    # rises and falls alternate, so each cycle holds exactly one fall
    index = np.searchsorted(falls, rises[:-1], side="right")
    high = falls[index] - rises[:-1]
    return high / np.diff(rises)


def duty_min(time, value, threshold, start=None, stop=None):
    return float(np.min(duty_cycles(time, value, threshold, start, stop)))


def duty_max(time, value, threshold, start=None, stop=None):
    return float(np.max(duty_cycles(time, value, threshold, start, stop)))


def duty_mean(time, value, threshold, start=None, stop=None):
    return float(np.mean(duty_cycles(time, value, threshold, start, stop)))


def settling_time(time, value, threshold, t_start, tolerance=0.01, window=20e-9):
    """Time from t_start after which every period stays within tolerance of the final period.

    The final period is the mean over the last window of the record. A period counts from
    one rising crossing to the next, and a period that straddles a change is judged whole.
    """
    time = np.asarray(time, dtype=float)
    rises = _window(crossings(time, value, threshold, "rise"), t_start, None)
    if len(rises) < 2:
        raise MeasurementError(f"settling: fewer than two rising crossings after {t_start:g} s")
    periods = np.diff(rises)

    # reference from the periods wholly inside the window
    window_start = time[-1] - window
    inside = rises[:-1] >= window_start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(
            f"settling: {np.count_nonzero(inside)} whole period(s) in the last {window:g} s, need two")
    final = np.mean(periods[inside])

    # settled from the end of the last period outside tolerance
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    settled_at = rises[0] if len(outside) == 0 else rises[outside[-1] + 1]
    if settled_at > window_start:
        raise MeasurementError(
            f"settling: a period in the last {window:g} s is beyond {tolerance:g} of the mean, "
            "so the record never settles")
    return settled_at - t_start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wimclockring.measure",
                                     description="Measure a signal in an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--threshold", type=float, required=True)
    parser.add_argument("--what", choices=("frequency", "duty", "settling"), required=True)
    parser.add_argument("--column", type=int, default=0, help="signal index in the file")
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    parser.add_argument("--t-start", type=float, default=0.0, help="reference time for settling")
    parser.add_argument("--tolerance", type=float, default=0.01)
    parser.add_argument("--window", type=float, default=20e-9)
    args = parser.parse_args(argv)

    try:
        time, value = read_wrdata(args.file, args.column)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        if args.what == "frequency":
            print(f"frequency_hz = {frequency(time, value, args.threshold, args.start, args.stop):.9g}")
        elif args.what == "duty":
            duty = duty_cycles(time, value, args.threshold, args.start, args.stop)
            print(f"duty_cycles = {len(duty)}")
            print(f"duty_min_pct = {100 * np.min(duty):.6g}")
            print(f"duty_max_pct = {100 * np.max(duty):.6g}")
            print(f"duty_mean_pct = {100 * np.mean(duty):.6g}")
        else:
            settle = settling_time(time, value, args.threshold, args.t_start,
                                   args.tolerance, args.window)
            print(f"settling_s = {settle:.9g}")
    except MeasurementError as error:
        print(f"error: {args.file}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
