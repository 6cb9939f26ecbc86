"""meas/flow_report.py: the flow bench's figures from the flow's own reports,
on hand-written cases (tests/cases/flow/): a clean report set, one with two
DRC entries, and broken ones (missing, truncated, disagreeing), which must
fail with a non-zero exit and never print a figure."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from meas import flow_report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
SUB = Path("sky130hd") / "holdoff" / "base"


@pytest.fixture
def work(tmp_path):
    dst = tmp_path / "flow"
    shutil.copytree(CASES / "good", dst)
    return dst


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "meas" / "flow_report.py"), str(work)],
                          capture_output=True, text=True, cwd=ROOT)


def test_good_reports_give_the_four_figures(work):
    out = run(work)
    assert out.returncode == 0, out.stderr
    lines = dict(line.split(" = ") for line in out.stdout.splitlines())
    assert lines == {"period_ns": "2", "setup_slack_ns": "0.0731",
                     "hold_slack_ns": "0.121416", "drc_violations": "0"}


def test_two_drc_entries_are_counted(work):
    shutil.copy(CASES / "drc_two.rpt", work / "reports" / SUB / "5_route_drc.rpt")
    route = work / "logs" / SUB / "5_2_route.json"
    route.write_text(route.read_text().replace('"detailedroute__route__drc_errors": 0',
                                               '"detailedroute__route__drc_errors": 2'))
    assert flow_report.figures(str(work))["drc_violations"] == 2


@pytest.mark.parametrize("missing", [
    "reports/{sub}/5_route_drc.rpt",
    "logs/{sub}/5_2_route.json",
    "logs/{sub}/6_report.json",
    "results/{sub}/6_final.sdc",
])
def test_a_missing_report_fails(work, missing):
    (work / missing.format(sub=SUB)).unlink()
    out = run(work)
    assert out.returncode != 0
    assert out.stdout == ""
    assert "missing report" in out.stderr


def test_a_truncated_metrics_file_fails(work):
    path = work / "logs" / SUB / "6_report.json"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    out = run(work)
    assert out.returncode != 0 and out.stdout == ""
    assert "not JSON" in out.stderr


def test_a_missing_hold_figure_fails(work):
    path = work / "logs" / SUB / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.1}\n')
    with pytest.raises(flow_report.FlowReportError, match="hold__ws"):
        flow_report.figures(str(work))


def test_drc_entries_the_router_did_not_count_fail(work):
    shutil.copy(CASES / "drc_two.rpt", work / "reports" / SUB / "5_route_drc.rpt")
    with pytest.raises(flow_report.FlowReportError, match="router counted 0"):
        flow_report.figures(str(work))


def test_a_truncated_drc_report_fails(work):
    # Cut inside the first entry's header: text, but no whole entry.
    (work / "reports" / SUB / "5_route_drc.rpt").write_text("violation ty")
    with pytest.raises(flow_report.FlowReportError, match="no 'violation type:'"):
        flow_report.figures(str(work))


def test_an_sdc_without_its_clock_fails(work):
    path = work / "results" / SUB / "6_final.sdc"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("create_clock")))
    with pytest.raises(flow_report.FlowReportError, match="0 create_clock"):
        flow_report.figures(str(work))


def test_a_non_numeric_slack_fails(work):
    path = work / "logs" / SUB / "6_report.json"
    path.write_text(path.read_text().replace("0.121416", '"N/A"'))
    with pytest.raises(flow_report.FlowReportError, match="not a number"):
        flow_report.figures(str(work))
