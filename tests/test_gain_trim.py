# Gain trim measurement tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import gain_trim  # noqa: E402

SLOPE = 0.1953125e6
DELAY = 30e-9

# The case logs come from frame decks whose ramp was released at 610 ns.
CASE_RAMP_START = 610e-9


def case(name):
    return (CASES / f"gain_trim_{name}.txt").read_text()


def ramp_model(gain, step=0.0077, delay=DELAY, calls=None):
    """Stop times of a ramp whose code-16 span is gain times the ideal."""
    def measure(code):
        if calls is not None:
            calls.append(code)
        slope = SLOPE * (1 + (code - 16) * step) / gain
        stops = []
        for level in (gain_trim.LOW_INPUT, gain_trim.HIGH_INPUT):
            stop = level / slope + delay
            stops.append(stop if stop < gain_trim.WINDOW else None)
        return tuple(stops)
    return measure


def test_stop_to_code_known_values():
    print("stop times to codes")
    assert gain_trim.stop_to_code(640e-9, offset=432) == 80
    assert gain_trim.stop_to_code((432 + 5) * 1.25e-9 + 0.1e-9, offset=432) == 5
    assert gain_trim.stop_to_code((432 + 5) * 1.25e-9 - 0.1e-9, offset=432) == 4
    assert gain_trim.stop_to_code(1664e-9, offset=432) == 899
    assert gain_trim.stop_to_code(1664e-9, offset=442) == 889


def test_stop_to_code_saturates():
    print("codes saturate at both ends")
    assert gain_trim.stop_to_code(0.0) == 0
    assert gain_trim.stop_to_code(100e-9) == 0
    assert gain_trim.stop_to_code(2.0e-6) == 1023
    assert gain_trim.stop_to_code(None) == 1023


def test_gain_error_sign_and_size():
    print("gain error of a long and a short span")
    assert gain_trim.gain_error_pct(100e-9, 100e-9 + 1.024e-6 * 1.005) == pytest.approx(0.5, abs=1e-6)
    assert gain_trim.gain_error_pct(100e-9, 100e-9 + 1.024e-6 * 0.99) == pytest.approx(-1.0, abs=1e-6)


def test_gain_error_refuses_swapped_stops():
    print("high input stopping first")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.gain_error_pct(1.2e-6, 0.2e-6)


def test_next_code_reaches_corner_codes():
    print("Newton step from code 16 for spans 10% long and short")
    assert gain_trim.next_code(16, 1.024e-6 * 1.1) == 29
    assert gain_trim.next_code(16, 1.024e-6 * 0.9) == 3
    assert gain_trim.next_code(29, 1.024e-6) == 29
    assert gain_trim.next_code(16, 1.024e-6 * 2.0) == 31
    assert gain_trim.next_code(16, 1.024e-6 * 0.5) == 0


def test_measured_step_in_both_orders():
    print("step from spans at codes 16 and 24, both orders")
    span = {code: 1.1e-6 / (1 + (code - 16) * 0.008) for code in (16, 24)}
    assert gain_trim.measured_step(16, span[16], 24, span[24]) == pytest.approx(0.008, rel=1e-9)
    assert gain_trim.measured_step(24, span[24], 16, span[16]) == pytest.approx(0.008, rel=1e-9)
    span = {code: 1.1e-6 / (1 + (code - 16) * 0.006) for code in (3, 20)}
    assert gain_trim.measured_step(3, span[3], 20, span[20]) == pytest.approx(0.006, rel=1e-9)


def test_measured_step_refuses_nonsense():
    print("equal codes and a wild step")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.measured_step(16, 1e-6, 16, 1.1e-6)
    with pytest.raises(gain_trim.TrimError):
        gain_trim.measured_step(16, 1e-6, 17, 0.5e-6)


@pytest.mark.parametrize("gain, expected", [(1.0, 16), (1.1, 29), (0.9, 3), (1.05, 22), (0.96, 11)])
def test_search_finds_best_code(gain, expected):
    print(f"search on a ramp {100 * (gain - 1):+.0f}% slow")
    code, spans = gain_trim.search(ramp_model(gain), log=lambda line: None)
    assert code == expected
    assert abs(spans[code] / 1.024e-6 - 1) < 0.0077 / 2 + 1e-4


def test_search_never_uses_a_saturated_reading():
    print("ramp 10% slow at a late offset: code 16 saturates on the high input")
    calls = []
    # A 140 ns delay keeps code 24 saturated too at the default offset, so the search takes two moves up.
    code, spans = gain_trim.search(ramp_model(1.1, delay=140e-9, calls=calls), log=lambda line: None)
    assert calls[0] == 16
    assert 16 not in spans
    assert calls[:3] == [16, 24, 31]
    assert code == 29


def test_search_lowers_code_on_zero_reading():
    print("stop at the ramp start reads zero and lowers the code")
    calls = []
    model = ramp_model(1.0, calls=calls)

    def measure(code):
        low, high = model(code)
        return (0.0 if code >= 16 else low), high

    code, spans = gain_trim.search(measure, log=lambda line: None)
    assert calls == [16, 8, 15]
    assert all(key < 16 for key in spans)
    assert code == 15


def test_search_fails_at_the_end_of_the_range():
    print("a ramp far too slow for the trim range")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.search(ramp_model(1.5, delay=300e-9), log=lambda line: None)


