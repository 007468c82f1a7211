"""Flow bench: the logic through the kit's stock OpenROAD flow, with the figures of the flow's own reports."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from measure import waves

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "fanclk_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
FLOW_MINUTES = 40

DRC_ENTRY = re.compile(r"violation type: ")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_ENTRY = re.compile(r"^Net: \S+", re.MULTILINE)
SECTION = re.compile(r"corner (\w+) (\w+)")
SLACK = re.compile(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)")
PATH_TYPE = re.compile(r"Path Type: (\w+)")
PATH_CORNER = re.compile(r"Corner: (\w+)")
CELL_HEADER = "Cell type report:"
CELL_ROW = re.compile(r"\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)")
DESIGN_AREA = re.compile(r"Design area (\d+(?:\.\d+)?) um\^2 (\d+)% utilization\.")


def read(path):
    """Text of one of the flow's reports; a missing file raises, an empty one is returned as it is."""
    path = Path(path)
    if not path.is_file():
        raise waves.MeasureError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(pattern, text, what):
    counts = [int(match[1]) for match in pattern.finditer(text)]
    if not counts:
        raise waves.MeasureError(f"no {what} in the log")
    return counts[-1]


def route_violations(report, log):
    """Detailed route violations: the route log's last count, which the DRC report must repeat."""
    count = last_count(DRC_COUNT, log, "count of detailed route violations")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise waves.MeasureError("detailed routing did not complete")
    entries = len(DRC_ENTRY.findall(report))
    if entries != count:
        raise waves.MeasureError(f"the DRC report lists {entries} violations and the route log {count}")
    return count


def antenna_violations(report, log):
    """Nets with antenna violations after routing, from the last check; the report lists each net."""
    count = last_count(ANTENNA_NETS, log, "count of antenna violations")
    entries = len(ANTENNA_ENTRY.findall(report))
    if entries != count:
        raise waves.MeasureError(f"the antenna report lists {entries} nets and the route log {count}")
    return count


def corner_slack(text):
    """Worst setup and hold slack of each corner, in ns, from the final report of each corner.

    Every section must hold at least one path, and each path must be of the section's corner and
    check, with MET or VIOLATED agreeing with the sign of its slack.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        header = SECTION.fullmatch(line.strip())
        if header:
            corner, check = header[1], header[2]
            if corner not in CORNERS or check not in CHECKS:
                raise waves.MeasureError(f"unknown section: {line.strip()!r}")
            if (corner, check) in sections:
                raise waves.MeasureError(f"section {corner} {check} given twice")
            current = (corner, check)
            sections[current] = []
            continue
        if "slack" not in line and "Path Type" not in line and "Corner:" not in line \
                and "No paths" not in line:
            continue
        if current is None:
            raise waves.MeasureError(f"path before the first section: {line.strip()!r}")
        corner, check = current
        if "No paths" in line:
            raise waves.MeasureError(f"no paths in section {corner} {check}")
        path_type = PATH_TYPE.search(line)
        if path_type:
            if path_type[1] != CHECKS[check]:
                raise waves.MeasureError(f"a {path_type[1]} path in section {corner} {check}")
            continue
        path_corner = PATH_CORNER.search(line)
        if path_corner:
            if path_corner[1] != corner:
                raise waves.MeasureError(f"a path of corner {path_corner[1]} in section {corner} {check}")
            continue
        slack = SLACK.fullmatch(line.rstrip())
        if not slack:
            raise waves.MeasureError(f"unparsed slack line: {line.strip()!r}")
        value = float(slack[1])
        violated = slack[2] == "VIOLATED"
        if (value < 0 and not violated) or (value > 0 and violated):
            raise waves.MeasureError(f"slack {value} marked {slack[2]}")
        # a violation that rounds to zero counts as one printed step below it
        if violated and value == 0:
            value = -1e-4
        sections[current].append(value)
    result = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if not slacks:
                raise waves.MeasureError(f"no slack for {corner} {check}")
            result[f"{check}_slack_{corner}_ns"] = min(slacks)
    return result


def setup_warnings(report):
    """Warnings of check_setup, such as an input without a delay or an unconstrained endpoint."""
    count = 0
    for line in report.splitlines():
        if line.startswith("Warning: "):
            count += 1
        elif line and not line[0].isspace():
            raise waves.MeasureError(f"unparsed check_setup line: {line.strip()!r}")
    return count


def cell_usage(log):
    """Standard cells without fill, and the design area in um2, from the final report's log."""
    lines = log.splitlines()
    headers = [index for index, line in enumerate(lines) if line.startswith(CELL_HEADER)]
    if not headers:
        raise waves.MeasureError("no cell type report in the final log")
    counts = {}
    for line in lines[headers[-1] + 1:]:
        row = CELL_ROW.fullmatch(line.rstrip())
        if not row:
            raise waves.MeasureError(f"unparsed cell type line: {line.strip()!r}")
        counts[row[1]] = int(row[2])
        if row[1] == "Total":
            break
    else:
        raise waves.MeasureError("the cell type report has no total")
    cells = counts["Total"] - counts.get("Fill cell", 0)

    areas = DESIGN_AREA.findall(log)
    if not areas:
        raise waves.MeasureError("no design area in the final log")
    area = float(areas[-1][0])
    if cells <= 0 or area <= 0:
        raise waves.MeasureError(f"{cells} cells and {area} um2 in the final log")
    return {"cells": cells, "area_um2": area}


def figures(work):
    """Every figure of a finished run in the folder work."""
    reports = Path(work) / "reports" / STAGE
    logs = Path(work) / "logs" / STAGE
    route_log = read(logs / "5_2_route.log")
    result = {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), route_log),
        "antenna_violations": antenna_violations(read(reports / "drt_antennas.log"), route_log),
    }
    result.update(corner_slack(read(reports / "6_corner_slack.rpt")))
    result["setup_warnings"] = setup_warnings(read(reports / "6_check_setup.rpt"))
    result.update(cell_usage(read(logs / "6_report.log")))
    return result


def main():
    if not os.environ.get("FLOW_HOME"):
        raise waves.MeasureError("FLOW_HOME is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise waves.MeasureError(f"{tool} not found")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = waves.cpu_seconds()
    try:
        done = subprocess.run(["sh", str(SCRIPT), str(work)], capture_output=True, text=True,
                              timeout=FLOW_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise waves.MeasureError(f"the flow ran past {FLOW_MINUTES} minutes") from None
    (work / "flow.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip()[-800:]
        raise waves.MeasureError(f"the flow failed with exit {done.returncode}: {tail}")

    for name, value in figures(work).items():
        waves.report(name, value)
    waves.report("cpu_s", waves.cpu_seconds() - start)
    return 0


if __name__ == "__main__":
    waves.run_bench(main, "flow bench")
