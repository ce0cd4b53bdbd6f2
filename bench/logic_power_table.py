"""Register table of the logic power"""

import argparse
import json
import os
import re
import shlex
import sys

BENCH = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCH)

import converter_events as events  # noqa: E402
import logic_power as power  # noqa: E402
from logic_power import PowerError  # noqa: E402

OUTPUT = os.path.join(power.ROOT, "doc", "notes", "logic-power-table.md")

# Sample every register half a nanosecond ahead of each ph0 edge, when the
# outputs of the edge before have settled in the timed replay.
SAMPLE_LEAD_NS = 0.5


# Register names

def rtl_registers(workdir):
    """Map every name that a register bit carries in the RTL to the bit's own name."""
    liberty = os.path.join(power.stdcell_folder(), "lib", power.TYPICAL_LIBERTY)
    design = os.path.join(workdir, "rtl.json")
    sources = " ".join(power.logic_sources())
    power.run(["yosys", "-q", "-p",
               f"read_liberty -lib {liberty}; read_slang -D SYNTHESIS {sources} --top {power.TOP}; "
               f"proc; flatten; opt_clean; write_json {design}"], workdir, "rtl_yosys.log")
    with open(design) as handle:
        module = json.load(handle)["modules"][power.TOP]

    bit_names = {}
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if width == 1:
                label = name
            else:
                index = width - 1 - position if net.get("upto") else position
                label = f"{name}[{net.get('offset', 0) + index}]"
            bit_names.setdefault(bit, []).append(label)

    names = {}
    for cell_name, cell in module["cells"].items():
        if not re.search(r"dff|dlatch", cell["type"]):
            continue
        own = cell_name[len("$driver$"):] if cell_name.startswith("$driver$") else None
        for bit in cell["connections"]["Q"]:
            labels = bit_names.get(bit, [])
            chosen = [label for label in labels if own and re.fullmatch(re.escape(own) + r"(\[\d+\])?", label)]
            if not labels:
                raise PowerError(f"a register bit of {cell_name} has no name in the RTL")
            for label in labels:
                names[label] = (chosen or labels)[0]
    if not names:
        raise PowerError("no register found in the RTL")
    return names


def names_from_netlist(netlist, rtl_names):
    """RTL names that the netlist itself gives its registers.

    The flow keeps the register name in most instance names. Otherwise the
    name is looked for on the output net and through the buffers and
    inverters after it. Registers with no name are left out of the result.
    """
    named = {}
    for instance, (_cell, pins) in netlist.instances.items():
        if netlist.kind(instance) not in ("register", "latch"):
            continue
        hint = re.fullmatch(r"(.+)\$_[A-Z0-9_]+_", instance)
        if hint and hint.group(1) in rtl_names:
            named[instance] = rtl_names[hint.group(1)]
            continue
        found = set()
        seen = set()
        start = [pins[pin] for pin in ("Q", "Q_N") if pins.get(pin)]
        for _ in range(6):
            following = []
            for net in start:
                net = netlist.canonical(net)
                if net in seen:
                    continue
                seen.add(net)
                found |= {rtl_names[name] for name in netlist.names_of(net) if name in rtl_names}
                for sink, _pin in netlist.sinks.get(net, []):
                    kind = netlist.kind(sink)
                    output = netlist.instances[sink][1].get({"buffer": "X", "inverter": "Y"}.get(kind, ""))
                    if output:
                        following.append(output)
            if found:
                break
            start = following
        if len(found) > 1:
            raise PowerError(f"register {instance} drives {', '.join(sorted(found))}")
        if found:
            named[instance] = found.pop()
    return named


def rtl_signal(name):
    """VCD scope and variable of an RTL register bit such as capture.rise_mark[3]."""
    match = re.fullmatch(r"(.+?)(?:\[(\d+)\])?", name)
    path = match.group(1).split(".")
    bit = int(match.group(2)) if match.group(2) is not None else None
    return ("power_tb", "dut", *path[:-1]), path[-1], bit


