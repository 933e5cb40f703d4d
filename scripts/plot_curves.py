"""Plots of the datasheet's tuning and pushing curves."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
CONTROL_CODES = ["020", "030", "040", "050", "060", "070", "080", "090", "100"]
LEVEL_CODES = ["108", "114", "120", "126", "132"]
BAND_GHZ = (1.8, 2.2)
CONTROL_ENDS_V = (0.2, 1.0)
TARGET_GHZ = 2.0
NOMINAL_V = 1.2
PUSHING_GUIDE_PER_V = 0.10
LAST_PUSHING_FIGURE = "power_mw"
DESCRIPTION = "written by scripts/plot_curves.py from signoff sim runs"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CurveError(Exception):
    pass


def read_figures(path):
    """Figures printed as 'name = number' in one bench log."""
    try:
        text = path.read_text()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror or error})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise CurveError(f"{path} line {number}: {name} is not a number ('{word}')") from None
        if not math.isfinite(value):
            raise CurveError(f"{path} line {number}: {name} is not finite")
        if name in figures:
            raise CurveError(f"{path} line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def corner_logs(folders, bench, log):
    """The log of each corner's run of bench, from signoff sim or signoff run output folders."""
    found = {}
    for folder in folders:
        runs = Path(folder) / "spec" / bench
        if not runs.is_dir():
            raise CurveError(f"{folder}: no run of bench {bench} (no {runs})")
        for corner in CORNERS:
            path = runs / corner / log
            if not path.exists():
                continue
            if corner in found:
                raise CurveError(f"{bench} at {corner} is in both {found[corner]} and {path}")
            found[corner] = path
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise CurveError(f"no {bench} run at {', '.join(missing)} in {', '.join(map(str, folders))}")
    return found


def circuit_blocks(path):
    """Text of each subcircuit in the cells.spice that signoff wrote for one run."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read ({error.strerror or error})") from None
    blocks, name = {}, None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            blocks[name] = []
        if name:
            blocks[name].append(line)
        if words and words[0].lower() == ".ends":
            name = None
    if not blocks:
        raise CurveError(f"{path}: no subcircuit")
    return {name: "\n".join(text) for name, text in blocks.items()}


def check_same_circuit(logs):
    """Fail where two runs simulated a block that differs, as when a netlist changed between runs."""
    first = {}
    for log in logs:
        cells = log.parent / "cells.spice"
        for name, text in circuit_blocks(cells).items():
            if name not in first:
                first[name] = (text, cells)
            elif first[name][0] != text:
                raise CurveError(f"{name} differs between {first[name][1]} and {cells}")


def pick(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurveError(f"{path}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def tuning_curves(folders):
    """Control voltages and frequencies in GHz at each corner, from the tuning_curve bench."""
    curves = {}
    for corner, path in corner_logs(folders, "tuning_curve", "post.log").items():
        frequencies = pick(read_figures(path), [f"f_{code}_ghz" for code in CONTROL_CODES], path)
        if min(frequencies) <= 0:
            raise CurveError(f"{path}: a frequency is not positive")
        curves[corner] = ([int(code) / 100 for code in CONTROL_CODES], frequencies)
    return curves


def pushing_curves(folders):
    """Pin levels, frequencies in GHz and the trimmed control at each corner, from the pushing bench."""
    curves = {}
    for corner, path in corner_logs(folders, "pushing", "command.log").items():
        figures = read_figures(path)

        # refuse a run that stopped early, which lacks the figure that pushing.py prints last
        pick(figures, [LAST_PUSHING_FIGURE], path)
        levels = pick(figures, [f"rail_{code}_v" for code in LEVEL_CODES], path)
        frequencies = pick(figures, [f"f_{code}_ghz" for code in LEVEL_CODES], path)
        if min(frequencies) <= 0:
            raise CurveError(f"{path}: a frequency is not positive")
        if any(high <= low for low, high in zip(levels, levels[1:])):
            raise CurveError(f"{path}: the rail levels do not rise")
        curves[corner] = (levels, frequencies, pick(figures, ["control_v"], path)[0])
    return curves


def guide_ghz(level, sign):
    return TARGET_GHZ * (1 + sign * PUSHING_GUIDE_PER_V * (level - NOMINAL_V))


def plot_tuning(curves, out, plt):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.axhspan(*BAND_GHZ, color="0.9", label="band 1.8 to 2.2 GHz")
    for end in CONTROL_ENDS_V:
        axes.axvline(end, color="0.5", linestyle=":")
    axes.plot([CONTROL_ENDS_V[0]], [BAND_GHZ[0]], "kv", label="limits at the ends")
    axes.plot([CONTROL_ENDS_V[1]], [BAND_GHZ[1]], "k^")
    for corner in CORNERS:
        axes.plot(*curves[corner], marker="o", markersize=3, label=corner)
    axes.set_xlim(0.15, 1.05)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_title("clk_out against vctrl, extracted core\n(signoff sim, tuning_curve)", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.tight_layout()
    figure.savefig(out, metadata={"Description": DESCRIPTION})
    plt.close(figure)
    print(f"plot_curves: wrote {out}")


def plot_pushing(curves, out, plt):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for corner in CORNERS:
        levels, frequencies, control = curves[corner]
        axes.plot(levels, frequencies, marker="o", markersize=3, label=f"{corner}, vctrl {control:.3f} V")

    # draw the 10 %/V guides through 2.0 GHz at 1.2 V
    low = min(min(curve[0]) for curve in curves.values()) - 0.01
    high = max(max(curve[0]) for curve in curves.values()) + 0.01
    for sign, label in ((1, "10 %/V through 2.0 GHz"), (-1, None)):
        axes.plot([low, high], [guide_ghz(low, sign), guide_ghz(high, sign)], "k--", linewidth=1,
                  label=label)
    axes.set_xlabel("VDD at the pins (V)")
    axes.set_ylabel("clk_out (GHz)")
    axes.set_title("clk_out against VDD, vctrl trimmed for 2.0 GHz at 1.2 V\n"
                   "extracted core (signoff sim, pushing)", fontsize=10)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out, metadata={"Description": DESCRIPTION})
    plt.close(figure)
    print(f"plot_curves: wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", nargs="+", required=True, metavar="FOLDER",
                        help="signoff output folders holding spec/tuning_curve/CORNER")
    parser.add_argument("--pushing", nargs="+", required=True, metavar="FOLDER",
                        help="signoff output folders holding spec/pushing/CORNER")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    # read every input before drawing
    try:
        print(f"plot_curves: reading tuning_curve runs in {' '.join(args.tuning)}")
        tuning = tuning_curves(args.tuning)
        print(f"plot_curves: reading pushing runs in {' '.join(args.pushing)}")
        pushing = pushing_curves(args.pushing)
        print("plot_curves: comparing the blocks that every run simulated")
        check_same_circuit([*corner_logs(args.tuning, "tuning_curve", "post.log").values(),
                            *corner_logs(args.pushing, "pushing", "command.log").values()])
    except CurveError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1

    # Import matplotlib only once the inputs are read, so that the tests of the readers run
    # without it.
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(args.out)
    plot_tuning(tuning, out / "tuning_curves.png", plt)
    plot_pushing(pushing, out / "pushing_curve.png", plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
