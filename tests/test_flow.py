import shutil
from pathlib import Path

import pytest

from measure import flow, waves

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    """The same report with the paths of every section in the opposite order."""
    sections = []
    for line in report.splitlines():
        if line.startswith("corner "):
            sections.append((line, [[]]))
        elif not line:
            sections[-1][1].append([])
        else:
            sections[-1][1][-1].append(line)
    lines = []
    for header, paths in sections:
        lines.append(header)
        for index, path in enumerate(reversed(paths)):
            if index:
                lines.append("")
            lines.extend(path)
    return "\n".join(lines) + "\n"


# slack

def test_worst_slack_of_each_corner():
    assert flow.corner_slack(text("corner_slack.rpt")) == {
        "setup_slack_slow_ns": -0.123,
        "hold_slack_slow_ns": 0.2693,
        "setup_slack_fast_ns": 2.1866,
        "hold_slack_fast_ns": 0.1133,
    }


def test_worst_slack_in_both_orders():
    forward = text("corner_slack.rpt")
    backward = reversed_paths(forward)
    assert backward != forward
    assert flow.corner_slack(backward) == flow.corner_slack(forward)


def test_negative_slack_in_the_last_path():
    report = text("corner_slack.rpt").replace(
        "                                        0.1133   slack (MET)",
        "                                       -0.0450   slack (VIOLATED)")
    assert flow.corner_slack(report)["hold_slack_fast_ns"] == -0.045


def test_violation_rounded_to_zero_stays_negative():
    report = text("corner_slack.rpt").replace(
        "                                        0.1133   slack (MET)",
        "                                       -0.0000   slack (VIOLATED)")
    assert flow.corner_slack(report)["hold_slack_fast_ns"] < 0


@pytest.mark.parametrize("old, new, message", [
    ("corner fast hold\n", "", "min path in section fast setup"),
    ("corner fast hold", "corner slow hold", "given twice"),
    ("corner slow hold", "corner typ hold", "unknown section"),
    ("-0.1230   slack (VIOLATED)", "-0.1230   slack (MET)", "marked MET"),
    ("1.5809   slack (MET)", "1.5809   slack (VIOLATED)", "marked VIOLATED"),
    ("2.3940   slack (MET)", "2.39.40   slack (MET)", "unparsed slack line"),
    ("2.3940   slack (MET)", "INF   slack (MET)", "unparsed slack line"),
    ("Path Type: max\nCorner: slow\n                                        2.3940",
     "Path Type: min\nCorner: slow\n                                        2.3940", "min path in section slow setup"),
    ("Path Type: min\nCorner: fast\n                                        0.1133",
     "Path Type: min\nCorner: slow\n                                        0.1133", "corner slow in section fast hold"),
])
def test_damaged_slack_report_fails(old, new, message):
    report = text("corner_slack.rpt")
    damaged = report.replace(old, new, 1)
    assert damaged != report
    with pytest.raises(waves.MeasureError, match=message):
        flow.corner_slack(damaged)


def test_missing_section_fails():
    report = text("corner_slack.rpt")
    cut = report[:report.index("corner fast hold")]
    with pytest.raises(waves.MeasureError, match="no slack for fast hold"):
        flow.corner_slack(cut)


def test_section_without_paths_fails():
    report = text("corner_slack.rpt").replace("corner fast setup\n", "corner fast setup\nNo paths found.\n")
    with pytest.raises(waves.MeasureError, match="no paths"):
        flow.corner_slack(report)


def test_empty_slack_report_fails():
    with pytest.raises(waves.MeasureError, match="no slack"):
        flow.corner_slack("")


# routing and antennas

def test_clean_route():
    assert flow.route_violations("", text("route_clean.log")) == 0


def test_route_violations_counted():
    assert flow.route_violations(text("route_drc_two.rpt"), text("route_two.log")) == 2


