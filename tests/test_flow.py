import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))
import run_flow  # noqa: E402


def table(scene, check, rows):
    lines = [f"timing {scene} {check}", "Group                                    Slack",
             "----------------------------------------------"]
    lines += [f"{group:<40}{slack:>10.4f}" for group, slack in rows]
    return "\n".join(lines) + "\n\n"


def timing_log(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False):
    slow = table("slow", "setup", [("asynchronous", 6.7336), ("clk", slow_setup)]) + \
        table("slow", "hold", [("asynchronous", 1.9807), ("clk", slow_hold)])
    fast = table("fast", "setup", [("asynchronous", 7.5085), ("clk", fast_setup)]) + \
        table("fast", "hold", [("asynchronous", 1.9827), ("clk", fast_hold)])
    header = "OpenROAD 26Q2\n[INFO ORD-0030] Using 1 thread(s).\n"
    trailer = "Startpoint: cmp (input port clocked by clk)\nEndpoint: tot (output port clocked by clk)\n"
    return header + (fast + slow if fast_first else slow + fast) + trailer


REPORT = """violation type: Short
\tsrcs: net:_042_ net:_043_
\tbbox = ( 40.32, 21.84 ) - ( 40.52, 22.26 ) on Layer Metal2
violation type: Metal2 spacing
\tsrcs: net:count[3] PIN:_117_/A
\tbbox = ( 51.6, 30.24 ) - ( 51.8, 30.45 ) on Layer Metal2
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 25 violations.
[INFO DRT-0199]   Number of violations = 25.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""


def test_known_slacks_with_a_negative_hold():
    setup, hold = run_flow.worst_slacks(timing_log(5.6772, -0.0421, 5.8637, 0.1119))
    assert setup == pytest.approx(5.6772, abs=1e-6)
    assert hold == pytest.approx(-0.0421, abs=1e-6)


def test_worst_corner_in_both_orders():
    # setup worst at slow and hold worst at fast, then the other way round
    for fast_first in (False, True):
        setup, hold = run_flow.worst_slacks(timing_log(1.25, 0.30, 2.50, 0.12, fast_first))
        assert (setup, hold) == (pytest.approx(1.25), pytest.approx(0.12))
        setup, hold = run_flow.worst_slacks(timing_log(2.50, 0.12, 1.25, 0.30, fast_first))
        assert (setup, hold) == (pytest.approx(1.25), pytest.approx(0.12))


def test_worst_group_within_a_corner():
    text = table("slow", "setup", [("clk", 4.0), ("asynchronous", -0.5)]) + \
        table("slow", "hold", [("clk", 0.2)]) + table("fast", "setup", [("clk", 6.0)]) + \
        table("fast", "hold", [("clk", 0.3), ("asynchronous", 0.1)])
    assert run_flow.worst_slacks(text) == (pytest.approx(-0.5), pytest.approx(0.1))


def test_missing_or_garbled_timing_fails():
    full = timing_log(5.0, 0.1, 6.0, 0.2)
    no_fast_hold = full.split("timing fast hold")[0]
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(no_fast_hold)
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks("")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(full.replace("0.1000", "INF", 1))
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(full + table("slow", "setup", [("clk", 9.0)]))
    # a table whose rows were cut off
    cut = full.replace(table("fast", "setup", [("asynchronous", 7.5085), ("clk", 6.0)]),
                       "timing fast setup\nGroup                                    Slack\n\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slacks(cut)


def test_route_violations_counted():
    assert run_flow.route_violations(REPORT, ROUTE_LOG) == 2
    clean_log = ROUTE_LOG.replace("with 2 violations", "with 0 violations").replace("= 2.", "= 0.")
    assert run_flow.route_violations("", clean_log) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations("", ROUTE_LOG)
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(REPORT, ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(REPORT, "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(run_flow.FlowError):
        run_flow.route_violations(REPORT + "garbled line\n", ROUTE_LOG)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read(tmp_path / "5_route_drc.rpt")
