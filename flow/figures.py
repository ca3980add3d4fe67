"""Figures of the sequencer's flow run, read from its reports."""
import math
import re
import sys
from pathlib import Path

TIMING_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
STAGE = Path("ihp-sg13g2/sequencer/base")

# Cell classes of report_cell_usage that carry no logic
PHYSICAL_CLASSES = ("Fill cell", "Tap cell", "Endcap cell")

# At most this share of pins may miss an activity from the simulation
UNANNOTATED_SHARE = 0.01


class ReportError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text}, so nothing was timed")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def corner_slacks(text, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    if not re.search(rf"^corner {corner}$", text, re.MULTILINE):
        raise ReportError(f"report of corner {corner} does not say so")
    warnings = re.findall(r"^Warning: There (?:is|are) .*$", text, re.MULTILINE)
    if warnings:
        raise ReportError(f"{corner}: timing is incomplete: {warnings[0]}")
    setup = _one(r"^worst slack max (\S+)$", text, f"{corner} setup slack")
    hold = _one(r"^worst slack min (\S+)$", text, f"{corner} hold slack")
    return (_number(setup, f"{corner} setup slack"), _number(hold, f"{corner} hold slack"))


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, with the corner of each."""
    slacks = {corner: corner_slacks(text, corner) for corner, text in reports.items()}
    if not slacks:
        raise ReportError("no corner reports")
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    return (slacks[setup_corner][0], setup_corner, slacks[hold_corner][1], hold_corner)


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, from its final report, checked against its log."""
    counted = len(re.findall(r"^violation type:", drc_report, re.MULTILINE))
    logged = re.findall(r"Number of violations = (\d+)", route_log)
    if not logged:
        raise ReportError("the detailed router's log gives no violation count")
    if int(logged[-1]) != counted:
        raise ReportError(f"the router's report lists {counted} violations, its log {logged[-1]}")
    if counted == 0 and drc_report.strip():
        raise ReportError("the router's report is not empty but lists no violation")
    return counted


def power_and_size(text):
    """Total power (W), logic cells, their area (um^2) and the die (um) of the typical report."""
    annotated = int(_one(r"^vcd\s+(\d+)$", text, "annotated pins"))
    unannotated = int(_one(r"^unannotated\s+(\d+)$", text, "unannotated pins"))
    if annotated == 0 or unannotated > UNANNOTATED_SHARE * (annotated + unannotated):
        raise ReportError(f"the simulation reached {annotated} pins and missed {unannotated}")

    total = _one(r"^Total(?:\s+\S+){3}\s+(\S+)\s+100\.0+%$", text, "total power")
    power = _number(total, "total power")

    usage = text.split("Cell type report:", 1)
    if len(usage) != 2:
        raise ReportError("no cell usage report")
    cells = 0
    area = 0.0
    total_row = None
    for line in usage[1].splitlines()[1:]:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\S+)$", line)
        if not match:
            break
        name, count, row_area = match.group(1), int(match.group(2)), _number(match.group(3), line)
        if name == "Total":
            total_row = (count, row_area)
        elif name not in PHYSICAL_CLASSES:
            cells += count
            area += row_area
    if total_row is None or cells == 0:
        raise ReportError("the cell usage report has no total or no logic cells")

    die = _one(r"^die (\S+) x (\S+) um$", text, "die size")
    return power, cells, area, (_number(die[0], "die width"), _number(die[1], "die height"))


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    reports = {corner: _read(work / "final" / f"{corner}.rpt") for corner in TIMING_CORNERS}
    setup, setup_corner, hold, hold_corner = worst_slacks(reports)
    violations = route_violations(_read(work / "reports" / STAGE / "5_route_drc.rpt"),
                                  _read(work / "logs" / STAGE / "5_2_route.log"))
    power, cells, area, die = power_and_size(_read(work / "final" / f"{POWER_CORNER}.rpt"))
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": violations,
        "power_uw": power * 1e6,
        "cells": cells,
        "cell_area_um2": area,
        "die_width_um": die[0],
        "die_height_um": die[1],
    }, (setup_corner, hold_corner)


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        values, (setup_corner, hold_corner) = figures(argv[1])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"# worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner; "
          f"power at the {POWER_CORNER} corner")
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