def sample_vcd(path, signals, times_ns):
    """Values of chosen signals at chosen times.

    signals maps a key to (scope, variable, bit or None). Returns the key
    mapped to a string of 0, 1 and x, one character a time.
    """
    with open(path) as reader:
        header, variables = power.read_vcd_header(reader)
        tick = power.vcd_tick_seconds(header)

        wanted = {}
        for key, (signal_scope, variable, bit) in signals.items():
            if (tuple(signal_scope), variable) not in variables:
                raise PowerError(f"{path} has no {'.'.join(signal_scope)}.{variable}")
            identifier, width, high, low = variables[(tuple(signal_scope), variable)]
            position = 0 if bit is None else (high - bit if high >= low else bit - high)
            if not 0 <= position < width:
                raise PowerError(f"{variable} has no bit {bit}")
            wanted.setdefault(identifier, []).append((key, width, position))

        ticks = [round(time * 1e-9 / tick) for time in times_ns]
        samples = {key: [] for key in signals}
        values = {}
        next_sample = 0

        def take(before):
            nonlocal next_sample
            while next_sample < len(ticks) and ticks[next_sample] < before:
                for identifier, users in wanted.items():
                    value = values.get(identifier, "x")
                    for key, width, position in users:
                        value_bits = value.rjust(width, "x" if value[0] in "xz" else "0")
                        samples[key].append(value_bits[position])
                next_sample += 1

        for line in reader:
            line = line.strip()
            if not line or line.startswith("$"):
                continue
            if line[0] == "#":
                take(int(line[1:]))
                continue
            if line[0] in "bB":
                value, identifier = line[1:].split()
            elif line[0] in "rR":
                continue
            else:
                value, identifier = line[0], line[1:]
            if identifier in wanted:
                values[identifier] = value.lower().replace("z", "x")
        take(float("inf"))
    return {key: "".join(value) for key, value in samples.items()}


def match_registers(netlist, named, rtl_names, gate_vcd, rtl_vcd, start_ns):
    """Check the named registers against the RTL replay and name the rest by their waveforms.

    Returns instance -> (RTL name, inverted) and the RTL registers that
    synthesis removed.
    """
    registers = [name for name in netlist.instances if netlist.kind(name) in ("register", "latch")]
    bits = sorted(set(rtl_names.values()))
    half_period = power.CLOCK_PERIOD_NS / 2
    first_edge = start_ns + power.FRAME_LEAD_NS % half_period
    times = [first_edge - SAMPLE_LEAD_NS + half_period * step for step in range(round(power.FRAME_NS / half_period))]
    gate = sample_vcd(gate_vcd, {name: (("power_tb", "dut", name), "Q", None) for name in registers}, times)
    rtl = sample_vcd(rtl_vcd, {name: rtl_signal(name) for name in bits}, times)
    complement = str.maketrans("01", "10")

    def fits(instance, bit):
        if gate[instance] == rtl[bit]:
            return [False]
        if gate[instance].translate(complement) == rtl[bit]:
            return [True]
        return []

    result = {}
    for instance, bit in named.items():
        verdict = fits(instance, bit)
        if not verdict:
            raise PowerError(f"register {instance} is named {bit}, but its waveform is not that of {bit}")
        result[instance] = (bit, verdict[0])

    for instance in registers:
        if instance in result:
            continue
        taken = {bit for bit, _ in result.values()}
        candidates = [(bit, inverted) for bit in bits if bit not in taken for inverted in fits(instance, bit)]
        if len(candidates) != 1:
            listed = ", ".join(bit for bit, _ in candidates) or "no RTL register"
            raise PowerError(f"register {instance} has no name in the netlist, and its waveform fits {listed}")
        result[instance] = candidates[0]

    holders = {}
    for instance, (bit, _) in result.items():
        if bit in holders:
            raise PowerError(f"registers {holders[bit]} and {instance} both hold {bit}")
        holders[bit] = instance
    return result, sorted(set(bits) - set(holders))


