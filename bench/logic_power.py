"""Logic power of one frame from a gate-level replay and OpenSTA"""

import argparse
import math
import os
import re
import subprocess
import sys

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCH)
sys.path.insert(0, BENCH)

import converter_events as events  # noqa: E402
import liberty_copy  # noqa: E402

TOP = "severn_ramp_logic"
TESTBENCH = os.path.join(ROOT, "logic", "power_tb.sv")
SYNTHESISED_NETLIST = os.path.join(ROOT, "build", "logic", "severn_ramp_logic.netlist.v")
TYPICAL_LIBERTY = liberty_copy.TYPICAL_LIBERTY
CLOCK_TREE_ALLOWANCE = 0.30
CLOCK_PERIOD_NS = 10.0
FRAME_NS = 2500.0

# The frame starts in the low half of ph0 ahead of the edge that enters slot 0,
# one period before the ramp edge, as the analog supply average of the decks
# does. Every rising and every falling edge of ph0 then falls in one frame only.
FRAME_LEAD_NS = 12.5

TOOLS = ("iverilog", "vvp", "sta")


class PowerError(RuntimeError):
    pass


def project_path(value):
    return value if os.path.isabs(value) else os.path.join(ROOT, value)


def routed_paths():
    """Routed netlist and parasitics of the flow, as set in the environment or by default."""
    netlist = os.environ.get("LOGIC_ROUTED_NETLIST", "build/flow/severn_ramp_logic.v")
    spef = os.environ.get("LOGIC_ROUTED_SPEF", "build/flow/severn_ramp_logic.spef")
    return project_path(netlist), project_path(spef)


def stdcell_folder():
    if not os.environ.get("PDK_ROOT"):
        raise PowerError("PDK_ROOT is not set")
    folder = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    if not os.path.isdir(folder):
        raise PowerError(f"no standard-cell folder at {folder}")
    return folder


def logic_sources():
    """The synthesised sources, as the Makefile lists them."""
    with open(os.path.join(ROOT, "Makefile")) as handle:
        match = re.search(r"^LOGIC_SOURCES\s*:=\s*(.+)$", handle.read(), re.MULTILINE)
    if not match:
        raise PowerError("the Makefile has no LOGIC_SOURCES line")
    return [os.path.join(ROOT, name) for name in match.group(1).split()]


def check_fresh(path, what, remedy):
    """Fail unless the file exists and is newer than every logic source."""
    if not os.path.exists(path):
        raise PowerError(f"no {what} at {path}; {remedy}")
    built = os.path.getmtime(path)
    newer = [source for source in logic_sources() if os.path.getmtime(source) > built]
    if newer:
        names = ", ".join(os.path.relpath(source, ROOT) for source in newer)
        raise PowerError(f"the {what} at {path} is older than {names}; {remedy}")


# Netlist reading

CELL_KINDS = (
    (r"sg13g2_(dfrbpq?|sdfrbpq?|sdfbbp)_\d+", "register"),
    (r"sg13g2_dl[hl]r?q?_\d+", "latch"),
    (r"sg13g2_s?lgcp_\d+", "clock_gate"),
    (r"sg13g2_(buf|dlygate4sd\d)_\d+", "buffer"),
    (r"sg13g2_inv_\d+", "inverter"),
    (r"sg13g2_(fill|decap)_\d+|sg13g2_antennanp", "physical"),
    (r"sg13g2_tie(hi|lo)", "tie"),
    (r"sg13g2_\w+", "logic"),
)

OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "Z", "L_HI", "L_LO"}


def cell_kind(cell):
    for pattern, kind in CELL_KINDS:
        if re.fullmatch(pattern, cell):
            return kind
    raise PowerError(f"cell {cell} is not from the kit's standard-cell library")


def net_name(expression):
    """A net reference with Verilog escapes and the space before a bit select removed."""
    expression = expression.strip()
    if not expression:
        return None
    if expression.startswith("\\"):
        identifier, _, rest = expression[1:].partition(" ")
        return identifier + rest.replace(" ", "")
    return expression.replace(" ", "")


