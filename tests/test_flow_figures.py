# ==============================================================================
# test_flow_figures.py -- flow report reader tests
# ==============================================================================

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

ROUTE_LOG = """
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

SLOW = """
OpenROAD 26Q2
endpoints 38
setup_slack_ns 198.2503
hold_slack_ns 0.289
"""

FAST = """
endpoints 38
setup_slack_ns 199.1627
hold_slack_ns 0.0914
"""


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_last_pass_counts():
    assert run_flow.route_violations(ROUTE_LOG) == 0


def test_remaining_violations_read():
    log = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 12.")
    assert run_flow.route_violations(log) == 12


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = many."),
])
def test_unreadable_route_log_fails(log):
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(log)


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

def test_corner_slack_known():
    figures = run_flow.corner_slack(SLOW)
    assert figures["setup_slack_ns"] == pytest.approx(198.2503)
    assert figures["hold_slack_ns"] == pytest.approx(0.289)


def test_worst_over_corners_both_orders():
    slow = run_flow.corner_slack(SLOW)
    fast = run_flow.corner_slack(FAST)
    for per_corner in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = run_flow.worst_slack(per_corner)
        assert worst["setup_slack_ns"] == pytest.approx(198.2503)
        assert worst["hold_slack_ns"] == pytest.approx(0.0914)


def test_negative_slack_is_worst():
    fast = run_flow.corner_slack(FAST.replace("hold_slack_ns 0.0914", "hold_slack_ns -0.2"))
    worst = run_flow.worst_slack({"slow": run_flow.corner_slack(SLOW), "fast": fast})
    assert worst["hold_slack_ns"] == pytest.approx(-0.2)


@pytest.mark.parametrize("output", [
    "",
    SLOW.replace("hold_slack_ns 0.289\n", ""),
    SLOW.replace("0.289", "nan?"),
    SLOW.replace("0.289", "nan"),
    SLOW + "setup_slack_ns 1.0\n",
    SLOW.replace("endpoints 38", "endpoints 0"),
    SLOW.replace("198.2503", "1e+39"),
])
def test_garbled_slack_fails(output):
    with pytest.raises(run_flow.FlowError):
        run_flow.corner_slack(output)


def test_missing_corner_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack({"slow": run_flow.corner_slack(SLOW)})
