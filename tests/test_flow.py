import pytest

from fritunedpole import flow
from fritunedpole.bench import BenchError

DRC_REPORT = """violation type: Metal Spacing
\tsrcs: net:net1
\tbbox = (100.2200, 28.7050) - (100.4250, 28.8800) on Layer Metal2
violation type: Short
\tsrcs: net:_073_ net:net54
\tbbox = (94.9400, 62.3050) - (95.1450, 62.4800) on Layer Metal3
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 74.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
"""


# SLACK

def test_read_slack_keeps_sign_and_value():
    text = "worst slack max 148.1951\nsetup_slack_ns = 148.1951\nhold_slack_ns = -0.0500\n"
    assert flow.read_slack(text) == (pytest.approx(148.1951), pytest.approx(-0.05))


def test_read_slack_needs_both_lines_once():
    with pytest.raises(BenchError):
        flow.read_slack("setup_slack_ns = 1.0\n")
    with pytest.raises(BenchError):
        flow.read_slack("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n")


def test_read_slack_rejects_an_untimed_design():
    for value in ("INF", "1e+30", "nan", "0.1x"):
        with pytest.raises(BenchError):
            flow.read_slack(f"setup_slack_ns = {value}\nhold_slack_ns = 0.2\n")


# VIOLATIONS

def test_route_violations_from_report_and_log():
    assert flow.count_route_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert flow.count_route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_route_violations_must_agree():
    with pytest.raises(BenchError):
        flow.count_route_violations("", ROUTE_LOG)
    with pytest.raises(BenchError):
        flow.count_route_violations(DRC_REPORT, "[INFO DRT-0180] Post processing.\n")


def test_antenna_violations_count_nets():
    text = "[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
    assert flow.count_antenna_violations(text) == 3
    clean = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow.count_antenna_violations(clean) == 0


def test_antenna_violations_need_the_checker_output():
    with pytest.raises(BenchError):
        flow.count_antenna_violations("[ERROR ORD-0001] no design\n")
    with pytest.raises(BenchError):
        flow.count_antenna_violations("[INFO ANT-0002] Found 0 net violations.\n")


# RUNS

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1
    monkeypatch.delenv("FLOW_HOME")
    assert flow.main([]) == 1


def test_a_failing_tool_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.run_logged(["false"], tmp_path / "false.log")
    with pytest.raises(BenchError):
        flow.run_logged([str(tmp_path / "missing_tool")], tmp_path / "missing.log")