def is_vector_bit(expression):
    """Whether a net reference selects one bit of a vector wire."""
    expression = expression.strip()
    if expression.startswith("\\"):
        return bool(re.search(r"\s\[\d+\]$", expression))
    return bool(re.search(r"\[\d+\]$", expression))


def strip_verilog_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


class Netlist:
    """A flat gate-level netlist: instances, their pins and the nets between them."""

    def __init__(self, path):
        self.path = path
        self.instances = {}
        self.inputs = set()
        self.outputs = set()
        self.alias = {}
        self.vector_pins = set()
        try:
            with open(path) as handle:
                text = strip_verilog_comments(handle.read())
        except OSError as error:
            raise PowerError(f"cannot read the netlist: {error}") from error
        text = re.sub(r"\bendmodule\b", ";", text)
        modules = re.findall(r"\bmodule\s+(\\\S+|\w+)", text)
        if len(modules) != 1:
            raise PowerError(f"{path} holds {len(modules)} modules, a flat netlist has one")
        for statement in text.split(";"):
            self._read_statement(" ".join(statement.split()))
        if not self.instances:
            raise PowerError(f"{path} holds no cell")

        self.drivers = {}
        self.sinks = {}
        for name, (cell, pins) in self.instances.items():
            for pin, net in pins.items():
                if net is None or "'" in net:
                    continue
                net = self.canonical(net)
                if pin in OUTPUT_PINS:
                    self.drivers[net] = (name, pin)
                else:
                    self.sinks.setdefault(net, []).append((name, pin))

    def _read_statement(self, statement):
        if not statement or statement.startswith("module "):
            return
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout"):
            bits = self._declared_bits(statement[len(keyword):])
            (self.inputs if keyword == "input" else self.outputs).update(bits)
        elif keyword in ("wire", "reg", "supply0", "supply1"):
            return
        elif keyword == "assign":
            left, equals, right = statement[len("assign"):].partition("=")
            if not equals:
                raise PowerError(f"assignment not understood: {statement!r}")
            self._join(net_name(left), net_name(right))
        else:
            match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement)
            if not match:
                raise PowerError(f"statement not understood in {self.path}: {statement[:120]!r}")
            cell, name, body = match.groups()
            pins = {}
            instance = net_name(name)
            for pin, net in re.findall(r"\.(\w+)\s*\(((?:[^()]|\([^()]*\))*)\)", body):
                pins[pin] = net_name(net)
                if is_vector_bit(net):
                    self.vector_pins.add((instance, pin))
            self.instances[instance] = (cell, pins)

    @staticmethod
    def _declared_bits(declaration):
        declaration = declaration.replace("wire", " ").strip()
        match = re.match(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)", declaration)
        names = match.group(3) if match else declaration
        bits = []
        for name in names.split(","):
            name = net_name(name)
            if match:
                high, low = int(match.group(1)), int(match.group(2))
                step = 1 if high >= low else -1
                bits += [f"{name}[{index}]" for index in range(low, high + step, step)]
            else:
                bits.append(name)
        return bits

    def _join(self, left, right):
        left, right = self.canonical(left), self.canonical(right)
        if left != right:
            self.alias[left] = right

    def canonical(self, net):
        while net in self.alias:
            net = self.alias[net]
        return net

    def names_of(self, net):
        """Every name that an assignment gives the same net."""
        net = self.canonical(net)
        return {name for name in list(self.alias) + [net] if self.canonical(name) == net}

    def kind(self, name):
        return cell_kind(self.instances[name][0])


# Clock network

CLOCK_PINS = ("CLK", "GATE", "GATE_N")


def clock_pin(netlist, instance):
    pins = netlist.instances[instance][1]
    return next((pin for pin in CLOCK_PINS if pins.get(pin)), None)


