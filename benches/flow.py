#!/usr/bin/env python3
"""flow bench: the wake sequencer through the stock OpenROAD flow on ihp-sg13g2, and its figures.

Runs flow/run_flow.sh in a work folder ($SIGNOFF_DIR/orfs under signoff, build/flow alone), then prints
    drc_violations = N     detailed-route DRC markers plus the kit's KLayout DRC markers (main and
                           extra rules, density left out) on the final GDS
    setup_slack_ns = X     worst setup slack at the slow corner (1.08 V, 125 C, RC x 1.11)
    hold_slack_ns = X      worst hold slack at the fast corner (1.32 V, -40 C, RC x 0.89)
    density_violations = N markers of the kit's density rules, run alone on the final GDS
The slacks come from flow/sta.tcl, one Liberty loaded at a time, with the SDC's 5 % derate.
Exits non-zero when a step fails or a report or a number is missing.
"""

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = Path("results/ihp-sg13g2/wake_sequencer/base")
REPORTS = Path("reports/ihp-sg13g2/wake_sequencer/base")
LOGS = Path("logs/ihp-sg13g2/wake_sequencer/base")
FINAL_FILES = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")
LARGEST_SLACK_NS = 1e6  # OpenSTA gives about 1e30 where no path is constrained


class ReportError(Exception):
    """A report or a number that the bench must read is missing or garbled."""


def route_drc_markers(text):
    """Markers in the detailed router's report (5_route_drc.rpt): one 'violation type:' line each."""
    markers = re.findall(r"(?m)^\s*violation type:", text)
    places = re.findall(r"(?m)^\s*bbox = \(.*\) on Layer \S+", text)
    if len(places) != len(markers):
        raise ReportError(f"router DRC report garbled: {len(markers)} violation types but {len(places)} places")
    return len(markers)


def route_drc_metric(text):
    """The router's own count, detailedroute__route__drc_errors, from its metrics (5_2_route.json)."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as problem:
        raise ReportError(f"no detailedroute__route__drc_errors in the router's metrics ({problem!r})") from None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"router DRC count is not a count: {value!r}")
    return value


def klayout_markers(text):
    """Markers (items) in a KLayout report database (.lyrdb) and the rules that they break."""
    try:
        root = ET.fromstring(text)
    except ET.ParseError as problem:
        raise ReportError(f"KLayout report unreadable: {problem}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError("KLayout report has no report-database items")
    rules = [item.findtext("category", "?").strip("'") for item in root.find("items").findall("item")]
    return len(rules), sorted(set(rules))


def worst_slack(text, kind):
    """The line 'worst slack max|min X' that report_worst_slack writes in flow/sta.tcl's report."""
    found = re.findall(rf"(?m)^worst slack {kind} (\S+)\s*$", text)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"worst slack {kind} is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise ReportError(f"worst slack {kind} is {found[0]}: no constrained path")
    return value


def sta_corner(text):
    """The corner named on the first line of flow/sta.tcl's report."""
    match = re.match(r"corner (\w+)\n", text)
    if not match:
        raise ReportError("STA report does not name its corner")
    return match[1]


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def klayout_run(work, name, kind, label):
    """Markers and rules of one run_drc.py run, which must have ended and agree with its log."""
    log = read(work / f"{name}.log")
    if "Total DRC Run time" not in log:
        raise ReportError(f"the {label} did not run to its end ({name}.log)")
    markers, rules = klayout_markers(read(work / name / f"6_final_wake_sequencer_{kind}.lyrdb"))
    if markers == 0 and "No DRC violations detected" not in log:
        raise ReportError(f"{label} found no marker but did not pass ({name}.log)")
    return markers, rules


def figures(work):
    """(drc_violations, setup_slack_ns, hold_slack_ns) from the reports of a finished run in work."""
    for name in FINAL_FILES:
        if not (work / RESULTS / name).is_file() or (work / RESULTS / name).stat().st_size == 0:
            raise ReportError(f"the flow stopped early: no {RESULTS / name}")
    if "Complete detail routing" not in read(work / LOGS / "5_2_route.log"):
        raise ReportError("the detailed router did not complete")

    router = route_drc_markers(read(work / REPORTS / "5_route_drc.rpt"))
    metric = route_drc_metric(read(work / LOGS / "5_2_route.json"))
    if router != metric:
        raise ReportError(f"router DRC report has {router} markers but its metrics say {metric}")
    deck, rules = klayout_run(work, "drc", "full", "KLayout DRC")
    print(f"flow: router DRC markers {router}, KLayout deck markers {deck}"
          + (f" (rules {', '.join(rules)})" if rules else "") + ", density rules counted apart")

    slow, fast = read(work / "sta" / "slow.rpt"), read(work / "sta" / "fast.rpt")
    if (sta_corner(slow), sta_corner(fast)) != ("slow", "fast"):
        raise ReportError("STA reports are not of the slow and the fast corner")
    setup, hold = worst_slack(slow, "max"), worst_slack(fast, "min")
    print(f"flow: also hold {worst_slack(slow, 'min'):.4f} ns at slow and setup {worst_slack(fast, 'max'):.4f} ns at fast")
    return router + deck, setup, hold


def density_figure(work):
    """Markers of the kit's density rules, run alone on the final GDS."""
    markers, rules = klayout_run(work, "density", "density", "KLayout density run")
    print("flow: density markers " + str(markers) + (f" (rules {', '.join(rules)})" if rules else ""))
    return markers


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    process = subprocess.Popen(["bash", str(ROOT / "flow" / "run_flow.sh"), str(work)], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print("| " + line.rstrip("\n"), flush=True)  # never read as 'name = number'
    if process.wait() != 0:
        print(f"flow: run_flow.sh failed (exit status {process.returncode})")
        return 1
    try:
        drc, setup, hold = figures(work)
        density = density_figure(work)
    except ReportError as problem:
        print(f"flow: {problem}")
        return 1
    print(f"drc_violations = {drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"density_violations = {density}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
