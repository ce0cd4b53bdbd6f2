"""Converter event table and code checks"""

import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import converter_events as events  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    return str(path)


def test_reads_the_two_frame_case():
    table = events.read_events(os.path.join(CASES, "converter_events_two_frames.txt"))
    assert table["clock"] == [pytest.approx(5.05e-9)]
    assert len(table["stop"]) == 2
    assert table["result"][1][1] == 819


def test_ideal_code_has_the_right_scale():
    # 0.30 V is 819.2 LSB above 0.1 V; twice or half the LSB would miss badly
    assert events.ideal_code(0.30) == 819
    assert events.ideal_code(0.20) == 409
    assert events.ideal_code(0.099) == 0
    assert events.ideal_code(0.351) == 1023


def test_code_of_stop_counts_fine_steps_from_the_edge():
    edge = 705.05e-9
    # 1000.3 ns after the edge is raw 800, less the offset
    assert events.code_of_stop(edge + 1000.3e-9, edge, 432) == 368
    # a stop before the edge saturates at 0 and far after at 1023
    assert events.code_of_stop(edge - 5e-9, edge, 432) == 0
    assert events.code_of_stop(edge + 2000e-9, edge, 432) == 1023


def test_counting_edge_is_the_clock_edge_before_the_ramp_start():
    clock = 5.05e-9
    assert events.counting_edge(clock, 705.35e-9) == pytest.approx(705.05e-9)
    assert events.counting_edge(clock, 705.05e-9 + 9.9e-9) == pytest.approx(705.05e-9)


def test_match_results_pairs_each_result_with_its_own_stop():
    table = events.read_events(os.path.join(CASES, "converter_events_two_frames.txt"))
    rows = events.match_results(table, 432)
    assert [row["expected"] for row in rows] == [204, 819]
    assert [row["code"] for row in rows] == [205, 819]


def test_worst_error_keeps_the_sign_in_both_orders():
    rows = [{"code": 10, "expected": 11}, {"code": 20, "expected": 18}]
    assert events.worst_error(rows) == 2
    assert events.worst_error(list(reversed(rows))) == 2
    rows = [{"code": 10, "expected": 13}, {"code": 20, "expected": 19}]
    assert events.worst_error(rows) == -3
    assert events.worst_error(list(reversed(rows))) == -3


def test_missing_table_fails(tmp_path):
    with pytest.raises(events.EventError):
        events.read_events(str(tmp_path / "absent.txt"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(events.EventError):
        events.read_events(write(tmp_path, "clock 5e-9\nramp_start 7e-7\nstop abc\nresult 1 2 3 4 5 6\n"))


def test_repeated_time_from_a_failed_measure_fails(tmp_path):
    text = ("clock 5e-9\nramp_start 7e-7\nstop 1.2e-6\nstop 1.2e-6\n"
            "result 2.6e-6 10 1 2 1 0\nresult 2.7e-6 11 1 3 1 0\n")
    with pytest.raises(events.EventError):
        events.read_events(write(tmp_path, text))


def test_table_without_results_fails(tmp_path):
    with pytest.raises(events.EventError):
        events.read_events(write(tmp_path, "clock 5e-9\nramp_start 7e-7\nstop 1.2e-6\n"))


def test_default_offset_is_the_same_everywhere():
    import gain_trim
    fixture = os.path.join(os.path.dirname(CASES), "..", "bench", "converter_fixture.inc")
    with open(fixture) as handle:
        match = re.search(r"^\.param ofs=(\d+)", handle.read(), re.MULTILINE)
    assert match, "the fixture sets no offset code"
    assert int(match.group(1)) == events.DEFAULT_OFFSET == gain_trim.DEFAULT_OFFSET


def test_stop_before_the_ramp_start_expects_zero(tmp_path):
    # 0 V trips the comparator during reset, so the stop precedes the ramp start
    text = ("clock 5.1e-09\nramp_start 5.553e-07\nstop 2.926e-07\n"
            "result 2.455e-06 0 200 7 0 0\n")
    rows = events.match_results(events.read_events(write(tmp_path, text)), 442)
    assert rows[0]["expected"] == 0
    assert events.worst_error(rows) == 0


def test_result_without_a_ramp_start_fails(tmp_path):
    text = "clock 5.1e-09\nramp_start 3.0e-06\nstop 2.9e-07\nresult 2.4e-06 0 200 7 0 0\n"
    with pytest.raises(events.EventError):
        events.match_results(events.read_events(write(tmp_path, text)), 442)


def test_frame_without_a_stop_expects_full_scale(tmp_path):
    print("the second frame of the case has no stop and reads 1023")
    text = open(os.path.join(CASES, "converter_events_two_frames.txt")).read()
    text = text.replace("stop 4.769400e-06", "no_stop 3.205350e-06").replace(" 819 102 3 1 0", " 1023 0 0 0 0")
    rows = events.match_results(events.read_events(write(tmp_path, text)), 432)
    assert rows[1]["stop_s"] is None and rows[1]["expected"] == 1023
    assert rows[0]["expected"] == 204


def test_frame_listed_without_a_stop_that_has_one_fails(tmp_path):
    print("a frame listed as no_stop whose stop is in the table")
    text = open(os.path.join(CASES, "converter_events_two_frames.txt")).read() + "no_stop 3.205350e-06\n"
    with pytest.raises(events.EventError, match="listed without a stop"):
        events.match_results(events.read_events(write(tmp_path, text)), 432)


def test_block_shares_are_read_by_name(tmp_path):
    print("two block shares after the power figure")
    text = open(os.path.join(CASES, "converter_events_two_frames.txt")).read()
    table = events.read_events(write(tmp_path, text + "share_uw comparator 21.5\nshare_uw ramp 6.25\n"))
    assert table["share_uw"] == [("comparator", 21.5), ("ramp", 6.25)]


def test_garbled_share_fails(tmp_path):
    print("a share without its figure, and one with a name where the figure goes")
    text = open(os.path.join(CASES, "converter_events_two_frames.txt")).read()
    for line in ("share_uw comparator\n", "share_uw comparator ramp\n"):
        with pytest.raises(events.EventError, match="not understood"):
            events.read_events(write(tmp_path, text + line))
