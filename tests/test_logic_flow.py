# Routed logic report reading

import re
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
    assert logic_flow.parse_timing(case("logic_flow_timing_slow.log")) == {
        "setup": 0.6891, "hold": 0.2070, "recovery": 0.9200, "removal": 0.8272, "electrical": 0}
    assert logic_flow.parse_timing(case("logic_flow_timing_fast.log")) == {
        "setup": 1.8787, "hold": 0.0515, "recovery": 2.0125, "removal": 0.4674, "electrical": 0}


def test_worst_is_picked_in_both_orders():
    print("worst slack with each corner first")
    slow = {"setup": 1.2, "hold": 0.4, "recovery": 0.6, "removal": 0.9}
    fast = {"setup": 1.9, "hold": 0.1, "recovery": 1.4, "removal": 0.5}
    expected = {"setup": (1.2, "slow"), "hold": (0.1, "fast"), "recovery": (0.6, "slow"), "removal": (0.5, "fast")}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert logic_flow.worst(corners) == expected
    swapped = {"slow": fast, "fast": slow}
    assert logic_flow.worst(swapped) == {"setup": (1.2, "fast"), "hold": (0.1, "slow"), "recovery": (0.6, "fast"),
                                         "removal": (0.5, "slow")}


def test_negative_slack_is_kept():
    print("negative hold slack")
    text = case("logic_flow_timing_fast.log").replace("worst slack min 0.0515", "worst slack min -0.0420")
    assert logic_flow.parse_timing(text)["hold"] == -0.042


def test_garbled_slack_fails():
    print("unreadable slack")
    text = case("logic_flow_timing_slow.log").replace("worst slack max 0.6891", "worst slack max n/a")
    with pytest.raises(logic_flow.FlowError, match="setup section"):
        logic_flow.parse_timing(text)


def test_missing_section_fails():
    print("session without its hold section")
    text = case("logic_flow_timing_slow.log").replace("logic_flow: hold\nworst slack min 0.2070\n", "")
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
    text = case("logic_flow_timing_slow.log").replace("worst slack max 0.6891", "worst slack max 1e+30")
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
        "Found 3 unannotated drivers.\n clkload0/Y\n", "Found 3 unannotated drivers.\n _1007_/Y\n")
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


def asynchronous_slack(text, section, value):
    """The session with the slack of one asynchronous check replaced."""
    head, mark, rest = text.partition(f"logic_flow: {section}\n")
    return head + mark + re.sub(r"(?m)^asynchronous(\s+)\S+$", rf"asynchronous\g<1>{value}", rest, count=1)


def test_setup_that_leaves_out_recovery_fails():
    print("worst setup slack above the recovery slack")
    text = asynchronous_slack(case("logic_flow_timing_slow.log"), "recovery", "0.5000")
    with pytest.raises(logic_flow.FlowError, match="leaves out the recovery"):
        logic_flow.parse_timing(text)


def test_hold_that_leaves_out_removal_fails():
    print("worst hold slack above the removal slack")
    text = asynchronous_slack(case("logic_flow_timing_fast.log"), "removal", "0.0100")
    with pytest.raises(logic_flow.FlowError, match="leaves out the removal"):
        logic_flow.parse_timing(text)


def test_negative_recovery_is_kept():
    print("negative recovery and setup slack")
    text = asynchronous_slack(case("logic_flow_timing_slow.log"), "recovery", "-0.1000")
    text = text.replace("worst slack max 0.6891", "worst slack max -0.1000")
    assert logic_flow.parse_timing(text)["recovery"] == -0.1


def test_reset_without_asynchronous_check_fails():
    print("no recovery check found")
    text = case("logic_flow_timing_slow.log")
    head, mark, rest = text.partition("logic_flow: recovery\n")
    rest = re.sub(r"(?m)^asynchronous\s+\S+$", "No paths found.", rest, count=1)
    with pytest.raises(logic_flow.FlowError, match="recovery section not understood"):
        logic_flow.parse_timing(head + mark + rest)


def test_missing_removal_section_fails():
    print("session without its removal section")
    text = re.sub(r"logic_flow: removal\n(.*\n){3}", "", case("logic_flow_timing_fast.log"), count=1)
    with pytest.raises(logic_flow.FlowError, match="no removal section"):
        logic_flow.parse_timing(text)
