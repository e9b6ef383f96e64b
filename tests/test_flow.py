"""Readers of the logic flow's reports"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_report_values():
    found = flow.read_report((CASES / "flow_report.txt").read_text())
    assert found[("setup_slack", "slow")] == pytest.approx(0.421)
    assert found[("hold_slack", "fast")] == pytest.approx(0.113)
    assert found["antenna_nets"] == 0
    assert found["cells"] == 9421
    assert found["core_um2"] == pytest.approx(131044.2)


def test_worst_slack_takes_either_corner():
    found = flow.read_report((CASES / "flow_report.txt").read_text())
    assert flow.worst_slack(found, "setup_slack") == pytest.approx(0.421)
    assert flow.worst_slack(found, "hold_slack") == pytest.approx(0.113)
    swapped = dict(found)
    swapped[("setup_slack", "slow")], swapped[("setup_slack", "fast")] = 5.102, 0.421
    swapped[("hold_slack", "slow")], swapped[("hold_slack", "fast")] = 0.113, 0.2875
    assert flow.worst_slack(swapped, "setup_slack") == pytest.approx(0.421)
    assert flow.worst_slack(swapped, "hold_slack") == pytest.approx(0.113)


def test_negative_slack_is_kept():
    text = (CASES / "flow_report.txt").read_text().replace("setup_slack fast 5.1020", "setup_slack fast -0.0300")
    assert flow.worst_slack(flow.read_report(text), "setup_slack") == pytest.approx(-0.03)


def test_missing_corner_fails():
    text = "\n".join(line for line in (CASES / "flow_report.txt").read_text().splitlines()
                     if "hold_slack fast" not in line)
    with pytest.raises(flow.FlowError):
        flow.read_report(text)


def test_garbled_line_fails():
    text = (CASES / "flow_report.txt").read_text().replace("flow: hold_slack slow 0.2875", "flow: hold_slack slow")
    with pytest.raises(flow.FlowError):
        flow.read_report(text)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_report("")


def test_route_violations_counted():
    assert flow.count_route_violations(CASES / "flow_route_drc.rpt") == 3


def test_clean_route_counts_zero(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.count_route_violations(report) == 0


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(tmp_path / "5_route_drc.rpt")
