"""Supply pushing of the ring split into its terms, from the pushing_terms deck."""

import os
import re
import sys
from pathlib import Path

LEVELS_V = (1.08, 1.2, 1.32)
IREF_STEP = 0.02
VSG_STEP_V = 0.005


class TermsError(RuntimeError):
    pass


def read_runs(log_text):
    levels = {}
    for match in re.finditer(r"^level (\S+) macro_ghz (\S+) held_ghz (\S+) tail_ua (\S+)", log_text, re.M):
        level, *values = (float(value) for value in match.groups())
        levels[round(level, 3)] = values
    missing = [level for level in LEVELS_V if level not in levels]
    if missing:
        raise TermsError(f"no run at {missing} V in the log")
    plus = re.search(r"^iref_plus held_ghz (\S+) tail_ua (\S+)", log_text, re.M)
    vsg_plus = re.search(r"^vsg_plus held_ghz (\S+)", log_text, re.M)
    vsg = re.search(r"^load_vsg_v = (\S+)", log_text, re.M)
    if plus is None or vsg_plus is None or vsg is None:
        raise TermsError("the sensitivity runs are missing from the log")
    values = [value for run in levels.values() for value in run]
    values += [float(plus.group(1)), float(plus.group(2)), float(vsg_plus.group(1))]
    if not all(value > 0 for value in values):
        raise TermsError("a frequency or tail current in the log is not positive")
    return levels, tuple(float(value) for value in plus.groups()), float(vsg_plus.group(1)), float(vsg.group(1))


def terms(levels, plus, vsg_plus_ghz):
    low, nominal, high = (levels[level] for level in LEVELS_V)
    span = LEVELS_V[-1] - LEVELS_V[0]

    # static slopes over the whole rail range, in %/V of the frequency at 1.2 V
    whole = 100 * (high[0] - low[0]) / span / nominal[0]
    held = 100 * (high[1] - low[1]) / span / nominal[1]

    # tail term: the tail current's drift times the ring's sensitivity to it
    plus_ghz, plus_tail_ua = plus
    sensitivity = ((plus_ghz / nominal[1]) - 1) / ((plus_tail_ua / nominal[2]) - 1)
    tail_drift = (high[2] - low[2]) / nominal[2]
    tail = 100 * sensitivity * tail_drift / span

    load_sensitivity_ghz_per_v = (vsg_plus_ghz - nominal[1]) / VSG_STEP_V
    return {
        "pushing_static_pct_per_v": whole,
        "converter_pct_per_v": whole - held,
        "held_pct_per_v": held,
        "tail_pct_per_v": tail,
        "rest_pct_per_v": held - tail,
        "tail_drift_pct": 100 * tail_drift,
        "tail_sensitivity": sensitivity,
        "load_sensitivity_ghz_per_v": load_sensitivity_ghz_per_v,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise TermsError(f"no log at {log}")
    levels, plus, vsg_plus_ghz, vsg = read_runs(log.read_text())
    print(f"load_vsg_v = {vsg:.4f}")
    for name, value in terms(levels, plus, vsg_plus_ghz).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except TermsError as error:
        print(f"pushing_terms_post: {error}", file=sys.stderr)
        sys.exit(1)
