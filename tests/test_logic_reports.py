# ==============================================================================
# test_logic_reports.py -- result lines of the logic bench and flow
# ==============================================================================

import importlib.util
import json
import os

import pytest

from benches.logic_run import BenchError, results

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


# ------------------------------------------------------------------------------
# Icarus result lines
# ------------------------------------------------------------------------------
def test_bench_results_read():
    text = "logic: 313 conversions\nresult failures 3\nresult codes_checked 256\nresult end\n"
    assert results(text, "bench") == {"failures": 3, "codes_checked": 256}


def test_bench_cut_short_fails():
    with pytest.raises(BenchError, match="cut short"):
        results("result failures 0\nresult codes_checked 256\n", "bench")


@pytest.mark.parametrize("line", ["result failures", "result failures 0x", "result failures 1 2"])
def test_bench_garbled_line_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        results(f"{line}\nresult end\n", "bench")


# ------------------------------------------------------------------------------
# Flow report lines
# ------------------------------------------------------------------------------
REPORT = """flow result setup_slack slow -1.25
flow result setup_slack fast 0.84
flow result hold_slack slow 0.99
flow result hold_slack fast 0.30
flow result period 6.5
flow result end
"""


def test_flow_timing_read():
    values = flow_run.timing(REPORT, "report")
    assert values[("setup_slack", "slow")] == -1.25
    assert values[("hold_slack", "fast")] == 0.30
    assert values[("period", None)] == 6.5


def test_flow_report_cut_short_fails():
    with pytest.raises(flow_run.FlowError, match="cut short"):
        flow_run.timing(REPORT.replace("flow result end\n", ""), "report")


@pytest.mark.parametrize("value", ["nan?", "nan", "inf", ""])
def test_flow_report_garbled_fails(value):
    with pytest.raises(flow_run.FlowError, match="not a number|unreadable"):
        flow_run.timing(REPORT.replace("0.84", value), "report")


def test_flow_missing_corner_fails():
    values = flow_run.timing(REPORT.replace("flow result hold_slack fast 0.30\n", ""), "report")
    with pytest.raises(flow_run.FlowError, match="no hold_slack fast"):
        flow_run.need(values, "hold_slack", "fast", "report")


# ------------------------------------------------------------------------------
# Detailed-route violations
# ------------------------------------------------------------------------------
def write_route(folder, count, listed):
    logs = folder / "logs"
    reports = folder / "reports"
    logs.mkdir()
    reports.mkdir()
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    (reports / "5_route_drc.rpt").write_text("violation type: Short\n  bbox\n" * listed)
    return str(logs), str(reports)


@pytest.mark.parametrize("count", [0, 3])
def test_route_violations_read(tmp_path, count):
    assert flow_run.route_violations(*write_route(tmp_path, count, count)) == count


@pytest.mark.parametrize("count, listed", [(0, 2), (2, 0)])
def test_route_violations_disagree_fails(tmp_path, count, listed):
    with pytest.raises(flow_run.FlowError, match="lists"):
        flow_run.route_violations(*write_route(tmp_path, count, listed))


def test_route_metrics_missing_fails(tmp_path):
    with pytest.raises(OSError):
        flow_run.route_violations(str(tmp_path), str(tmp_path))
