"""Cell energy cross-check of the Liberty copy against the transistors"""

import math
import os
import re
import sys
import time

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCH)

import converter_deck as deck  # noqa: E402
import liberty_copy  # noqa: E402
import logic_power as power  # noqa: E402

DECK = os.path.join(BENCH, "cell_energy.sp")
NETLIST = os.path.join(BENCH, "cell_energy.v")
TOP = "cell_energy"
SCOPE = ("cell_energy_tb", "dut")

# The deck's clock rises over 50 ps from 0 to 100%, which is 30 ps from 20%
# to 80%, the kit Liberty's slew thresholds.
INPUT_TRANSITION_NS = 0.030
CLOCK_RISE_S = 2.5e-9
RESET_RELEASE_S = 6.05e-9
LOAD_PF = 0.003
LOADED_PORTS = ("halve_q", "closed_gclk", "open_gclk", "nand_y")

# case, instance in the netlist, words for the report
CASES = (
    ("idle_register", "idle_register", "sg13g2_dfrbpq_1, D low, behind an open sg13g2_lgcp_1"),
    ("halving_register", "halving_register", "sg13g2_dfrbpq_1 halving through sg13g2_inv_1, 3 fF on Q"),
    ("closed_gate", "closed_gate", "sg13g2_lgcp_1 closed"),
    ("open_gate", "open_gate", "sg13g2_lgcp_1 open into 3 fF"),
    ("nand", "nand_gate", "sg13g2_nand2_1, A on the clock, B high, 3 fF on Y"),
)
HELPERS = ("idle_gate", "halving_inverter")


class EnergyError(RuntimeError):
    pass


# ngspice

def parse_ngspice(log):
    """Period, window, supply and the charge of every supply from the deck's echo lines."""
    fields = {}
    for line in log.splitlines():
        match = re.match(r"cell_energy: (period|window|supply|charge)\b(.*)$", line.strip())
        if not match:
            continue
        key, rest = match.groups()
        values = rest.split()
        if key == "charge":
            if len(values) != 2:
                raise EnergyError(f"charge line not understood: {line.strip()!r}")
            key, values = ("charge", values[0]), values[1:]
        try:
            numbers = [float(value) for value in values]
        except ValueError as error:
            raise EnergyError(f"line not understood: {line.strip()!r}") from error
        if not numbers or not all(math.isfinite(number) for number in numbers):
            raise EnergyError(f"line not understood: {line.strip()!r}")
        if key in fields:
            raise EnergyError(f"ngspice printed {key} twice")
        fields[key] = numbers

    for key in ("period", "window", "supply"):
        if key not in fields:
            raise EnergyError(f"ngspice printed no {key}")
    period, = fields["period"]
    start, stop = fields["window"]
    supply, = fields["supply"]
    periods = (stop - start) / period
    if period <= 0 or supply <= 0 or abs(periods - round(periods)) > 1e-6 or round(periods) < 2 \
            or round(periods) % 2:
        raise EnergyError(f"the window of {start:g} s to {stop:g} s is not an even number of {period:g} s periods")
    charges = {}
    for name in [case for case, _instance, _about in CASES] + list(HELPERS):
        if ("charge", name) not in fields:
            raise EnergyError(f"ngspice printed no charge for {name}")
        charges[name] = fields[("charge", name)][0]
    return period, start, round(periods), supply, charges


def energies_fj(charges, supply, periods):
    """Energy a cycle drawn from each supply; the sources' current flows into their positive node."""
    energies = {}
    for name, charge in charges.items():
        energy = -charge * supply / periods * 1e15
        if energy <= 0:
            raise EnergyError(f"the supply of {name} gave back {-energy:.2f} fJ a cycle")
        energies[name] = energy
    return energies


# Activity

