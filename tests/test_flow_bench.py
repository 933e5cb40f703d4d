"""Tests of the report parsing in benches/flow.py, on hand-written report excerpts (tests/cases/flow_*)."""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_router_report_clean_is_zero():
    assert flow.route_drc_markers(case("flow_route_drc_clean.rpt")) == 0


def test_router_report_counts_each_violation():
    assert flow.route_drc_markers(case("flow_route_drc_two.rpt")) == 2


def test_router_report_without_places_is_garbled():
    with pytest.raises(flow.ReportError, match="garbled"):
        flow.route_drc_markers(case("flow_route_drc_garbled.rpt"))


def test_router_metric_is_the_final_count_not_an_iteration():
    assert flow.route_drc_metric(case("flow_route_metrics.json")) == 2


@pytest.mark.parametrize("text", [case("flow_route_metrics_missing.json"), "", "{\"detailedroute__route__drc_errors\": \"x\"}"])
def test_router_metric_missing_or_wrong_fails(text):
    with pytest.raises(flow.ReportError):
        flow.route_drc_metric(text)


def test_klayout_clean_report_has_no_marker():
    assert flow.klayout_markers(case("flow_klayout_clean.lyrdb")) == (0, [])


def test_klayout_markers_counted_with_their_rules():
    assert flow.klayout_markers(case("flow_klayout_markers.lyrdb")) == (3, ["M1.b", "M2.j"])


@pytest.mark.parametrize("text", [case("flow_klayout_truncated.lyrdb"), "", "<report-database></report-database>", "<html/>"])
def test_klayout_unreadable_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.klayout_markers(text)


def test_sta_slacks_and_corner():
    text = case("flow_sta_slow.rpt")
    assert flow.sta_corner(text) == "slow"
    assert flow.worst_slack(text, "max") == pytest.approx(0.2084)
    assert flow.worst_slack(text, "min") == pytest.approx(0.38)


def test_sta_negative_slack_is_read_as_negative():
    text = case("flow_sta_fast_violated.rpt")
    assert flow.sta_corner(text) == "fast"
    assert flow.worst_slack(text, "min") == pytest.approx(-0.0312)


def test_sta_without_constrained_path_fails():
    with pytest.raises(flow.ReportError, match="no constrained path"):
        flow.worst_slack(case("flow_sta_unconstrained.rpt"), "max")


def test_sta_cut_short_fails():
    with pytest.raises(flow.ReportError, match="expected one"):
        flow.worst_slack(case("flow_sta_cut.rpt"), "min")


def test_sta_report_must_name_its_corner():
    with pytest.raises(flow.ReportError):
        flow.sta_corner("worst slack max 0.1\n")


def finished_run(folder, router="flow_route_drc_clean.rpt", metrics=None, lyrdb="flow_klayout_clean.lyrdb",
                 slow="flow_sta_slow.rpt", fast="flow_sta_fast_violated.rpt", drc_log="... No DRC violations detected ...\nTotal DRC Run time: 68 s\n"):
    """A work folder laid out as run_flow.sh leaves it, from the excerpts."""
    results, reports, logs = folder / flow.RESULTS, folder / flow.REPORTS, folder / flow.LOGS
    for path in (results, reports, logs, folder / "drc", folder / "sta"):
        path.mkdir(parents=True, exist_ok=True)
    for name in flow.FINAL_FILES:
        (results / name).write_text("x")
    (logs / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    shutil.copy(CASES / router, reports / "5_route_drc.rpt")
    count = flow.route_drc_markers(case(router))
    (logs / "5_2_route.json").write_text(metrics if metrics is not None else json.dumps({"detailedroute__route__drc_errors": count}))
    shutil.copy(CASES / lyrdb, folder / "drc" / "6_final_wake_sequencer_full.lyrdb")
    (folder / "drc.log").write_text(drc_log)
    shutil.copy(CASES / slow, folder / "sta" / "slow.rpt")
    shutil.copy(CASES / fast, folder / "sta" / "fast.rpt")
    return folder


def test_figures_of_a_finished_run(tmp_path):
    work = finished_run(tmp_path, router="flow_route_drc_two.rpt", lyrdb="flow_klayout_markers.lyrdb",
                        drc_log="Violated rules are : {'M1.b', 'M2.j'}\nTotal DRC Run time: 68 s\n")
    assert flow.figures(work) == (5, pytest.approx(0.2084), pytest.approx(-0.0312))


def test_figures_fail_when_the_flow_stopped_early(tmp_path):
    work = finished_run(tmp_path)
    (work / flow.RESULTS / "6_final.gds").unlink()
    with pytest.raises(flow.ReportError, match="stopped early"):
        flow.figures(work)


def test_figures_fail_when_router_report_and_metrics_disagree(tmp_path):
    work = finished_run(tmp_path, metrics=json.dumps({"detailedroute__route__drc_errors": 4}))
    with pytest.raises(flow.ReportError, match="metrics say 4"):
        flow.figures(work)


def test_figures_fail_when_klayout_did_not_finish(tmp_path):
    work = finished_run(tmp_path, drc_log="Executing rule M1.b\n")
    with pytest.raises(flow.ReportError, match="KLayout DRC"):
        flow.figures(work)


def test_figures_fail_when_sta_corners_are_swapped(tmp_path):
    work = finished_run(tmp_path, slow="flow_sta_fast_violated.rpt", fast="flow_sta_slow.rpt")
    with pytest.raises(flow.ReportError, match="slow and the fast"):
        flow.figures(work)


def test_figures_fail_without_an_sta_report(tmp_path):
    work = finished_run(tmp_path)
    (work / "sta" / "fast.rpt").unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(work)


def density_run(tmp_path, lyrdb, log):
    folder = tmp_path / "work"
    (folder / "density").mkdir(parents=True)
    if lyrdb:
        shutil.copy(CASES / lyrdb, folder / "density" / "6_final_wake_sequencer_density.lyrdb")
    (folder / "density.log").write_text(log)
    return folder


def test_density_markers_are_counted(tmp_path):
    work = density_run(tmp_path, "flow_klayout_markers.lyrdb",
                       "Violated rules are : {'M1.b', 'M2.j'}\nTotal DRC Run time: 3 s\n")
    assert flow.density_figure(work) == 3


def test_clean_density_run(tmp_path):
    work = density_run(tmp_path, "flow_klayout_clean.lyrdb",
                       "No DRC violations detected\nTotal DRC Run time: 3 s\n")
    assert flow.density_figure(work) == 0


@pytest.mark.parametrize("lyrdb, log", [
    ("flow_klayout_clean.lyrdb", "Total DRC Run time: 3 s\n"),
    ("flow_klayout_markers.lyrdb", "Executing rule M1.j\n"),
    (None, "No DRC violations detected\nTotal DRC Run time: 3 s\n"),
    ("flow_klayout_truncated.lyrdb", "Total DRC Run time: 3 s\n"),
])
def test_density_run_that_cannot_be_read_fails(tmp_path, lyrdb, log):
    work = density_run(tmp_path, lyrdb, log)
    with pytest.raises(flow.ReportError):
        flow.density_figure(work)
