import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import flow_bench  # noqa: E402

REPORT = """setup_slack_ps slow = -754.25
hold_slack_ps slow = 31.50
setup_slack_ps fast = 412.00
hold_slack_ps fast = 12.75
power_w typical = 4.460000e-04
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 575.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 58.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 2 net violations.
"""


def test_report_values_and_units():
    values = flow_bench.read_report(REPORT)
    result = flow_bench.figures(values)
    assert result["setup_slack_ns"] == pytest.approx(-0.75425)
    assert result["hold_slack_ns"] == pytest.approx(0.01275)
    assert result["power_mw"] == pytest.approx(0.446)


def test_worst_corner_in_either_order():
    swapped = REPORT.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    for text in (REPORT, swapped):
        result = flow_bench.figures(flow_bench.read_report(text))
        assert result["setup_slack_ns"] == pytest.approx(-0.75425)
        assert result["hold_slack_ns"] == pytest.approx(0.01275)


def test_garbled_report_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report(REPORT.replace("hold_slack_ps fast = 12.75", "hold_slack_ps fast = 12.75 ps"))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report(REPORT + "Error: sta failed\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report(REPORT.replace("412.00", "nan"))


def test_incomplete_report_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report(REPORT.replace("hold_slack_ps fast = 12.75\n", ""))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_report("")


def test_route_counts_the_last_iteration():
    assert flow_bench.route_violations(ROUTE_LOG) == 3
    assert flow_bench.antenna_violations(ROUTE_LOG) == 2


def test_unfinished_route_fails():
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.antenna_violations(ROUTE_LOG.replace("[INFO ANT-0002] Found 2 net violations.\n", ""))


def test_reset_output():
    text = "reset_samples = 416\nreset_unknown_bits = 5\nreset_errors = 12\n"
    assert flow_bench.read_figure(text, "reset_unknown_bits") == 5
    assert flow_bench.read_figure(text, "reset_errors") == 12
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_figure("reset_unknown_bits = 5\n", "reset_errors")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.read_figure("reset_unknown_bits = x\n", "reset_unknown_bits")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.reset_test(tmp_path / "6_final.v", tmp_path)
