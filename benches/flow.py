#!/usr/bin/env python3
# ============================================================================
# flow.py                Stock ORFS flow of the lap counter
# ============================================================================

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow  # noqa: E402

CORNERS = ["slow", "fast"]
DESIGN  = "ihp-sg13g2/lap_counter/base"
MINUTES = 15


class BenchError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def main():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work.mkdir(parents=True, exist_ok=True)

    # One whole run from the RTL
    start = time.monotonic()
    with open(work / "run.log", "w") as log:
        try:
            done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], stdout=log,
                                  stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"the flow took longer than {MINUTES} minutes, see {work}/run.log")
    if done.returncode != 0:
        raise BenchError(f"the flow stopped with status {done.returncode}, see {work}/run.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    reports, logs = work / "reports" / DESIGN, work / "logs" / DESIGN
    if not (work / "results" / DESIGN / "6_final.cdl").exists():
        raise BenchError("the flow wrote no routed netlist (6_final.cdl)")

    slack = flow.corner_slack(read(reports / "6_corner_slack.rpt"), CORNERS)
    violations = flow.route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    cells = flow.cell_counts(read(logs / "6_report.json"))

    for corner in CORNERS:
        for check in flow.CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[corner][check]:.4f}")
    print(f"setup_slack_ns = {min(slack[corner]['setup'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slack[corner]['hold'] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")
    for name, count in cells.items():
        print(f"{name} = {count}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, flow.ReportError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
