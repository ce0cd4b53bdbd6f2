"""Cell energy cross-check: ngspice charges, OpenSTA energies and the activity"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import cell_energy as energy  # noqa: E402
import logic_power as power  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

NAMES = ("idle_register", "halving_register", "closed_gate", "open_gate", "nand", "idle_gate", "halving_inverter")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def echo_log(charges, window="2E-08 1E-07", supply="1.2"):
    lines = ["cell_energy: period 1E-08", f"cell_energy: window {window}", f"cell_energy: supply {supply}"]
    lines += [f"cell_energy: charge {name} {value}" for name, value in charges.items()]
    return "\n".join(lines) + "\n"


# ngspice

def test_charge_over_eight_periods_gives_the_energy_a_cycle():
    period, start, periods, supply, charges = energy.parse_ngspice(echo_log({name: "-8E-14" for name in NAMES}))
    assert (period, start, periods, supply) == (pytest.approx(1e-8), pytest.approx(2e-8), 8, pytest.approx(1.2))
    assert energy.energies_fj(charges, supply, periods)["nand"] == pytest.approx(12.0)


def test_run_log_reads_the_recorded_energies():
    _period, _start, periods, supply, charges = energy.parse_ngspice(case("cell_energy_ngspice.log"))
    energies = energy.energies_fj(charges, supply, periods)
    assert energies["idle_register"] == pytest.approx(19.66, abs=0.01)
    assert energies["halving_register"] == pytest.approx(48.66, abs=0.01)
    assert energies["nand"] == pytest.approx(8.95, abs=0.01)


def test_charge_given_back_fails():
    charges = {name: "-8E-14" for name in NAMES}
    charges["open_gate"] = "8E-14"
    _period, _start, periods, supply, read = energy.parse_ngspice(echo_log(charges))
    with pytest.raises(energy.EnergyError, match="open_gate gave back"):
        energy.energies_fj(read, supply, periods)


def test_missing_charge_fails():
    log = case("cell_energy_ngspice.log").replace("cell_energy: charge nand -5.96895E-14\n", "")
    with pytest.raises(energy.EnergyError, match="no charge for nand"):
        energy.parse_ngspice(log)


@pytest.mark.parametrize("line, replacement", [
    ("cell_energy: supply 1.2", "cell_energy: supply "),
    ("cell_energy: charge closed_gate -9.7562E-14", "cell_energy: charge closed_gate -9.7562E-1x"),
    ("cell_energy: charge closed_gate -9.7562E-14", "cell_energy: charge closed_gate nan"),
])
def test_garbled_line_fails(line, replacement):
    with pytest.raises(energy.EnergyError, match="not understood"):
        energy.parse_ngspice(case("cell_energy_ngspice.log").replace(line, replacement))


def test_empty_log_fails():
    with pytest.raises(energy.EnergyError, match="no period"):
        energy.parse_ngspice("Error: no such vector charge_nand\n")


@pytest.mark.parametrize("window", ["2E-08 9E-08", "2E-08 9.5E-08", "2E-08 3E-08"])
def test_window_of_odd_or_broken_periods_fails(window):
    with pytest.raises(energy.EnergyError, match="not an even number"):
        energy.parse_ngspice(echo_log({name: "-8E-14" for name in NAMES}, window=window))


# OpenSTA

def test_instance_power_gives_the_energy_a_cycle():
    energies = energy.opensta_energies_fj(case("cell_energy_opensta.txt"), 1e-8)
    assert energies["idle_register"] == pytest.approx(21.46, abs=0.01)
    assert energies["halving_register"] == pytest.approx(63.20, abs=0.01)
    assert energies["nand"] == pytest.approx(8.37, abs=0.01)
    assert set(energies) == {"idle_register", "halving_register", "closed_gate", "open_gate", "nand"}


def test_missing_instance_fails():
    report = "\n".join(line for line in case("cell_energy_opensta.txt").splitlines() if "nand_gate" not in line)
    with pytest.raises(energy.EnergyError, match="no line for nand_gate"):
        energy.opensta_energies_fj(report, 1e-8)


@pytest.mark.parametrize("line, message", [(" 5.868341e-06 4.511499e-07", "instance table of report_power is empty"),
                                           (" 4.044598e-07 4.320000e-07", "no line for nand_gate")])
def test_garbled_report_fails(line, message):
    report = case("cell_energy_opensta.txt").replace(line, line.replace("e-0", "x-0", 1))
    with pytest.raises((energy.EnergyError, power.PowerError), match=message):
        energy.opensta_energies_fj(report, 1e-8)


def test_unannotated_pins_fail():
    report = case("cell_energy_opensta.txt").replace("unannotated     0\nUnannotated pins:\n",
                                                     "unannotated     1\nUnannotated pins:\n nand_gate/B\n")
    with pytest.raises(power.PowerError, match="1 pins have no activity"):
        energy.opensta_energies_fj(report, 1e-8)


def test_report_of_a_failed_run_fails():
    with pytest.raises(power.PowerError):
        energy.opensta_energies_fj("Error: cell_energy.v line 7, module sg13g2_lgcp_1 not found.\n", 1e-8)


# Comparison

@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_smallest_ratio_is_picked_in_either_order(first, second):
    table, worst = energy.ratios({"a": first, "b": second}, {"a": 15.0, "b": 15.0})
    assert table == {"a": pytest.approx(15.0 / first), "b": pytest.approx(15.0 / second)}
    assert worst == ("b" if second > first else "a")
    assert table[worst] == pytest.approx(0.75)


# Activity

def test_activity_matches_the_deck(tmp_path):
    netlist = power.Netlist(energy.NETLIST)
    path = str(tmp_path / "cell_energy.vcd")
    energy.write_vcd(netlist, 8, 1e-8, 2e-8, path)

    # Count with the replay's reader, which looks under power_tb
    counted = tmp_path / "counted.vcd"
    counted.write_text(open(path).read().replace("module cell_energy_tb ", "module power_tb "))
    pins = {("idle_register", "CLK"), ("idle_register", "Q"), ("halving_register", "Q"),
            ("halving_register", "D"), ("closed_gate", "GCLK"), ("open_gate", "GCLK"), ("nand_gate", "Y"),
            ("nand_gate", "B")}
    counts = power.read_vcd_counts(str(counted), pins)
    assert counts[("idle_register", "CLK")] == (8, 16)
    assert counts[("open_gate", "GCLK")] == (8, 16)
    assert counts[("nand_gate", "Y")] == (8, 16)
    assert counts[("halving_register", "Q")] == (4, 8)
    assert counts[("halving_register", "D")] == (4, 8)
    for pin in (("idle_register", "Q"), ("closed_gate", "GCLK"), ("nand_gate", "B")):
        assert counts[pin] == (0, 0)
    assert open(path).read().rstrip().endswith("#80000")


def test_halving_register_starts_from_its_state_after_the_reset(tmp_path):
    assert energy.waveforms(2, 1e-8, 2e-8)["halve_q"] == ("1", [2500, 12500])
    assert energy.waveforms(2, 1e-8, 3e-8)["halve_q"] == ("0", [2500, 12500])
    assert energy.waveforms(2, 1e-8, 2e-8)["clock"] == ("0", [2500, 7500, 12500, 17500])


def test_window_starting_while_the_clock_is_high_fails(tmp_path):
    with pytest.raises(energy.EnergyError, match="high half"):
        energy.write_vcd(power.Netlist(energy.NETLIST), 8, 1e-8, 2.5e-8, str(tmp_path / "cell_energy.vcd"))


def test_net_without_a_waveform_fails(tmp_path):
    source = tmp_path / "cells.v"
    source.write_text("module cell_energy (clock, y);\n  input clock;\n  output y;\n"
                      "  sg13g2_inv_1 extra (.A(clock), .Y(y));\nendmodule\n")
    with pytest.raises(energy.EnergyError, match="no waveform for the nets y"):
        energy.write_vcd(power.Netlist(str(source)), 8, 1e-8, 2e-8, str(tmp_path / "cell_energy.vcd"))
