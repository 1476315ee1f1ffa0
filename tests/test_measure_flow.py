# ============================================================================
# test_measure_flow.py   Slack, routing and cell figures of the flow
# ============================================================================

import re
from pathlib import Path

import pytest

from measure.flow import ReportError, cell_counts, corner_slack, route_violations

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["slow", "fast"]


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack of each corner
# ----------------------------------------------------------------------------

def test_corner_slack_known_answer():
    slack = corner_slack(case("flow_corner_slack.rpt"), CORNERS)
    assert slack == {"slow": {"setup": 0.8412, "hold": 0.3566},
                     "fast": {"setup": 2.0216, "hold": -0.0310}}


def test_worst_group_in_either_order():
    text = case("flow_corner_slack.rpt")
    sections = re.split(r"(?m)^(?===)", text)
    reversed_rows = []
    for section in sections:
        lines = section.splitlines()
        rows = [line for line in lines[3:] if line.strip()]
        reversed_rows.append("\n".join(lines[:3] + rows[::-1]) + "\n")
    assert corner_slack("".join(reversed_rows), CORNERS) == corner_slack(text, CORNERS)


def test_corners_keep_their_own_figures():
    swapped = (case("flow_corner_slack.rpt").replace("== slow", "== other")
               .replace("== fast", "== slow").replace("== other", "== fast"))
    slack = corner_slack(swapped, CORNERS)
    assert slack["slow"]["hold"] == -0.0310
    assert slack["fast"]["setup"] == 0.8412


@pytest.mark.parametrize("damage", [
    lambda text: text[:text.index("== fast hold")],
    lambda text: text.replace("lapclk                                  0.2027\n", "")
                     .replace("smp                                    -0.0310\n", ""),
    lambda text: text.replace("0.5003", "0.50x3"),
    lambda text: text.replace("smp                                     0.3566", "No paths found."),
    lambda text: text.replace("== fast setup", "== fast skew"),
    lambda text: text + "== typical setup\nlapclk 1.0\n",
    lambda text: "lapclk 1.0\n" + text,
    lambda text: text + text[:text.index("== slow hold")],
    lambda text: "",
], ids=["missing-corner", "empty-section", "garbled-number", "no-paths", "unknown-check",
        "extra-corner", "row-before-section", "section-twice", "empty"])
def test_bad_slack_report_fails(damage):
    text = case("flow_corner_slack.rpt")
    with pytest.raises(ReportError):
        corner_slack(damage(text), CORNERS)


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_route_violations_last_pass():
    assert route_violations(case("flow_route_log.txt"), case("flow_route_drc.rpt")) == 2


def test_clean_route():
    log = case("flow_route_log.txt").replace("with 2 violations", "with 0 violations") \
                                .replace("violations = 2.", "violations = 0.")
    assert route_violations(log, "") == 0


@pytest.mark.parametrize("log_damage, report", [
    (lambda text: text, ""),
    (lambda text: re.sub(r"(?m)^\[INFO DRT-0199\].*\n", "", text), ""),
    (lambda text: text.replace("[INFO DRT-0198] Complete detail routing.\n", ""), None),
    (lambda text: text.replace("violations = 2.", "violations = two."), None),
], ids=["report-disagrees", "no-count", "unfinished", "garbled-count"])
def test_bad_route_report_fails(log_damage, report):
    drc = case("flow_route_drc.rpt") if report is None else report
    with pytest.raises(ReportError):
        route_violations(log_damage(case("flow_route_log.txt")), drc)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def test_cell_counts_known_answer():
    assert cell_counts(case("flow_report.json")) == {
        "clock_buffers": 6, "timing_repair_buffers": 42, "fill_cells": 1844,
        "sequential_cells": 20, "instances": 248}


@pytest.mark.parametrize("damage", [
    lambda text: text.replace('"finish__design__instance__count": 248,', ""),
    lambda text: text.replace("248", "250"),
    lambda text: text.replace(": 42,", ": 4.2,"),
    lambda text: text[:len(text) // 2],
    lambda text: "[1, 2]",
], ids=["no-total", "classes-disagree", "not-whole", "truncated", "not-a-table"])
def test_bad_metrics_fail(damage):
    with pytest.raises(ReportError):
        cell_counts(damage(case("flow_report.json")))
