"""Plots of the ring model for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "scripts"))
from plot_curves import CurveError, tuning_curves  # noqa: E402
from wimclockring.model import ModelError, RingModel, load_parameters  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COMPARED = ["tt", "ss_hot", "ff_cold"]
OFFSETS_HZ = np.logspace(6, 8, 41)
LIMIT_DBC = -105.0
STRETCH_DBC = -110.0


def model_runs(folders):
    """RingModel of each corner, from the parameter files of signoff's model runs."""
    models = {}
    for folder in folders:
        for corner in CORNERS:
            path = Path(folder) / "spec" / "model" / corner / "model_parameters.json"
            if path.exists():
                if corner in models:
                    raise CurveError(f"model parameters for {corner} found twice, last in {path}")
                models[corner] = RingModel(load_parameters(path))
    missing = [corner for corner in CORNERS if corner not in models]
    if missing:
        raise CurveError(f"no model run at {', '.join(missing)} in {', '.join(map(str, folders))}")
    return models


def model_against_transistors(models, curves, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    control = np.linspace(0.2, 1.0, 81)
    for corner, colour in zip(COMPARED, ("C0", "C1", "C2")):
        model = models[corner]
        axes.plot(control, [model.frequency_hz(v) / 1e9 for v in control], color=colour,
                  label=f"{corner} model")
        volts, ghz = curves[corner]
        axes.plot(volts, ghz, "o", color=colour, label=f"{corner} transistors")
        axes.plot([0.6], [model.frequency_hz(0.6) / 1e9], "x", color="k", markersize=8)
    axes.axhspan(1.8, 2.2, color="0.92")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("model estimate (lines) against clk_out of the extracted macro\n(points, signoff sim of tuning_curve)", fontsize=10)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}")


def phase_noise(models, out):
    worst = max(CORNERS, key=lambda corner: models[corner].phase_noise_dbc(10e6))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    model = models["tt"]
    terms = [("stages, equation 3", model.stage_dbc), ("converter on load_gate", model.load_gate_dbc),
             ("mirror on tail_bias", model.tail_bias_dbc), ("sum at tt", model.phase_noise_dbc)]
    for (label, term), style in zip(terms, ("--", "--", "--", "-")):
        axes.semilogx(OFFSETS_HZ, [term(offset) for offset in OFFSETS_HZ], style, label=label)
    if worst != "tt":
        axes.semilogx(OFFSETS_HZ, [models[worst].phase_noise_dbc(offset) for offset in OFFSETS_HZ],
                      "-", color="k", label=f"sum at {worst} (worst)")
    axes.plot([10e6], [LIMIT_DBC], "v", color="r", label="limit at 10 MHz")
    axes.plot([10e6], [STRETCH_DBC], "v", color="0.5", label="stretch at 10 MHz")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("phase noise, model estimate, bias noise read at 10 MHz")
    axes.grid(True, which="both", color="0.9")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot_model: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", nargs="+", required=True,
                        help="signoff output folders with model runs at the five corners")
    parser.add_argument("--tuning", nargs="+", required=True,
                        help="signoff output folders with tuning_curve runs at the five corners")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        models = model_runs(args.model)
        curves = tuning_curves(args.tuning)
        out = Path(args.out)
        model_against_transistors(models, curves, out / "model_frequency.png")
        phase_noise(models, out / "phase_noise.png")
    except (CurveError, ModelError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
