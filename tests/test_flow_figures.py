import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow_figures.py"


def run(route_log, slack_report):
    return subprocess.run([sys.executable, SCRIPT, route_log, slack_report], capture_output=True, text=True)


def test_known_answer_prints_three_figures():
    result = run(CASES / "flow_route.log", CASES / "flow_slack_fast_worse.rpt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 0.9316",
        "hold_slack_ns = 0.2627",
    ]


def test_router_count_is_the_last_iteration():
    assert ff.route_violations((CASES / "flow_route.log").read_text()) == 3


def test_worst_slack_at_the_slow_corner():
    found = ff.figures(CASES / "flow_route.log", CASES / "flow_slack_slow_worse.rpt")
    assert found["setup_slack_ns"] == pytest.approx(0.7250)
    assert found["hold_slack_ns"] == pytest.approx(0.1180)


def test_worst_slack_at_the_fast_corner():
    found = ff.figures(CASES / "flow_route.log", CASES / "flow_slack_fast_worse.rpt")
    assert found["setup_slack_ns"] == pytest.approx(0.9316)
    assert found["hold_slack_ns"] == pytest.approx(0.2627)


def test_negative_slack_keeps_its_sign():
    worst = ff.corner_slacks((CASES / "flow_slack_negative.rpt").read_text())
    assert worst["slow", "setup"] == pytest.approx(-1.2035)
    assert worst["fast", "hold"] == pytest.approx(-0.0412)
    result = run(CASES / "flow_route.log", CASES / "flow_slack_negative.rpt")
    assert "setup_slack_ns = -1.2035" in result.stdout
    assert "hold_slack_ns = -0.0412" in result.stdout


@pytest.mark.parametrize("route_log, slack_report", [
    ("missing_route.log", "flow_slack_fast_worse.rpt"),
    ("flow_route.log", "missing_slack.rpt"),
    ("flow_route_garbled.log", "flow_slack_fast_worse.rpt"),
    ("flow_route_unfinished.log", "flow_slack_fast_worse.rpt"),
    ("flow_route.log", "flow_slack_garbled.rpt"),
    ("flow_route.log", "flow_slack_missing_corner.rpt"),
    ("flow_route.log", "flow_slack_no_paths.rpt"),
])
def test_unreadable_input_fails(route_log, slack_report):
    result = run(CASES / route_log, CASES / slack_report)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert result.stdout == ""


def test_repeated_and_unknown_sections_fail():
    text = (CASES / "flow_slack_fast_worse.rpt").read_text()
    with pytest.raises(ff.ReportError):
        ff.corner_slacks(text + "\n" + text)
    with pytest.raises(ff.ReportError):
        ff.corner_slacks(text + "\ncorner typical setup\nclk 5.0000\n")