def test_parse_run_stop():
    print("log with a stop")
    assert gain_trim.parse_run(case("stop"), CASE_RAMP_START) == pytest.approx(1.258901e-6 - CASE_RAMP_START,
                                                                             abs=1e-15)


def test_parse_run_stop_before_the_ramp_start():
    print("log whose stop comes before a later ramp start")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.parse_run(case("stop"), 1.3e-6)


def test_parse_run_without_stop():
    print("log whose only failure is the missing stop")
    assert gain_trim.parse_run(case("nostop"), CASE_RAMP_START) is None


def test_parse_run_stop_before_sleep():
    print("log with a stop 649 ns after the ramp start, sleep at 880 ns and at 600 ns")
    assert gain_trim.parse_run(case("stop"), CASE_RAMP_START, 0.88e-6) == pytest.approx(
        1.258901e-6 - CASE_RAMP_START, abs=1e-15)
    with pytest.raises(gain_trim.TrimError):
        gain_trim.parse_run(case("stop"), CASE_RAMP_START, 0.6e-6)


def test_parse_run_no_stop_before_sleep():
    print("log without a stop where the comparator sleeps again")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.parse_run(case("nostop"), CASE_RAMP_START, 0.88e-6)


def test_parse_run_stop_high_at_start():
    print("log with the stop already high")
    assert gain_trim.parse_run(case("high_at_start"), CASE_RAMP_START) == 0.0


@pytest.mark.parametrize("name", ["timestep", "garbled", "cut", "bad_start"])
def test_parse_run_refuses_bad_logs(name):
    print(f"bad log: {name}")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.parse_run(case(name), CASE_RAMP_START)


def test_parse_run_refuses_empty_text():
    print("empty log")
    with pytest.raises(gain_trim.TrimError):
        gain_trim.parse_run("", CASE_RAMP_START)


def test_frame_of_the_low_input():
    print("0.125 V: previous result in slot D + 17, asleep from slot D + 100, wake 117 slots before en")
    frame = gain_trim.Frame(0.125)
    assert frame.result_slots == 156
    assert frame.wake == pytest.approx(20e-9 + 33 * 10e-9, abs=1e-15)
    assert frame.ramp_start == pytest.approx(frame.wake + 610e-9, abs=1e-15)
    en = frame.ramp_start + 56 * 10e-9
    assert en - frame.wake == pytest.approx(117 * 10e-9, abs=1e-15)
    assert frame.ramp_level == pytest.approx(195.3e3 * 1540e-9, abs=1e-6)
    assert frame.sleep_after == pytest.approx(880e-9)
    assert frame.end == pytest.approx(frame.ramp_start + 880e-9, abs=1e-15)


def test_frame_of_the_high_input():
    print("0.325 V: previous result in slot D + 119, frame to the window's end")
    frame = gain_trim.Frame(0.325)
    assert frame.result_slots == 175
    assert frame.wake == pytest.approx(20e-9 + 14 * 10e-9, abs=1e-15)
    assert frame.sleep_after is None
    assert frame.end == pytest.approx(frame.ramp_start + gain_trim.WINDOW, abs=1e-15)


def test_frame_above_the_range_sleeps_at_en_fall():
    print("0.4 V: no stop, previous result at en's fall (D + 131)")
    frame = gain_trim.Frame(0.4)
    assert frame.result_slots == 187
    assert frame.wake == pytest.approx(20e-9 + 2 * 10e-9, abs=1e-15)


def test_deck_trim_bits():
    print("code 19 on the trim pins")
    text = gain_trim.deck(Path("header.spice"), Path("cells.spice"), 19, 0.125, True)
    assert "vtrim4 trim4 0 {1*vdd}" in text
    assert "vtrim3 trim3 0 {0*vdd}" in text
    assert "vtrim2 trim2 0 {0*vdd}" in text
    assert "vtrim1 trim1 0 {1*vdd}" in text
    assert "vtrim0 trim0 0 {1*vdd}" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert "xcomparator vdd 0 hold ramp ibias sleep cmp comparator" in text
    assert ".temp" not in gain_trim.deck(Path("h"), Path("c"), 19, 0.125, False)


def test_deck_sleep_track_and_reset():
    print("sleep at 20 ns, wake with track and the ramp reset, ramp released a slot after track falls")
    text = gain_trim.deck(Path("header.spice"), Path("cells.spice"), 16, 0.125, True)
    assert "vsleep sleepsrc 0 pwl(0 0 2e-08 0 2.005e-08 {vdd} 3.5e-07 {vdd} 3.5005e-07 0)" in text
    assert "vtrack tracksrc 0 pwl(0 0 3.5e-07 0 3.5005e-07 {vdd} 9.5e-07 {vdd} 9.5005e-07 0)" in text
    assert "vrst rstsrc 0 pwl(0 0 3.5e-07 0 3.5005e-07 {vdd} 9.6e-07 {vdd} 9.6005e-07 0)" in text
    assert ".ic v(hold)=0.125 v(ramp)=0.300762" in text
    assert "tran 0.1n 1.84e-06 0 1n" in text
    assert "td=9.6e-07" in text
    assert "let start_error = abs(v(ramp)[0] - 0.300762) + abs(v(hold)[0] - 0.125)" in text


def test_missing_environment_fails(monkeypatch):
    print("no signoff settings")
    for name in ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(gain_trim.TrimError):
        gain_trim.main()