def simulate_rtl(workdir, stop_ns, offset, ramp_edge_ns):
    """The same frame on the RTL, for the register waveforms."""
    workdir = os.path.join(workdir, "rtl")
    os.makedirs(workdir, exist_ok=True)
    power.run(["iverilog", "-g2012", "-o", "rtl_sim", power.TESTBENCH, *power.logic_sources()],
              workdir, "iverilog.log")
    log = power.run(["vvp", "-n", "rtl_sim", f"+stop_ns={stop_ns:.4f}", f"+offset={offset}", "+vcd=rtl.vcd"],
                    workdir, "vvp.log")
    ramp_edge, _strobes, _end = power.parse_simulation(log)
    if abs(ramp_edge - ramp_edge_ns) > 1e-3:
        raise PowerError(f"the RTL starts its ramp at {ramp_edge} ns, the netlist at {ramp_edge_ns} ns")
    return os.path.join(workdir, "rtl.vcd")


# Table

def clock_label(netlist, source, names):
    kind, name = source
    if kind == "port":
        return ("ph0" if name == "clock" else name), "direct"
    if kind == "clock_gate":
        return name.removesuffix(".kit_gate"), "gated"
    if kind == "clock_buffer":
        return name.removesuffix(".kit_buffer"), "divided"
    return names[name][0], "divided"


def output_pins(netlist, instance):
    return [pin for pin, net in netlist.instances[instance][1].items() if pin in power.OUTPUT_PINS and net]


