"""Plots of the main curves for the documents."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from wimclockring.measure import crossings, read_wrdata  # noqa: E402


def ring_table(tables, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for corner in ("ss_cold", "tt", "ff_hot"):
        path = tables / f"delay_{corner}.csv"
        with open(path) as handle:
            rows = [row for row in csv.DictReader(handle) if float(row["frequency_ghz"]) > 0]
        if not rows:
            raise SystemExit(f"plot_results: no oscillating point in {path}")
        axes.plot([float(row["load_vsg_v"]) for row in rows],
                  [float(row["frequency_ghz"]) for row in rows], marker="o", label=corner)
    axes.axhspan(1.8, 2.2, color="0.9", label="required band")
    axes.set_xlabel("load Vsg (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("ring_core against load drive, bench bias")
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_results: wrote {out}")


def wake(data, vdd, out):
    time, (clock, enable, ready, tail_bias) = read_wrdata(data)
    enabled = crossings(time, enable, vdd / 2, edge="rise")[0]
    rises = crossings(time, clock, vdd / 2, edge="rise")
    rises = rises[rises > enabled]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=80, sharex=True)
    upper.plot((rises[1:] - enabled) * 1e9, 1e-9 / np.diff(rises), ".", markersize=2)
    upper.set_ylabel("clk_out (GHz)")
    upper.set_title("wake at tt, 0.6 V control")
    lower.plot((time - enabled) * 1e9, tail_bias, label="tail_bias")
    lower.plot((time - enabled) * 1e9, ready, label="ready")
    lower.set_xlabel("time from enable (ns)")
    lower.set_ylabel("V")
    lower.legend()
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_results: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--wake", required=True, help="wake.txt of a wake run at tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    ring_table(Path(args.tables), Path(args.out) / "ring_frequency.png")
    wake(Path(args.wake), args.vdd, Path(args.out) / "wake_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
