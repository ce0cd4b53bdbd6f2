"""Judge of the corner run"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import adc_corners  # noqa: E402
import converter_events as events  # noqa: E402

CLOCK = 5.1e-9
RAMP_STARTS = [555.3e-9, 3055.3e-9]
EDGES = [555.1e-9, 3055.1e-9]


def result(strobe, code):
    return [strobe, code, 0, 0, 1, 0]


def normal_table():
    # 0.15 V and 0.30 V, stops 0.5 ns into the fine steps of codes 204 and 819
    stops = [EDGES[0] + (adc_corners.OFFSET + 204.4) * 1.25e-9, EDGES[1] + (adc_corners.OFFSET + 819.4) * 1.25e-9]
    return {"clock": [CLOCK], "ramp_start": list(RAMP_STARTS), "stop": stops,
            "result": [result(2447.2e-9, 204), result(4947.2e-9, 819)], "analog_power_uw": []}


def edge_table(count=16):
    stops = [3786.0e-9 + index * 51.25e-9 for index in range(count)]
    results = [result(stop + 25e-9, events.code_of_stop(stop, EDGES[1], adc_corners.OFFSET)) for stop in stops]
    return {"clock": [CLOCK], "ramp_start": list(RAMP_STARTS), "stop": stops,
            "result": results, "analog_power_uw": []}


def test_clean_run_gives_eighteen_rows():
    rows, worst = adc_corners.judge(normal_table(), edge_table())
    assert len(rows) == 18
    assert [row["expected"] for row in rows[:2]] == [204, 819]
    assert worst == 0


def test_code_error_is_reported_with_its_sign():
    table = edge_table()
    table["result"][5][1] -= 1
    assert adc_corners.judge(normal_table(), table)[1] == -1


def test_missing_tester_result_fails():
    with pytest.raises(events.EventError):
        adc_corners.judge(normal_table(), edge_table(15))


def test_result_from_the_discarded_frame_fails():
    table = edge_table()
    table["stop"].insert(0, 2000e-9)
    table["result"].insert(0, result(2025e-9, 0))
    table["stop"].pop()
    table["result"].pop()
    with pytest.raises(events.EventError):
        adc_corners.judge(normal_table(), table)


def test_normal_results_in_one_frame_fail():
    table = normal_table()
    table["result"][0][0] = 4000e-9
    with pytest.raises(events.EventError):
        adc_corners.judge(table, edge_table())


def test_two_results_on_one_stop_fail():
    table = edge_table()
    del table["stop"][3]
    with pytest.raises(events.EventError):
        adc_corners.judge(normal_table(), table)