def trace_clock(netlist, net):
    """Follow a clock net back to its source.

    Returns the source (a port, a clock gate, a clock buffer of the RTL or a
    register), whether the clock arrives inverted, and the buffers and
    inverters passed on the way.
    """
    inverted = False
    passed = []
    for _ in range(64):
        net = netlist.canonical(net)
        if net in netlist.inputs:
            return ("port", net), inverted, passed
        if net not in netlist.drivers:
            raise PowerError(f"clock net {net} has no driver")
        instance, _pin = netlist.drivers[net]
        kind = netlist.kind(instance)
        if kind in ("clock_gate", "register"):
            return (kind, instance), inverted, passed
        if kind not in ("buffer", "inverter"):
            raise PowerError(f"clock net {net} is driven by {instance}, a {kind} cell")
        passed.append(instance)
        if instance.endswith(".kit_buffer"):
            return ("clock_buffer", instance), inverted, passed
        inverted ^= kind == "inverter"
        net = netlist.instances[instance][1]["A"]
    raise PowerError(f"clock net {net} does not reach a clock source")


def clock_network(netlist):
    """Clock gates and the buffers and inverters between the clock sources and the clock pins."""
    cells = set()
    for instance in netlist.instances:
        kind = netlist.kind(instance)
        pin = clock_pin(netlist, instance)
        if kind in ("register", "latch", "clock_gate") and pin:
            _source, _inverted, passed = trace_clock(netlist, netlist.instances[instance][1][pin])
            cells.update(passed)
        if kind == "clock_gate":
            cells.add(instance)
    return cells


# Tools

