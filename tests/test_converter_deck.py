"""Failure lines of the converter decks"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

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
