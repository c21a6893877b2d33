"""The sequencer through the kit's stock OpenROAD flow, with its routing and slack figures.

It runs the flow from synthesis to the final report with flow/config.mk, then reads the router's
metrics and DRC report and the per-corner checks that flow/corners.tcl writes. A report or line
that is missing or cannot be read stops the script with an error and prints no figure.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = {"max": "setup", "min": "hold"}
STAGE = Path("ihp-sg13g2") / "sequencer" / "base"


class ReportError(Exception):
    pass


def read_route(log_dir, report_dir):
    """Detailed-route DRC markers plus antenna-violating nets after the router's last repair."""
    metrics = Path(log_dir) / "5_2_route.json"
    drc_report = Path(report_dir) / "5_route_drc.rpt"
    if not metrics.is_file():
        raise ReportError(f"{metrics} is missing")
    if not drc_report.is_file():
        raise ReportError(f"{drc_report} is missing")
    # The antenna keys appear once before and once after repair; the last one stands.
    try:
        pairs = json.loads(metrics.read_text(), object_pairs_hook=lambda items: items)
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics}: {error}") from error
    values = {}
    for key, value in pairs:
        values[key] = value
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = values.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{metrics}: {key} is {value!r}, not a count")
        counts[key] = value
    drc = counts["detailedroute__route__drc_errors"]
    if drc == 0 and drc_report.read_text().strip():
        raise ReportError(f"{drc_report} lists violations while the metrics count none")
    if drc > 0 and not drc_report.read_text().strip():
        raise ReportError(f"{drc_report} is empty while the metrics count {drc} violations")
    return drc + counts["detailedroute__antenna__violating__nets"]


def read_slack(path):
    """Worst setup and hold slack in ns at each corner, from report_checks paths."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    blocks = re.split(r"(?m)^(?=Startpoint:)", text)
    if blocks[0].strip():
        raise ReportError(f"{path}: text before the first path")
    worst = {}
    for block in blocks[1:]:
        kind = re.findall(r"(?m)^Path Type: (\w+)\s*$", block)
        corner = re.findall(r"(?m)^Corner: (\w+)\s*$", block)
        slack = re.findall(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", block)
        if len(kind) != 1 or len(corner) != 1 or len(slack) != 1:
            raise ReportError(f"{path}: a path without one type, corner and slack:\n{block[:200]}")
        value, verdict = float(slack[0][0]), slack[0][1]
        if (value < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"{path}: slack {value} marked {verdict}")
        if kind[0] not in CHECKS or corner[0] not in CORNERS:
            raise ReportError(f"{path}: unknown path type {kind[0]} or corner {corner[0]}")
        key = (CHECKS[kind[0]], corner[0])
        worst[key] = min(worst.get(key, value), value)
    missing = [f"{check} at {corner}" for check in CHECKS.values() for corner in CORNERS if (check, corner) not in worst]
    if missing:
        raise ReportError(f"{path}: no path for {', '.join(missing)}")
    return worst


def figures(work):
    work = Path(work)
    violations = read_route(work / "logs" / STAGE, work / "reports" / STAGE)
    worst = read_slack(work / "reports" / STAGE / "6_corner_checks.rpt")
    lines = [f"route_violations = {violations}"]
    for corner in CORNERS:
        for check in CHECKS.values():
            lines.append(f"{check}_slack_{corner}_ns = {worst[(check, corner)]:.4f}")
    return lines


def run_flow(work):
    # A fresh folder, so that no report of an earlier run is read.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    command = [
        "make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"SEQUENCER_ROOT={ROOT}",
        f"WORK_HOME={work}", "NUM_CORES=2", "finish",
    ]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise ReportError(f"the flow stopped with exit {done.returncode}, log in {work / 'flow.log'}")


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1].startswith("-")):
        print("usage: seq_flow.py [WORK_FOLDER]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        work = Path(argv[1]).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    try:
        run_flow(work)
        lines = figures(work)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
