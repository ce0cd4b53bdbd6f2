"""Failure lines of the converter decks"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

import pytest  # noqa: E402

import converter_deck  # noqa: E402


def read_case(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def test_timestep_failure_is_reported_first():
    print("a run stopped on a timestep, then its measures failed")
    lines = converter_deck.failures(read_case("converter_deck_timestep.txt"))
    assert "Timestep too small" in lines[0]
    assert lines[0].endswith("cause unrecorded.")
    assert any("aborted" in line for line in lines)
    assert any("stop_rise" in line for line in lines)


def test_long_lines_are_cut():
    print("a progress line of 10,000 characters with the failure at its end")
    text = "Reference value :  1.0e-09 " * 400 + "doAnalyses: TRAN:  Timestep too small\n"
    lines = converter_deck.failures(text)
    assert len(lines) == 1 and len(lines[0]) == 200 and lines[0].endswith("Timestep too small")


def test_clean_log_has_no_failure():
    print("a log with no failure")
    assert converter_deck.failures("Circuit: adc_typ\nNote: Simulation executed from .control section\n") == []


def test_operating_point_from_source_stepping_is_no_failure():
    print("gmin stepping failed, then source stepping found the operating point")
    assert converter_deck.failures(read_case("converter_deck_source_stepping.txt")) == []


def test_operating_point_not_found_is_a_failure():
    print("every stepping method failed and a transient op stood in")
    lines = converter_deck.failures(read_case("converter_deck_no_op.txt"))
    assert len(lines) == 3
    assert lines[-1] == "Warning: source stepping failed"


def test_supplies_split_by_block():
    print("each block of a small top gets its own zero-volt source")
    text = converter_deck.split_supplies(read_case("converter_deck_top.sp"))
    lines = text.splitlines()
    assert "xbtrack track track_in vdd_control_buffers vss sg13g2_buf_1" in lines
    assert "xsampler vdd_sampler vss vin vhold track sampler" in lines
    assert "xcomparator vdd_comparator vss vhold vramp ibias cmp comparator" in lines
    assert "xcpstop stop vss cparasitic c=8f" in lines
    assert "rload vdd stop 1meg" in lines
    sources = [line for line in lines if line.startswith("vshare_")]
    assert sources == ["vshare_control_buffers vdd vdd_control_buffers 0",
                       "vshare_sampler vdd vdd_sampler 0",
                       "vshare_comparator vdd vdd_comparator 0"]
    assert lines.index(sources[-1]) + 1 == lines.index(".ends severn_ramp")
    assert "xadc vdda 0 vin iref stop track_in severn_ramp" in lines


def test_supply_split_refuses_an_instance_without_a_group():
    print("an instance on the supply that belongs to no group")
    text = read_case("converter_deck_top.sp").replace("xsampler", "xsurprise")
    with pytest.raises(converter_deck.DeckError, match="xsurprise"):
        converter_deck.split_supplies(text)


def test_supply_split_needs_one_top():
    print("a deck without the analog top, and one with two")
    with pytest.raises(converter_deck.DeckError, match="0 definitions"):
        converter_deck.split_supplies("title\nr1 a b 1k\n.end\n")
    twice = read_case("converter_deck_top.sp")
    with pytest.raises(converter_deck.DeckError, match="2 definitions"):
        converter_deck.split_supplies(twice + twice)