def build_table(measured, names, removed, stop_ns, offset, command):
    netlist = measured.netlist
    frame_s = power.FRAME_NS * 1e-9

    def energy_pj(instance):
        return measured.instance_w[instance][3] * frame_s * 1e12

    def kit_energy_pj(instance):
        return measured.kit_instance_w[instance][3] * frame_s * 1e12

    registers = [name for name in netlist.instances if netlist.kind(name) in ("register", "latch")]
    gates = sorted(name for name in netlist.instances if netlist.kind(name) == "clock_gate")
    network = power.clock_network(netlist)
    buffers = sorted(network - set(gates))
    physical = [name for name in netlist.instances if netlist.kind(name) == "physical"]
    others = sorted(set(netlist.instances) - set(registers) - set(gates) - set(buffers) - set(physical))

    pins = {(name, power.clock_pin(netlist, name)) for name in registers + gates}
    for name in registers + gates + buffers + others:
        pins |= {(name, pin) for pin in output_pins(netlist, name)}
    counts = power.read_vcd_counts(measured.vcd, pins)

    # Registers by clock
    rows = []
    for instance in registers:
        source, inverted, _passed = power.trace_clock(netlist, netlist.instances[instance][1]["CLK"])
        if source[0] == "register":
            inverted ^= names[source[1]][1]
        clock, kind = clock_label(netlist, source, names)
        output = "Q" if "Q" in output_pins(netlist, instance) else output_pins(netlist, instance)[0]
        rows.append({"clock": clock, "kind": kind, "register": names[instance][0], "instance": instance,
                     "edge": "falling" if inverted else "rising",
                     "edges": counts[(instance, "CLK")][0], "toggles": counts[(instance, output)][1],
                     "energy": energy_pj(instance), "kit_energy": kit_energy_pj(instance)})
    order = {"direct": 0, "gated": 1, "divided": 2}
    rows.sort(key=lambda row: (order[row["kind"]], row["clock"], natural_key(row["register"])))

    # Clock gates and buffers
    network_rows = []
    for instance in gates + buffers:
        kind = netlist.kind(instance)
        pins_of = netlist.instances[instance][1]
        if kind == "clock_gate":
            source, _inverted, _passed = power.trace_clock(netlist, pins_of["CLK"])
            carries = instance.removesuffix(".kit_gate")
            role = f"clock gate on {clock_label(netlist, source, names)[0]}"
        else:
            source, _inverted, _passed = power.trace_clock(netlist, pins_of["A"])
            carries = (instance.removesuffix(".kit_buffer") if instance.endswith(".kit_buffer")
                       else clock_label(netlist, source, names)[0])
            role = "divided clock buffer" if instance.endswith(".kit_buffer") else kind
        output = output_pins(netlist, instance)[0]
        network_rows.append({"instance": instance, "cell": netlist.instances[instance][0], "role": role,
                             "clock": carries, "edges": counts[(instance, output)][0],
                             "energy": energy_pj(instance), "kit_energy": kit_energy_pj(instance)})

    lines = []
    path = os.path.relpath(netlist.path, power.ROOT)
    described = (f"the routed netlist ({path}) with its parasitics (SPEF), replayed with its clock tree and "
                 f"the wire delays" if measured.kind == "routed" else
                 f"the synthesised netlist ({path}), replayed with ideal clocks and no wire load")
    lines += [
        "# Logic power by register",
        "",
        f"This file is generated by `bench/logic_power_table.py` and must not be edited by hand. "
        f"Regenerate it with `{command}`.",
        "",
        f"The figures are for one frame of {power.FRAME_NS:.0f} ns on {described}. The frame is the one that "
        f"adc_typ converts at 0.30 V, with the stop {stop_ns:.3f} ns after the ramp edge and offset {offset}, "
        f"and it converted to code {measured.result['code']}. The replay uses the cell delays at typical, so the "
        f"glitches of the combinational logic are counted. Energies come from OpenSTA (report_power) and carry "
        f"no clock-tree allowance. They are read with a copy of the typical Liberty ({power.TYPICAL_LIBERTY}) "
        f"from which `bench/liberty_copy.py` leaves out every default internal_power group that state-dependent "
        f"groups of the same pin cover, because OpenSTA adds such a group to them. The kit Liberty's own "
        f"energies are given beside them.",
        "",
        "## Summary",
        "",
        "| Part | Cells | Energy a frame (pJ) | Power (uW) | Kit Liberty (pJ) | Kit Liberty (uW) |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    def uw(energy):
        return energy * 1e-12 / frame_s * 1e6

    summary = []
    for clock in dict.fromkeys(row["clock"] for row in rows):
        group = [row for row in rows if row["clock"] == clock]
        summary.append((f"Registers on {clock} ({group[0]['kind']})", len(group),
                        sum(row["energy"] for row in group), sum(row["kit_energy"] for row in group)))
    for row in network_rows:
        if row["role"].startswith("clock gate"):
            summary.append((f"Clock gate {row['instance']}", 1, row["energy"], row["kit_energy"]))
    clock_buffers = [row for row in network_rows if not row["role"].startswith("clock gate")]
    summary.append(("Clock buffers and inverters", len(clock_buffers), sum(row["energy"] for row in clock_buffers),
                    sum(row["kit_energy"] for row in clock_buffers)))
    summary.append(("Combinational logic, data buffers and ties", len(others), sum(energy_pj(name) for name in others),
                    sum(kit_energy_pj(name) for name in others)))
    if physical:
        summary.append(("Antenna diodes and fillers", len(physical), sum(energy_pj(name) for name in physical),
                        sum(kit_energy_pj(name) for name in physical)))
    for part, cells, energy, kit_energy in summary:
        lines.append(f"| {part} | {cells} | {energy:.3f} | {uw(energy):.2f} | {kit_energy:.3f} | {uw(kit_energy):.2f} |")
    total = sum(line[2] for line in summary)
    kit_total = sum(line[3] for line in summary)
    measured_pj = measured.total_w * frame_s * 1e12
    kit_measured_pj = measured.kit_total_w * frame_s * 1e12
    if abs(kit_total - kit_measured_pj) > 2e-3 * kit_measured_pj:
        raise PowerError(f"the lines add up to {kit_total:.3f} pJ with the kit Liberty, report_power gives "
                         f"{kit_measured_pj:.3f} pJ")
    lines.append(f"| Sum of the lines | {len(netlist.instances)} | {total:.3f} | {uw(total):.2f} | {kit_total:.3f} | "
                 f"{uw(kit_total):.2f} |")
    lines.append(f"| Total from report_power | | {measured_pj:.3f} | {measured.power_uw:.2f} | "
                 f"{kit_measured_pj:.3f} | {measured.kit_power_uw:.2f} |")

    lines += [
        "",
        "## Registers",
        "",
        "Clock edges count the active edges at the register's clock pin, output toggles count every change "
        "of its output, both over the frame.",
        "",
        "| Clock | Register | Edge | Clock edges | Output toggles | Energy a frame (pJ) | Kit Liberty (pJ) |",
        "|---|---|---|---:|---:|---:|---:|",
    ]
    for row in rows:
        lines.append(f"| {row['clock']} ({row['kind']}) | {row['register']} | {row['edge']} | {row['edges']} | "
                     f"{row['toggles']} | {row['energy']:.3f} | {row['kit_energy']:.3f} |")
    if removed:
        lines += ["", f"Synthesis removed these RTL registers: {', '.join(removed)}."]

    lines += [
        "",
        "## Clock gates and clock buffers",
        "",
        "Output edges count the rising edges that the cell passes on over the frame.",
        "",
        "| Instance | Cell | Role | Clock | Output edges | Energy a frame (pJ) | Kit Liberty (pJ) |",
        "|---|---|---|---|---:|---:|---:|",
    ]
    for row in network_rows:
        lines.append(f"| {row['instance']} | {row['cell']} | {row['role']} | {row['clock']} | {row['edges']} | "
                     f"{row['energy']:.3f} | {row['kit_energy']:.3f} |")

    toggles = sum(counts[(name, pin)][1] for name in others for pin in output_pins(netlist, name))
    lines += [
        "",
        "## Combinational logic",
        "",
        f"The {len(others)} other cells (logic, data buffers and ties) change their outputs {toggles} times "
        f"over the frame and take {sum(energy_pj(name) for name in others):.3f} pJ "
        f"({sum(kit_energy_pj(name) for name in others):.3f} pJ with the kit Liberty).",
        "",
    ]
    return "\n".join(lines), rows, total, measured_pj


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, required=True,
                        help="stop time after the ramp edge, as adc_typ prints it")
    parser.add_argument("--offset", type=int, default=events.DEFAULT_OFFSET)
    parser.add_argument("--netlist", choices=("routed", "synthesised"), default="routed")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--workdir", default=os.path.join(power.ROOT, "build", "logic", "power_table"))
    arguments = parser.parse_args()

    command = "python3 bench/logic_power_table.py " + " ".join(
        shlex.quote(part) for part in (f"--stop-ns={arguments.stop_ns:g}", f"--offset={arguments.offset}",
                                       f"--netlist={arguments.netlist}"))
    measured = power.measure(arguments.netlist, arguments.stop_ns, arguments.offset, arguments.workdir)

    # Name every register
    print("logic power table: naming the registers", flush=True)
    rtl_names = rtl_registers(arguments.workdir)
    named = names_from_netlist(measured.netlist, rtl_names)
    rtl_vcd = simulate_rtl(arguments.workdir, arguments.stop_ns, arguments.offset,
                           measured.start_ns + power.FRAME_LEAD_NS)
    names, removed = match_registers(measured.netlist, named, rtl_names, measured.vcd, rtl_vcd, measured.start_ns)
    print(f"logic power table: {len(named)} registers named by the netlist, "
          f"{len(names) - len(named)} by their waveforms", flush=True)

    text, rows, total, measured_pj = build_table(measured, names, removed, arguments.stop_ns, arguments.offset,
                                                 command)
    if abs(total - measured_pj) > 2e-3 * measured_pj:
        raise PowerError(f"the lines add up to {total:.3f} pJ, report_power gives {measured_pj:.3f} pJ")
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"logic power table: {len(rows)} registers, {measured.power_uw:.2f} uW "
          f"({measured.kit_power_uw:.2f} uW with the kit Liberty), "
          f"written to {os.path.relpath(arguments.output, power.ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"logic power table: {error}", file=sys.stderr)
        sys.exit(1)
