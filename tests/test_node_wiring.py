# Wiring capacitance of each net

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import node_wiring  # noqa: E402

CELL = CASES / "node_wiring_cell.spice"


def test_each_net_sums_its_capacitors():
    print("three wire capacitors between a, b and vss")
    totals = node_wiring.wiring(CELL.read_text().splitlines())
    assert totals["a"] == pytest.approx(3.5e-15)
    assert totals["b"] == pytest.approx(2.0e-15)
    assert totals["vss"] == pytest.approx(2.5e-15)


def test_devices_carry_no_wiring():
    print("a transistor and a MIM are no wire capacitors")
    totals = node_wiring.wiring(CELL.read_text().splitlines())
    assert set(totals) == {"a", "b", "vss"}


def test_report_and_unknown_net(capsys):
    print("the printed total, and a net that is not in the netlist")
    node_wiring.main(str(CELL), ["a", "b"])
    out = capsys.readouterr().out
    assert "4.0 fF over all nets" in out
    assert "3.5 fF" in out
    with pytest.raises(SystemExit):
        node_wiring.main(str(CELL), ["out"])


def test_garbled_value_fails():
    print("a wire capacitor that cannot be read")
    with pytest.raises(ValueError):
        node_wiring.wiring(["Cw0 a b 1.5q"])
