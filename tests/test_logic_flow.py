# Routed logic report reading

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import logic_flow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_route_reads_zero():
    print("clean route: empty report after a last count of 0")
    assert logic_flow.parse_route(case("logic_flow_route_clean.log"), "") == 0


def test_violations_left_are_counted():
    print("route with 3 violations left")
    text = case("logic_flow_route_left.log")
    assert logic_flow.parse_route(text, case("logic_flow_route_left.rpt")) == 3


def test_unfinished_route_fails():
    print("route log cut before the router finished")
    text = case("logic_flow_route_clean.log").split("[INFO DRT-0198]")[0]
    with pytest.raises(logic_flow.FlowError, match="never reaches"):
        logic_flow.parse_route(text, "")


def test_report_that_disagrees_with_the_log_fails():
    print("empty report after a last count of 3")
    with pytest.raises(logic_flow.FlowError, match="lists 0 violations"):
        logic_flow.parse_route(case("logic_flow_route_left.log"), "")


def test_garbled_route_report_fails():
    print("route report with an unreadable line")
    report = case("logic_flow_route_left.rpt").replace("violation type: Short", "violation: Short")
    with pytest.raises(logic_flow.FlowError, match="not understood"):
        logic_flow.parse_route(case("logic_flow_route_left.log"), report)


def test_garbled_route_count_fails():
    print("route log with an unreadable count")
    text = case("logic_flow_route_left.log").replace("violations = 3.", "violations = three.")
    with pytest.raises(logic_flow.FlowError, match="not understood"):
        logic_flow.parse_route(text, case("logic_flow_route_left.rpt"))


def test_slack_known_answer():
    print("slow and fast sessions")
    assert logic_flow.parse_timing(case("logic_flow_timing_slow.log")) == {"setup": 1.6985, "hold": 0.2207,
                                                                        "electrical": 0}
    assert logic_flow.parse_timing(case("logic_flow_timing_fast.log")) == {"setup": 1.8787, "hold": 0.0616,
                                                                        "electrical": 0}


def test_worst_is_picked_in_both_orders():
    print("worst slack with each corner first")
    slow = {"setup": 1.2, "hold": 0.4}
    fast = {"setup": 1.9, "hold": 0.1}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert logic_flow.worst(corners) == {"setup": (1.2, "slow"), "hold": (0.1, "fast")}
    swapped = {"slow": {"setup": 1.9, "hold": 0.1}, "fast": {"setup": 1.2, "hold": 0.4}}
    assert logic_flow.worst(swapped) == {"setup": (1.2, "fast"), "hold": (0.1, "slow")}


def test_negative_slack_is_kept():
    print("negative hold slack")
    text = case("logic_flow_timing_fast.log").replace("worst slack min 0.0616", "worst slack min -0.0420")
    assert logic_flow.parse_timing(text)["hold"] == -0.042


def test_garbled_slack_fails():
    print("unreadable slack")
    text = case("logic_flow_timing_slow.log").replace("worst slack max 1.6985", "worst slack max n/a")
    with pytest.raises(logic_flow.FlowError, match="setup section"):
        logic_flow.parse_timing(text)


def test_missing_section_fails():
    print("session without its hold section")
    text = case("logic_flow_timing_slow.log").replace("logic_flow: hold\nworst slack min 0.2207\n", "")
    with pytest.raises(logic_flow.FlowError, match="no hold section"):
        logic_flow.parse_timing(text)


def test_missing_session_fails():
    print("empty session")
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_timing("")


def test_warning_while_reading_fails():
    print("a warning before the figures")
    text = "Warning: 12 nets in the SPEF are not in the netlist.\n" + case("logic_flow_timing_slow.log")
    with pytest.raises(logic_flow.FlowError, match="unexpected line"):
        logic_flow.parse_timing(text)


def test_untimed_design_fails():
    print("slack of a design with no timed path")
    text = case("logic_flow_timing_slow.log").replace("worst slack max 1.6985", "worst slack max 1e+30")
    with pytest.raises(logic_flow.FlowError, match="no path"):
        logic_flow.parse_timing(text)


def test_unclean_check_setup_fails():
    print("unconstrained endpoints")
    text = case("logic_flow_timing_slow.log").replace(
        "logic_flow: check_setup\n", "logic_flow: check_setup\nWarning: There are 3 unconstrained endpoints.\n")
    with pytest.raises(logic_flow.FlowError, match="check_setup"):
        logic_flow.parse_timing(text)


def test_driver_without_parasitics_fails():
    print("a logic driver left out of the parasitics")
    text = case("logic_flow_timing_fast.log").replace(
        "Found 4 unannotated drivers.\n clkload0/Y\n", "Found 4 unannotated drivers.\n _1007_/Y\n")
    with pytest.raises(logic_flow.FlowError, match="without parasitics"):
        logic_flow.parse_timing(text)


def test_flow_time():
    print("flow time record")
    assert logic_flow.parse_flow_time("wall_s = 138.02\nuser_s = 194.63\nsystem_s = 4.74\n") == \
        pytest.approx((138.02, 199.37))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_flow_time("wall_s = 138.02\n")


def test_electrical_violations_are_counted():
    print("five fanout violations under tightened limits")
    assert logic_flow.parse_timing(case("logic_flow_timing_electrical.log"))["electrical"] == 5


def test_garbled_electrical_line_fails():
    print("unreadable line in the electrical check")
    text = case("logic_flow_timing_electrical.log").replace("-4 (VIOLATED)", "-4 (VIOL", 1)
    with pytest.raises(logic_flow.FlowError, match="electrical check not understood"):
        logic_flow.parse_timing(text)


def test_missing_electrical_section_fails():
    print("session without the electrical check")
    text = case("logic_flow_timing_slow.log").replace("logic_flow: electrical\n", "")
    with pytest.raises(logic_flow.FlowError, match="no electrical section"):
        logic_flow.parse_timing(text)
