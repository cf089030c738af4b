"""Tests of flow/seq/run.py's report reading."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow", "seq"))
import run  # noqa: E402

# the tail of one corner's session, as openroad prints it
REPORT = """[INFO RCX-0443] 49 nets finished
worst slack max {setup}
worst slack min {hold}
Startpoint: dec (input port clocked by clk8)
"""


def report(setup, hold):
    return REPORT.format(setup=setup, hold=hold)


def write_metrics(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return str(path)


def test_slacks_known_answer():
    assert run.worst_slacks(report("0.7294", "0.1893")) == (0.7294, 0.1893)
    assert run.corner_slack(report("0.7294", "0.1893")) == pytest.approx(0.1893)


def test_negative_slack_keeps_its_sign():
    assert run.worst_slacks(report("-0.2400", "0.0730")) == (-0.24, 0.073)
    assert run.corner_slack(report("-0.2400", "0.0730")) == pytest.approx(-0.24)


def test_worse_of_setup_and_hold_in_both_orders():
    assert run.corner_slack(report("0.5000", "0.1000")) == pytest.approx(0.1)
    assert run.corner_slack(report("0.1000", "0.5000")) == pytest.approx(0.1)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.7294\n",
    "worst slack min 0.1893\n",
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(run.FlowError):
        run.worst_slacks(text)


@pytest.mark.parametrize("warning", [
    "Warning: There are 3 unconstrained endpoints.",
    "Warning: There is 1 unclocked register/latch pin.",
    "Warning: There is 1 input port missing set_input_delay.",
    "Warning: There are 2 output ports missing set_output_delay.",
])
def test_untimed_paths_fail(warning):
    with pytest.raises(run.FlowError):
        run.worst_slacks(warning + "\n" + report("0.7", "0.1"))


def test_route_violations_known_answer(tmp_path):
    metrics = {"detailedroute__route__drc_errors__iter:0": 12,
               "detailedroute__route__drc_errors__iter:1": 0,
               "detailedroute__route__drc_errors": 0}
    assert run.route_violations(write_metrics(tmp_path, metrics)) == 0
    metrics["detailedroute__route__drc_errors"] = 7
    assert run.route_violations(write_metrics(tmp_path, metrics)) == 7


@pytest.mark.parametrize("metrics", [
    {},
    {"detailedroute__route__drc_errors__iter:1": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    {"detailedroute__route__drc_errors": 0.5},
    {"detailedroute__route__drc_errors": None},
    [0],
])
def test_route_metrics_without_a_count_fail(tmp_path, metrics):
    with pytest.raises(run.FlowError):
        run.route_violations(write_metrics(tmp_path, metrics))


def test_route_metrics_missing_or_garbled_fail(tmp_path):
    with pytest.raises(run.FlowError):
        run.route_violations(str(tmp_path / "absent.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"detailedroute__route__drc_errors": 0')
    with pytest.raises(run.FlowError):
        run.route_violations(str(garbled))


def test_no_flow_home_fails(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", "/nonexistent/flow")
    with pytest.raises(run.FlowError):
        run.main()
