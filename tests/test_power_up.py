"""Power-up deck and the first valid frame after power-up"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

import pytest  # noqa: E402

import converter_deck  # noqa: E402
import converter_events  # noqa: E402
import power_up  # noqa: E402
import record_runs  # noqa: E402


def adc_typ_text():
    return converter_deck.expand(os.path.join(converter_deck.ROOT, "bench", "adc_typ.sp"))


def test_each_source_of_the_deck_starts_from_zero():
    text = power_up.power_up_deck(adc_typ_text())
    assert "vdda vdda 0 pwl(0 0 20.0n {vdd})" in text
    assert "vddb vddb 0 pwl(0 0 20.0n {vdd})" in text
    assert "iref iref 0 pwl(0 0 20.0n 2u)" in text
    assert "vreset reset_n 0 pwl(0 {vdd} 10p {vdd} 20p 0 103.05n 0 103.10n {vdd})" in text
    assert "tran 0.2n $&tstop uic" in text
    # the first frame moves with the release, 100 ns later than the fixture's
    assert "let first_start = 655.00n" in text
    assert "vdda vdda 0 {vdd}" not in text and "iref iref 0 2u" not in text


def test_a_deck_without_one_of_the_cards_is_refused():
    text = adc_typ_text().replace("iref iref 0 2u", "iref iref 0 3u")
    with pytest.raises(power_up.BenchError, match="iref"):
        power_up.power_up_deck(text)


def test_a_card_twice_is_refused():
    text = adc_typ_text() + "vddb vddb 0 {vdd}\n"
    with pytest.raises(power_up.BenchError, match="2 cards"):
        power_up.power_up_deck(text)


def frames(*stops):
    return [{"start_us": 0.655 + 2.5 * number, "code": 0, "expected": 0, "stop_ns": stop}
            for number, stop in enumerate(stops)]


def test_first_valid_frame_is_the_first_of_the_settled_run():
    # 5.6 ns late, then 1.1 ns, then within 0.1 ns from the third frame on
    assert power_up.first_valid(frames(1605.1, 1600.6, 1599.58, 1599.52, 1599.50)) == 2


def test_a_frame_outside_the_bar_after_a_settled_one_moves_the_first_valid_frame():
    assert power_up.first_valid(frames(1599.5, 1599.9, 1599.55, 1599.50)) == 2


def test_a_frame_without_a_stop_is_not_valid():
    assert power_up.first_valid(frames(None, 1599.52, 1599.50)) == 1


def test_every_frame_valid_gives_the_first():
    assert power_up.first_valid(frames(1599.45, 1599.50)) == 0


def test_the_last_frame_must_have_a_stop():
    with pytest.raises(power_up.BenchError, match="last frame"):
        power_up.first_valid(frames(1599.5, None))


def test_one_frame_cannot_judge_settling():
    with pytest.raises(power_up.BenchError, match="two frames"):
        power_up.first_valid(frames(1599.5))


def test_frame_stops_are_taken_from_their_counting_edges():
    table = converter_events.read_events(os.path.join(HERE, "cases", "converter_events_two_frames.txt"))
    rows = power_up.frame_stops(table)
    assert len(rows) == 2
    for row, start in zip(rows, table["ramp_start"]):
        edge = converter_events.counting_edge(table["clock"][0], start)
        assert row["start_us"] == pytest.approx(edge * 1e6)
        assert row["stop_ns"] > 0


def test_record_gives_no_time_when_a_corner_failed():
    rows = [("tt", {"frames": ["frame 1: ..."], "last_step_ns": 0.01, "first_valid_frame": 3,
                    "first_valid_start_us": 5.655, "settled_stop_ns": 1599.5}),
            ("ff_hot", {"failure": "ngspice failed"})]
    text = record_runs.power_up_text(rows, 0.30)
    assert "The run failed: ngspice failed" in text
    assert "no time after power-up is given" in text
    assert "5.655 us or more" not in text


def test_record_takes_the_latest_first_valid_frame_over_the_corners():
    rows = [(corner, {"frames": ["frame 1: ..."], "last_step_ns": 0.01, "first_valid_frame": frame,
                      "first_valid_start_us": start, "settled_stop_ns": 1599.5})
            for corner, frame, start in (("tt", 3, 5.655), ("ss_cold", 2, 3.155), ("ff_hot", 4, 8.155))]
    assert "8.155 us or more after the supply was valid at every corner run" in record_runs.power_up_text(rows, 0.30)
