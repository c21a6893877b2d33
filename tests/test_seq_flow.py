"""Known answers for the report reader of flow/seq_flow.py.

seq_checks.rpt and seq_route_clean.json are the flow's own reports of the sequencer; the other
cases are made from them or written by hand to hold known figures.
"""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import seq_flow  # noqa: E402
from seq_flow import ReportError, read_route, read_slack  # noqa: E402


def route_folder(tmp_path, metrics, drc_report=None):
    shutil.copy(CASES / metrics, tmp_path / "5_2_route.json")
    if drc_report is None:
        (tmp_path / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / drc_report, tmp_path / "5_route_drc.rpt")
    return tmp_path


# Slack
def test_flow_report():
    worst = read_slack(CASES / "seq_checks.rpt")
    assert worst == {
        ("setup", "slow"): 13.9409,
        ("hold", "slow"): 0.4231,
        ("setup", "fast"): 14.5627,
        ("hold", "fast"): 0.1596,
    }


def test_worst_and_sign():
    worst = read_slack(CASES / "seq_checks_order.rpt")
    assert worst == {
        ("setup", "slow"): 1.25,
        ("hold", "slow"): 0.3,
        ("setup", "fast"): 7.75,
        ("hold", "fast"): -0.0523,
    }


def test_worst_in_reverse_order(tmp_path):
    blocks = re.split(r"(?m)^(?=Startpoint:)", (CASES / "seq_checks_order.rpt").read_text())[1:]
    reverse = tmp_path / "reverse.rpt"
    reverse.write_text("".join(reversed(blocks)))
    assert read_slack(reverse) == read_slack(CASES / "seq_checks_order.rpt")


@pytest.mark.parametrize("case", [
    "seq_checks_truncated.rpt",
    "seq_checks_no_fast.rpt",
    "seq_checks_garbled.rpt",
    "seq_checks_none.rpt",
    "seq_checks_verdict.rpt",
    "seq_checks_missing.rpt",
])
def test_bad_slack_report_fails(case):
    with pytest.raises(ReportError):
        read_slack(CASES / case)


def test_empty_slack_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(ReportError):
        read_slack(tmp_path / "empty.rpt")


# Routing
def test_clean_route(tmp_path):
    assert read_route(route_folder(tmp_path, "seq_route_clean.json"), tmp_path) == 0


def test_antenna_after_repair(tmp_path):
    assert read_route(route_folder(tmp_path, "seq_route_antenna.json"), tmp_path) == 2


def test_drc_markers(tmp_path):
    assert read_route(route_folder(tmp_path, "seq_route_drc.json", "seq_route_drc.rpt"), tmp_path) == 3


@pytest.mark.parametrize("metrics, drc_report", [
    ("seq_route_no_count.json", None),
    ("seq_route_truncated.json", None),
    ("seq_route_garbled.json", None),
    ("seq_route_clean.json", "seq_route_drc.rpt"),
    ("seq_route_drc.json", None),
])
def test_bad_route_report_fails(tmp_path, metrics, drc_report):
    with pytest.raises(ReportError):
        read_route(route_folder(tmp_path, metrics, drc_report), tmp_path)


@pytest.mark.parametrize("missing", ["5_2_route.json", "5_route_drc.rpt"])
def test_missing_route_report_fails(tmp_path, missing):
    route_folder(tmp_path, "seq_route_clean.json")
    (tmp_path / missing).unlink()
    with pytest.raises(ReportError):
        read_route(tmp_path, tmp_path)


# Printed figures
def test_printed_figures(tmp_path):
    logs = tmp_path / "logs" / seq_flow.STAGE
    reports = tmp_path / "reports" / seq_flow.STAGE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "seq_route_antenna.json", logs / "5_2_route.json")
    (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / "seq_checks_order.rpt", reports / "6_corner_checks.rpt")
    assert seq_flow.figures(tmp_path) == [
        "route_violations = 2",
        "setup_slack_slow_ns = 1.2500",
        "hold_slack_slow_ns = 0.3000",
        "setup_slack_fast_ns = 7.7500",
        "hold_slack_fast_ns = -0.0523",
    ]