def waveforms(periods, period_s, start_s):
    """Net -> (first value, times of change in ps) over the deck's window, with zero delays."""
    period_ps = round(period_s * 1e12)
    first_rise = CLOCK_RISE_S + period_s * math.ceil((start_s - CLOCK_RISE_S) / period_s)
    rises = [round((first_rise - start_s) * 1e12) + period_ps * index for index in range(periods)]
    falls = [rise + period_ps // 2 for rise in rises]
    clock = sorted(rises + falls)
    constant = []

    # The halving register toggles on every rising edge after the reset
    edges_before = math.floor((start_s - CLOCK_RISE_S) / period_s) - math.floor(
        (RESET_RELEASE_S - CLOCK_RISE_S) / period_s)
    halved = "1" if edges_before % 2 else "0"
    inverse = "0" if halved == "1" else "1"
    return {
        "clock": ("0", clock), "idle_clock": ("0", clock), "open_gclk": ("0", clock),
        "nand_y": ("1", clock),
        "halve_q": (halved, rises), "halve_d": (inverse, rises),
        "low": ("0", constant), "idle_q": ("0", constant), "closed_gclk": ("0", constant),
        "high": ("1", constant), "reset_n": ("1", constant),
    }


def write_vcd(netlist, periods, period_s, start_s, path):
    """VCD of the deck's window for every port and every pin of the netlist."""
    if (start_s - CLOCK_RISE_S) % period_s < period_s / 2:
        raise EnergyError(f"the window starts at {start_s:g} s, in the high half of ph0")
    waves = waveforms(periods, period_s, start_s)
    nets = set(netlist.inputs) | set(netlist.outputs)
    for _cell, pins in netlist.instances.values():
        nets.update(netlist.canonical(net) for net in pins.values())
    missing = sorted(nets - set(waves))
    if missing:
        raise EnergyError(f"no waveform for the nets {', '.join(missing)}")
    codes = {net: f"n{index}" for index, net in enumerate(sorted(waves))}

    lines = ["$timescale 1ps $end", f"$scope module {SCOPE[0]} $end", f"$scope module {SCOPE[1]} $end"]
    lines += [f"$var wire 1 {codes[net]} {net} $end" for net in sorted(set(netlist.inputs) | set(netlist.outputs))]
    for name, (_cell, pins) in sorted(netlist.instances.items()):
        lines.append(f"$scope module {name} $end")
        lines += [f"$var wire 1 {codes[netlist.canonical(net)]} {pin} $end" for pin, net in sorted(pins.items())]
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"{value}{codes[net]}" for net, (value, _times) in sorted(waves.items())]
    lines.append("$end")

    changes = {}
    for net, (value, times) in waves.items():
        for time_ps in times:
            value = "1" if value == "0" else "0"
            changes.setdefault(time_ps, []).append(f"{value}{codes[net]}")
    for time_ps in sorted(changes):
        lines.append(f"#{time_ps}")
        lines += sorted(changes[time_ps])
    lines.append(f"#{round(periods * period_s * 1e12)}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# OpenSTA

def sta_script(liberty, vcd):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {NETLIST}",
        f"link_design {TOP}",
        "create_clock -name ph0 -period 10 [get_ports clock]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {INPUT_TRANSITION_NS} [all_inputs]",
        f"set_load {LOAD_PF} [get_ports {{{' '.join(LOADED_PORTS)}}}]",
        f"read_vcd -scope {'/'.join(SCOPE)} {vcd}",
        "report_activity_annotation -report_unannotated",
        "report_power -instances [get_cells *] -digits 6",
    ]) + "\n"


def opensta_energies_fj(report, period_s):
    """Energy a cycle of every case's instance from report_power -instances."""
    power.check_unannotated(report)
    instances = power.parse_instance_power(report)
    energies = {}
    for case, instance, _about in CASES:
        if instance not in instances:
            raise EnergyError(f"report_power has no line for {instance}")
        energies[case] = instances[instance][3] * period_s * 1e15
        if energies[case] <= 0:
            raise EnergyError(f"report_power gives {instance} no power")
    return energies


def run_opensta(liberty, name, workdir, period_s):
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as handle:
        handle.write(sta_script(liberty, "cell_energy.vcd"))
    report = power.run(["sta", "-no_init", "-exit", script], workdir, f"{name}.log", timeout=120)
    return opensta_energies_fj(report, period_s)


# Comparison

def ratios(ngspice, corrected):
    """OpenSTA with the corrected Liberty over ngspice, by case, and the smallest with its case."""
    table = {case: corrected[case] / ngspice[case] for case in ngspice}
    worst = min(table, key=table.get)
    return table, worst


def main():
    started = time.monotonic()
    workdir = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    os.makedirs(workdir, exist_ok=True)

    # Simulate the cells
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    path = os.path.join(workdir, "cell_energy.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n{body}")
    deck.simulate(path, "cell_energy")
    with open(os.path.join(workdir, "ngspice.log")) as handle:
        period, start, periods, supply, charges = parse_ngspice(handle.read())
    ngspice = energies_fj(charges, supply, periods)

    # Read the same cycles with both Liberties
    write_vcd(power.Netlist(NETLIST), periods, period, start, os.path.join(workdir, "cell_energy.vcd"))
    corrected_path = liberty_copy.corrected_liberty()
    corrected = run_opensta(corrected_path, "opensta_corrected", workdir, period)
    kit = run_opensta(liberty_copy.kit_liberty(), "opensta_kit", workdir, period)
    table, worst = ratios({case: ngspice[case] for case, _instance, _about in CASES}, corrected)

    for case, _instance, about in CASES:
        print(f"{case}: {about}")
        print(f"{case}_ngspice_fj = {ngspice[case]:.2f}")
        print(f"{case}_corrected_fj = {corrected[case]:.2f}")
        print(f"{case}_kit_fj = {kit[case]:.2f}")
        print(f"{case}_ratio = {table[case]:.3f}")
        print(f"{case}_kit_ratio = {kit[case] / ngspice[case]:.3f}")
    for helper in HELPERS:
        print(f"{helper}_ngspice_fj = {ngspice[helper]:.2f}")
    print(f"ratio_min = {table[worst]:.3f}")
    print(f"ratio_min_case: {worst}")
    print(f"source: ngspice on the kit's cell netlists, {periods} periods of {period * 1e9:g} ns at "
          f"{supply:g} V; OpenSTA with {os.path.relpath(corrected_path, liberty_copy.ROOT)} and with "
          f"{liberty_copy.TYPICAL_LIBERTY} of the kit")
    print(f"run_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (EnergyError, deck.DeckError, power.PowerError, liberty_copy.LibertyError, KeyError, OSError) as error:
        print(f"cell_energy: {error}", file=sys.stderr)
        sys.exit(1)