def run(command, workdir, log_name, timeout=600):
    print("logic power: running", os.path.basename(command[0]), "...", flush=True)
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise PowerError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise PowerError(f"{command[0]} took longer than {timeout} s") from error
    with open(os.path.join(workdir, log_name), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {os.path.join(workdir, log_name)}:\n{result.stderr[-2000:]}")
    return result.stdout + result.stderr


def kit_liberty():
    return os.path.join(stdcell_folder(), "lib", TYPICAL_LIBERTY)


def corrected_liberty():
    """The typical Liberty without the default power groups that OpenSTA would add to the state-dependent ones."""
    try:
        return liberty_copy.corrected_liberty(kit_liberty())
    except liberty_copy.LibertyError as error:
        raise PowerError(f"no corrected Liberty: {error}") from error


def sta_design_lines(netlist, spef, liberty):
    lines = [f"read_liberty {liberty}",
             f"read_verilog {netlist}",
             f"link_design {TOP}"]
    if spef:
        lines.append(f"read_spef {spef}")
    return lines


# Timed simulation

def unescape_sdf(name):
    return re.sub(r"\\(.)", r"\1", name)


def simulation_netlist(netlist_path, workdir):
    """Copy the netlist with plain names for escaped instances; return the copy and the renaming.

    Icarus splits an escaped SDF instance name at its dots, so an instance such
    as event_gate.kit_gate would keep its kit delays of zero.
    """
    with open(netlist_path) as handle:
        text = handle.read()
    renamed = {}

    def rename(match):
        alias = f"power_sim_cell_{len(renamed)}"
        renamed[match.group(3)] = alias
        return f"{match.group(1)}{match.group(2)} {alias} "

    text = re.sub(r"^(\s*)(sg13g2_\w+)\s+\\(\S+)\s", rename, text, flags=re.MULTILINE)
    if any(len(re.findall(rf"\b{alias}\b", text)) != 1 for alias in renamed.values()):
        raise PowerError("a simulation alias clashes with a name in the netlist")
    path = os.path.join(workdir, "simulation_netlist.v")
    with open(path, "w") as handle:
        handle.write(text)
    return path, renamed


def sdf_for_icarus(text, renamed, vector_pins, ideal_cells=()):
    """Rename the SDF's instances and drop what Icarus cannot take.

    Icarus checks no timing, and it cannot place a wire delay on a top-level
    port or on one bit of a vector wire, so those are left out. The cells in
    ideal_cells get zero delays. Returns the new text, the number of wires
    left out and the longest of their delays in ns.
    """
    lines = []
    ideal = False
    skip_depth = 0
    dropped = 0
    longest = 0.0
    for line in text.splitlines():
        stripped = line.strip()
        if skip_depth:
            skip_depth += stripped.count("(") - stripped.count(")")
            continue
        if stripped.startswith("(TIMINGCHECK"):
            skip_depth = stripped.count("(") - stripped.count(")")
            continue
        if re.match(r"\((VOLTAGE|PROCESS|TEMPERATURE)\b", stripped):
            continue
        match = re.match(r"(\s*)\(INSTANCE\s+(\S+)\)", line)
        if match:
            name = unescape_sdf(match.group(2))
            ideal = name in ideal_cells
            lines.append(f"{match.group(1)}(INSTANCE {renamed.get(name, match.group(2))})")
            continue
        match = re.match(r"(\s*\(IOPATH\s+\S+\s+\S+)(.*)$", line)
        if match and ideal:
            lines.append(match.group(1) + re.sub(r"[-+]?\d+\.\d*", "0.000", match.group(2)))
            continue
        match = re.match(r"(\s*)\(INTERCONNECT\s+(\S+)\s+(\S+)\s+(.*)$", line)
        if match:
            ends = []
            for end in match.group(2, 3):
                instance, slash, pin = end.rpartition("/")
                instance = unescape_sdf(instance)
                if slash and (instance, pin) not in vector_pins:
                    ends.append(f"{renamed.get(instance, instance)}/{pin}")
            if len(ends) < 2:
                dropped += 1
                delays = [float(value) for value in re.findall(r"[-+]?\d+\.\d*", match.group(4))]
                longest = max([longest, *delays])
                continue
            lines.append(f"{match.group(1)}(INTERCONNECT {ends[0]} {ends[1]} {match.group(4)}")
            continue
        lines.append(line)
    if skip_depth:
        raise PowerError("the SDF ends inside a timing check")
    return "\n".join(lines) + "\n", dropped, longest


def write_sdf(netlist, spef, workdir):
    """Cell and wire delays at typical from OpenSTA, for the simulation."""
    script = os.path.join(workdir, "write_sdf.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(sta_design_lines(netlist, spef, kit_liberty())) + "\n")
        handle.write("set_input_transition 0.1 [all_inputs]\n")
        handle.write("write_sdf -include_typ -no_timestamp -no_version opensta.sdf\n")
    run(["sta", "-no_init", "-exit", script], workdir, "write_sdf.log")
    path = os.path.join(workdir, "opensta.sdf")
    if not os.path.exists(path) or os.path.getsize(path) == 0:
        raise PowerError("OpenSTA wrote no SDF")
    return path


# Activity

def parse_simulation(log):
    """Ramp edge, strobes and end time from the testbench's messages."""
    ramp = re.findall(r"^activity: ramp_edge_ns (\S+)$", log, re.MULTILINE)
    end = re.findall(r"^activity: end_ns (\S+)$", log, re.MULTILINE)
    if len(ramp) != 1:
        raise PowerError("the simulation saw no ramp start" if not ramp else "the simulation saw two ramp starts")
    if len(end) != 1:
        raise PowerError("the simulation did not run to its end")
    strobes = []
    pattern = r"^activity: strobe_ns (\S+) code (\d+) coarse (\d+) fine (\d+) hit (\d+) bubble (\d+)$"
    for fields in re.findall(pattern, log, re.MULTILINE):
        strobes.append({"time_ns": float(fields[0]), "code": int(fields[1]), "coarse": int(fields[2]),
                        "fine": int(fields[3]), "hit": int(fields[4]), "bubble": int(fields[5])})
    problems = [line for line in log.splitlines()
                if re.match(r"(SDF ERROR|SDF WARNING|VPI error|ERROR:|FATAL)", line)]
    if problems:
        raise PowerError("the simulation reported: " + "; ".join(problems[:5]))
    return float(ramp[0]), strobes, float(end[0])


def check_conversion(strobes, start_ns, stop_ns, offset):
    """The frame must strobe once, with the code of its stop."""
    inside = [strobe for strobe in strobes if start_ns <= strobe["time_ns"] < start_ns + FRAME_NS]
    if len(inside) != 1:
        raise PowerError(f"the frame strobed valid {len(inside)} times, once expected")
    expected = events.code_of_stop(stop_ns * 1e-9, 0.0, offset)
    if inside[0]["code"] != expected:
        raise PowerError(f"the frame converted to {inside[0]['code']}, the stop at {stop_ns:.3f} ns "
                         f"gives {expected}")
    return inside[0]


VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def vcd_tick_seconds(header):
    match = re.search(r"\$timescale\s+(\d+)\s*([munpf]?s)\s+\$end", header)
    if not match:
        raise PowerError("the VCD has no timescale")
    return int(match.group(1)) * VCD_UNITS[match.group(2)]


def window_vcd(source, target, start_ns, length_ns, scope_names):
    """Cut one frame out of a VCD and give the renamed instances back their names.

    The cut starts with the values at its first instant and ends with a bare
    time mark, because OpenSTA takes the frame's length from the first and the
    last time of the file.
    """
    values = {}
    with open(source) as reader, open(target, "w") as writer:
        header = []
        for line in reader:
            match = re.match(r"(\s*\$scope\s+module\s+)(\S+)(\s+\$end.*)", line)
            if match and match.group(2) in scope_names:
                line = match.group(1) + scope_names[match.group(2)] + match.group(3) + "\n"
            header.append(line)
            writer.write(line)
            if "$enddefinitions" in line:
                break
        else:
            raise PowerError("the VCD has no end of definitions")
        tick = vcd_tick_seconds("".join(header))
        start = round(start_ns * 1e-9 / tick)
        end = start + round(length_ns * 1e-9 / tick)

        last_time = 0
        opened = False
        for line in reader:
            line = line.strip()
            if not line or line.startswith("$"):
                continue
            if line[0] == "#":
                last_time = int(line[1:])
                if last_time >= end:
                    break
                if not opened and last_time >= start:
                    writer.write(f"#{start}\n$dumpvars\n")
                    writer.writelines(f"{value}\n" for value in values.values())
                    writer.write("$end\n")
                    opened = True
                if opened and last_time > start:
                    writer.write(f"#{last_time}\n")
                continue
            identifier = line.split()[1] if line[0] in "bBrR" else line[1:]
            if opened:
                writer.write(line + "\n")
            else:
                values[identifier] = line
        if last_time < end or not opened:
            raise PowerError("the simulation ended before the frame did")
        writer.write(f"#{end}\n")


def read_vcd_header(reader):
    """The declarations of an open VCD, read up to $enddefinitions.

    Returns the header's text and a map from (scope, variable) to the
    variable's identifier, width and highest and lowest bit index.
    """
    variables = {}
    scope = []
    header = ""
    for line in reader:
        header += line
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "$scope":
            scope.append(fields[2])
        elif fields[0] == "$upscope":
            scope.pop()
        elif fields[0] == "$var":
            width = int(fields[2])
            bounds = re.fullmatch(r"\[(\d+)(?::(\d+))?\]", fields[5]) if len(fields) > 6 else None
            high = int(bounds.group(1)) if bounds else width - 1
            low = int(bounds.group(2)) if bounds and bounds.group(2) else (high if bounds else 0)
            variables[(tuple(scope), fields[4])] = (fields[3], width, high, low)
        elif fields[0] == "$enddefinitions":
            return header, variables
    raise PowerError("the VCD ends inside its declarations")


def read_vcd_counts(path, pins):
    """Rising edges and transitions of chosen pins over a whole VCD.

    pins holds (instance, pin) pairs, with the instance scoped under the
    testbench's device.
    """
    identifiers = {}
    with open(path) as reader:
        _header, variables = read_vcd_header(reader)
        for (scope, variable), (identifier, _width, _high, _low) in variables.items():
            key = (scope[2], variable) if len(scope) == 3 and scope[:2] == ("power_tb", "dut") else None
            if key in pins:
                identifiers.setdefault(identifier, []).append(key)
        missing = set(pins) - {key for keys in identifiers.values() for key in keys}
        if missing:
            raise PowerError(f"the VCD lacks {len(missing)} pins, for example {sorted(missing)[0]}")

        counts = {key: [0, 0] for key in pins}
        previous = {}
        in_initial = False
        for line in reader:
            line = line.strip()
            if not line:
                continue
            if line == "$dumpvars":
                in_initial = True
                continue
            if line == "$end":
                in_initial = False
                continue
            if line[0] in "#$" or line[0] in "bBrR":
                continue
            value, identifier = line[0].lower(), line[1:]
            if identifier not in identifiers:
                continue
            before = previous.get(identifier)
            previous[identifier] = value
            if in_initial or before is None or before == value:
                continue
            for key in identifiers[identifier]:
                counts[key][1] += 1
                if before == "0" and value == "1":
                    counts[key][0] += 1
    return {key: tuple(value) for key, value in counts.items()}


# OpenSTA reports

def parse_total_power(report):
    """Total power in watts from OpenSTA's report_power."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                total = float(fields[4])
            except ValueError as error:
                raise PowerError(f"total power line not understood: {line!r}") from error
            if not math.isfinite(total) or total <= 0:
                raise PowerError(f"total power line not understood: {line!r}")
            return total
    raise PowerError("report_power printed no total line")


def parse_annotation(report):
    """Pins annotated from the activity file, and pins left unannotated."""
    annotated = re.search(r"^vcd\s+(\d+)\s*$", report, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)\s*$", report, re.MULTILINE)
    if not annotated or not missing:
        raise PowerError("no activity annotation in the report")
    return int(annotated.group(1)), int(missing.group(1))


def parse_instance_power(report):
    """Instance -> (internal, switching, leakage, total) in watts from report_power -instances."""
    powers = {}
    lines = report.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.split()[:2] == ["Internal", "Switching"])
    except StopIteration as error:
        raise PowerError("report_power printed no instance table") from error
    number = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
    for line in lines[first + 2:]:
        if set(line.strip()) == {"-"}:
            continue
        match = re.fullmatch(rf"\s*({number})\s+({number})\s+({number})\s+({number})\s+(\S+)\s*", line)
        if not match:
            break
        powers[unescape_sdf(match.group(5))] = tuple(float(value) for value in match.group(1, 2, 3, 4))
    if not powers:
        raise PowerError("the instance table of report_power is empty")
    return powers


def check_unannotated(report):
    annotated, missing = parse_annotation(report)
    if missing:
        listed = re.search(r"Unannotated pins:\s*\n((?:\s+\S+\n?){1,5})", report)
        example = f" ({', '.join(listed.group(1).split())} ...)" if listed else ""
        raise PowerError(f"{missing} pins have no activity from the simulation{example}")
    if annotated == 0:
        raise PowerError("no pin took its activity from the simulation")
    return annotated


# Measurement

class Measurement:
    """Power of one netlist over one frame, with what the table needs.

    total_w and instance_w come from the corrected Liberty, kit_total_w and
    kit_instance_w from the kit's own.
    """

    def __init__(self, kind, netlist, spef, workdir, corrected, kit, result, vcd, start_ns):
        self.kind = kind
        self.netlist = netlist
        self.spef = spef
        self.workdir = workdir
        self.liberty, self.total_w, self.instance_w, self.annotated = corrected
        self.kit_liberty, self.kit_total_w, self.kit_instance_w, _annotated = kit
        self.result = result
        self.vcd = vcd
        self.start_ns = start_ns

    @property
    def power_uw(self):
        return self.total_w * 1e6

    @property
    def kit_power_uw(self):
        return self.kit_total_w * 1e6


def read_power(model, spef, workdir, liberty, name):
    """report_power of the frame with one Liberty: the Liberty, total, instance powers and annotated pins."""
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(sta_design_lines(model.path, spef, liberty)) + "\n")
        handle.write(f"create_clock -name ph0 -period {CLOCK_PERIOD_NS:g} [get_ports clock]\n")
        handle.write("read_vcd -scope power_tb/dut frame.vcd\n")
        handle.write("report_activity_annotation -report_unannotated\n")
        handle.write("report_power -digits 6\n")
        handle.write("report_power -instances [get_cells *] -digits 6\n")
    report = run(["sta", "-no_init", "-exit", script], workdir, f"{name}.log")

    annotated = check_unannotated(report)
    total = parse_total_power(report)
    instances = parse_instance_power(report)
    absent = set(model.instances) - set(instances)
    if absent:
        raise PowerError(f"report_power left out {len(absent)} instances, for example {sorted(absent)[0]}")
    if not math.isclose(sum(value[3] for value in instances.values()), total, rel_tol=2e-3):
        raise PowerError("the instance powers do not add up to the total")
    return liberty, total, instances, annotated


def measure(kind, stop_ns, offset, workdir):
    """Replay one frame on the synthesised or the routed netlist and read its power.

    Both are replayed with the cell delays at typical, so that the glitches of
    the combinational logic are counted. The synthesised netlist keeps ideal
    clocks (its clock gates and clock buffers get zero delay) because it has
    no clock tree yet. The routed netlist keeps its clock tree and its wire
    delays.
    """
    if kind == "synthesised":
        netlist, spef = SYNTHESISED_NETLIST, None
        check_fresh(netlist, "synthesised netlist", "run make logic")
    elif kind == "routed":
        netlist, spef = routed_paths()
        check_fresh(netlist, "routed netlist", "run make flow")
        check_fresh(spef, "routed parasitics (SPEF)", "run make flow")
    else:
        raise PowerError(f"unknown netlist {kind}")
    workdir = os.path.join(workdir, kind)
    os.makedirs(workdir, exist_ok=True)
    stdcell = stdcell_folder()
    print(f"logic power: {kind} netlist {os.path.relpath(netlist, ROOT)}, stop {stop_ns:.3f} ns, "
          f"offset {offset}", flush=True)

    # Replay the frame with the delays from OpenSTA
    model = Netlist(netlist)
    ideal = clock_network(model) if spef is None else set()
    sim_netlist, renamed = simulation_netlist(netlist, workdir)
    with open(write_sdf(netlist, spef, workdir)) as handle:
        text, dropped, longest = sdf_for_icarus(handle.read(), renamed, model.vector_pins, ideal)
    with open(os.path.join(workdir, "simulation.sdf"), "w") as handle:
        handle.write(text)
    print(f"logic power: SDF for {len(model.instances)} cells, {len(ideal)} of them with ideal clock delays, "
          f"{dropped} wire delays left out (the longest {longest * 1e3:.0f} ps)", flush=True)
    models = [os.path.join(stdcell, "verilog", name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    options = ["-gspecify", "-ginterconnect", '-DSDF_FILE="simulation.sdf"']
    run(["iverilog", "-g2012", *options, "-o", "activity_sim", TESTBENCH, sim_netlist, *models],
        workdir, "iverilog.log")
    log = run(["vvp", "-n", "activity_sim", f"+stop_ns={stop_ns:.4f}", f"+offset={offset}", "+vcd=simulation.vcd"],
              workdir, "vvp.log")
    ramp_edge, strobes, _end = parse_simulation(log)
    start = ramp_edge - FRAME_LEAD_NS
    result = check_conversion(strobes, start, stop_ns, offset)
    print(f"logic power: frame from {start:.1f} ns converted to code {result['code']}", flush=True)
    vcd = os.path.join(workdir, "frame.vcd")
    window_vcd(os.path.join(workdir, "simulation.vcd"), vcd, start, FRAME_NS,
               {alias: name for name, alias in renamed.items()})

    # Read the activity into OpenSTA with either Liberty
    corrected = read_power(model, spef, workdir, corrected_liberty(), "power")
    kit = read_power(model, spef, workdir, kit_liberty(), "power_kit_liberty")
    print(f"logic power: {kind} netlist {corrected[1] * 1e6:.2f} uW with the corrected Liberty, "
          f"{kit[1] * 1e6:.2f} uW with the kit's, {corrected[3]} pins annotated", flush=True)
    return Measurement(kind, model, spef, workdir, corrected, kit, result, vcd, start)


def liberty_sentence(measured):
    return (f"read with {os.path.relpath(measured.liberty, ROOT)} (beside it {os.path.basename(measured.kit_liberty)} "
            f"of the kit)")


def power_figure(synthesised, routed):
    """The logic figure for the converter's power row, the kit Liberty's figure, and where they come from."""
    if routed is not None:
        return routed.power_uw, routed.kit_power_uw, (
            f"logic power from OpenSTA on the routed netlist with its parasitics "
            f"({os.path.relpath(routed.netlist.path, ROOT)}), no allowance, {liberty_sentence(routed)}")
    netlist, _spef = routed_paths()
    scale = 1 + CLOCK_TREE_ALLOWANCE
    return synthesised.power_uw * scale, synthesised.kit_power_uw * scale, (
        f"logic power from OpenSTA on the synthesised netlist with a {CLOCK_TREE_ALLOWANCE:.0%} clock-tree "
        f"allowance, because there is no routed netlist at {os.path.relpath(netlist, ROOT)}, "
        f"{liberty_sentence(synthesised)}")


def frame_power(stop_ns, offset, workdir):
    """Power of the logic over one frame for the converter's power row.

    Returns the figure with the corrected Liberty, the figure with the kit's
    Liberty and the source. The routed netlist gives the figures whenever the
    flow has written it. Only without it does the synthesised netlist stand
    in, and the source says so.
    """
    netlist, _spef = routed_paths()
    if os.path.exists(netlist):
        return power_figure(None, measure("routed", stop_ns, offset, workdir))
    return power_figure(measure("synthesised", stop_ns, offset, workdir), None)


def check_inputs():
    """Fail early on a missing tool or a stale netlist, before a long analog run."""
    for tool in TOOLS:
        if not any(os.access(os.path.join(folder, tool), os.X_OK)
                   for folder in os.environ.get("PATH", "").split(os.pathsep)):
            raise PowerError(f"{tool} is not installed")
    corrected_liberty()
    netlist, spef = routed_paths()
    if os.path.exists(netlist):
        check_fresh(netlist, "routed netlist", "run make flow")
        check_fresh(spef, "routed parasitics (SPEF)", "run make flow")
    else:
        check_fresh(SYNTHESISED_NETLIST, "synthesised netlist", "run make logic")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, required=True,
                        help="stop time after the ramp edge, as adc_typ prints it")
    parser.add_argument("--offset", type=int, default=events.DEFAULT_OFFSET)
    parser.add_argument("--netlist", choices=("both", "synthesised", "routed"), default="both",
                        help="both measures the routed netlist only when the flow has written it")
    parser.add_argument("--workdir", default=os.path.join(ROOT, "build", "logic", "power"))
    arguments = parser.parse_args()

    synthesised = routed = None
    if arguments.netlist in ("both", "synthesised"):
        synthesised = measure("synthesised", arguments.stop_ns, arguments.offset, arguments.workdir)
        print(f"synthesised_power_uw = {synthesised.power_uw:.2f}")
        print(f"synthesised_power_kit_liberty_uw = {synthesised.kit_power_uw:.2f}")
    if arguments.netlist == "routed" or (arguments.netlist == "both" and os.path.exists(routed_paths()[0])):
        routed = measure("routed", arguments.stop_ns, arguments.offset, arguments.workdir)
        print(f"routed_power_uw = {routed.power_uw:.2f}")
        print(f"routed_power_kit_liberty_uw = {routed.kit_power_uw:.2f}")
    if arguments.netlist == "both":
        power_uw, kit_uw, source = power_figure(synthesised, routed)
        print(f"logic_power_uw = {power_uw:.2f}")
        print(f"logic_power_kit_liberty_uw = {kit_uw:.2f}")
        print(f"source: {source}")


if __name__ == "__main__":
    try:
        main()
    except PowerError as error:
        print(f"logic power: {error}", file=sys.stderr)
        sys.exit(1)
