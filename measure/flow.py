# ============================================================================
# flow.py                Slack and routing figures from ORFS reports
# ============================================================================

import json
import re

CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

def corner_slack(text, corners):
    """Worst slack over path groups, {corner: {check: ns}}, from 6_corner_slack.rpt.

    Every corner must have a setup and a hold section, each with at least
    one group, and every line must be read.
    """
    tables = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        heading = re.fullmatch(r"== (\w+) (\w+)", line)
        if heading:
            corner, check = heading.groups()
            if check not in CHECKS:
                raise ReportError(f"line {number}: unknown check {check!r}")
            section = (corner, check)
            if section in tables:
                raise ReportError(f"line {number}: {corner} {check} is given twice")
            tables[section] = []
            continue
        if section is None:
            raise ReportError(f"line {number}: {line!r} comes before any section")
        if re.fullmatch(r"Group\s+Slack", line) or re.fullmatch(r"-+", line):
            continue
        row = re.fullmatch(r"(\S.*?)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line)
        if not row:
            raise ReportError(f"line {number}: cannot read {line!r}")
        tables[section].append(float(row.group(2)))

    worst = {}
    for corner in corners:
        worst[corner] = {}
        for check in CHECKS:
            slacks = tables.get((corner, check))
            if not slacks:
                raise ReportError(f"no {check} slack for corner {corner}")
            worst[corner][check] = min(slacks)
    extra = sorted({corner for corner, _ in tables} - set(corners))
    if extra:
        raise ReportError(f"corners {', '.join(extra)} were not asked for")
    return worst


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def route_violations(log_text, drc_text):
    """Violations left by the last detailed routing pass.

    The count of the route log's last DRT-0199 line must agree with the
    entries of the router's DRC report.
    """
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    violations = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.MULTILINE))
    if listed != violations:
        raise ReportError(f"the route log counts {violations} violations and the DRC "
                          f"report lists {listed}")
    if "Complete detail routing" not in log_text:
        raise ReportError("the route log does not reach the end of detailed routing")
    return violations


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

CELL_CLASSES = {
    "clock_buffers":         "clock_buffer",
    "timing_repair_buffers": "timing_repair_buffer",
    "fill_cells":            "fill_cell",
    "sequential_cells":      "sequential_cell",
}


def cell_counts(metrics_text):
    """Instance counts by class from the final report's metrics (6_report.json).

    A class that the report leaves out has no instance. The classes other
    than fill must add up to the report's instance count.
    """
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise ReportError(f"the metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("the metrics are not a table")
    prefix = "finish__design__instance__count__class:"
    classes = {key[len(prefix):]: value for key, value in metrics.items() if key.startswith(prefix)}
    if any(not isinstance(value, int) or value < 0 for value in classes.values()):
        raise ReportError("the metrics hold a cell count that is not a whole number")
    total = metrics.get("finish__design__instance__count")
    if not isinstance(total, int) or total <= 0:
        raise ReportError("the metrics give no instance count")
    placed = sum(value for kind, value in classes.items() if kind != "fill_cell")
    if placed != total:
        raise ReportError(f"the cell classes add up to {placed}, not to the {total} instances")
    counts = {name: classes.get(kind, 0) for name, kind in CELL_CLASSES.items()}
    counts["instances"] = total
    return counts