@pytest.mark.parametrize("report, log, message", [
    ("route_drc_two.rpt", "route_clean.log", "lists 2 violations and the route log 0"),
    (None, "route_two.log", "lists 0 violations and the route log 2"),
])
def test_route_report_and_log_disagree(report, log, message):
    with pytest.raises(waves.MeasureError, match=message):
        flow.route_violations(text(report) if report else "", text(log))


def test_route_log_without_count_fails():
    log = "\n".join(line for line in text("route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(waves.MeasureError, match="count of detailed route violations"):
        flow.route_violations("", log)


def test_unfinished_route_fails():
    log = text("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(waves.MeasureError, match="did not complete"):
        flow.route_violations("", log)


def test_clean_antennas():
    assert flow.antenna_violations("", text("route_clean.log")) == 0


def test_antenna_violation_counted():
    assert flow.antenna_violations(text("antenna_one.log"), text("route_antenna_one.log")) == 1


def test_antenna_report_and_log_disagree():
    with pytest.raises(waves.MeasureError, match="lists 1 nets and the route log 0"):
        flow.antenna_violations(text("antenna_one.log"), text("route_clean.log"))


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in text("route_clean.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(waves.MeasureError, match="count of antenna violations"):
        flow.antenna_violations("", log)


# constraints

def test_clean_setup_check():
    assert flow.setup_warnings("") == 0


def test_setup_warnings_counted():
    assert flow.setup_warnings(text("check_setup_late.rpt")) == 2


def test_garbled_setup_check_fails():
    with pytest.raises(waves.MeasureError, match="unparsed check_setup line"):
        flow.setup_warnings(text("check_setup_late.rpt").replace("Warning: There is 1 unconstrained", "There is 1"))


# cells

def test_cells_without_fill():
    assert flow.cell_usage(text("final_report.log")) == {"cells": 2728, "area_um2": 43858.0}


@pytest.mark.parametrize("old, new, message", [
    ("  Total                                 18939  101199.97\n", "", "no total|unparsed"),
    ("  Inverter                                104     566.09", "  Inverter                                1o4     566.09",
     "unparsed cell type line"),
    ("Cell type report:", "Cell report:", "no cell type report"),
    ("Design area 43858 um^2 43% utilization.", "Design area unknown", "no design area"),
])
def test_damaged_final_log_fails(old, new, message):
    damaged = text("final_report.log").replace(old, new)
    assert damaged != text("final_report.log")
    with pytest.raises(waves.MeasureError, match=message):
        flow.cell_usage(damaged)


# a whole run folder

def run_folder(root):
    reports = root / "reports" / flow.STAGE
    logs = root / "logs" / flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (reports / "6_check_setup.rpt").write_text("")
    shutil.copy(CASES / "corner_slack.rpt", reports / "6_corner_slack.rpt")
    shutil.copy(CASES / "route_clean.log", logs / "5_2_route.log")
    shutil.copy(CASES / "final_report.log", logs / "6_report.log")
    return root


def test_figures_of_a_run(tmp_path):
    result = flow.figures(run_folder(tmp_path))
    assert result["route_violations"] == 0
    assert result["antenna_violations"] == 0
    assert result["setup_slack_slow_ns"] == -0.123
    assert result["setup_warnings"] == 0
    assert result["cells"] == 2728


@pytest.mark.parametrize("missing", [
    "reports/5_route_drc.rpt",
    "reports/drt_antennas.log",
    "reports/6_corner_slack.rpt",
    "reports/6_check_setup.rpt",
    "logs/5_2_route.log",
    "logs/6_report.log",
])
def test_missing_report_fails(tmp_path, missing):
    root = run_folder(tmp_path)
    kind, name = missing.split("/")
    (root / kind / flow.STAGE / name).unlink()
    with pytest.raises(waves.MeasureError, match="missing report"):
        flow.figures(root)


def test_empty_slack_report_in_a_run_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "reports" / flow.STAGE / "6_corner_slack.rpt").write_text("")
    with pytest.raises(waves.MeasureError, match="no slack"):
        flow.figures(root)
