"""Logic power report reading"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import logic_power  # noqa: E402

REPORT = """Annotated 1803 pin activities.
vcd          1803
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.71e-04   6.39e-06   3.28e-08   3.77e-04  95.6%
Combinational          6.93e-06   8.78e-06   5.12e-08   1.58e-05   4.0%
----------------------------------------------------------------
Total                  3.79e-04   1.61e-05   8.41e-08   3.95e-04 100.0%
"""


def test_total_is_the_last_column_in_watts():
    assert logic_power.parse_total_power(REPORT) == pytest.approx(3.95e-4)


def test_annotation_counts():
    assert logic_power.parse_annotation(REPORT) == (1803, 0)
    assert logic_power.parse_annotation(REPORT.replace("unannotated     0", "unannotated    12")) == (1803, 12)


def test_report_without_total_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power(REPORT.replace("Total  ", "Sum  "))


def test_garbled_total_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_total_power(REPORT.replace("3.95e-04", "n/a"))


def test_report_without_annotation_fails():
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_annotation("Total 1 2 3 4\n")
