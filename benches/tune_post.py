"""Frequency and duty of clk_out at the two ends of the control range."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import MeasurementError, duty_cycles, frequency, read_wrdata  # noqa: E402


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


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"tune_post: {error}", file=sys.stderr)
        sys.exit(1)
