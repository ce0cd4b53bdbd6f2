"""Routed logic timing and routing"""

import os
import re
import shutil
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "build", "flow")
NETLIST = os.path.join(FLOW, "severn_ramp_logic.v")
PARASITICS = os.path.join(FLOW, "severn_ramp_logic.spef")
FLOW_TIME = os.path.join(FLOW, "flow_time.txt")
STAGES = os.path.join("ihp-sg13g2", "severn_ramp_logic", "base")
ROUTE_LOG = os.path.join(FLOW, "logs", STAGES, "5_2_route.log")
ROUTE_REPORT = os.path.join(FLOW, "reports", STAGES, "5_route_drc.rpt")
CONSTRAINTS = os.path.join(ROOT, "flow", "constraint.sdc")
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TOOLS = ["make", "yosys", "openroad", "klayout", "sta"]
FLOW_TIMEOUT_S = 20 * 60
TIMING_TIMEOUT_S = 3 * 60
MARK = "logic_flow:"

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.$")
VIOLATION = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:.*|bbox = \(.*\) on Layer \S+|comment:.*)$")
WORST = {"setup": re.compile(rf"^worst slack max ({NUMBER})$"),
         "hold": re.compile(rf"^worst slack min ({NUMBER})$")}
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
FLOW_TIME_LINE = re.compile(rf"^(wall_s|user_s|system_s) = ({NUMBER})$")
SECTIONS = ["check_setup", "setup", "hold", "recovery", "removal", "annotation", "electrical", "end"]
ASYNCHRONOUS = re.compile(rf"^asynchronous\s+({NUMBER})$")
CHECK_TYPES_HEADER = re.compile(r"^(Group\s+Slack|-+)$")
ELECTRICAL_HEADER = re.compile(r"^(max (slew|capacitance|fanout)|Pin\s+Limit\s+\S+\s+Slack|-+)$")
ELECTRICAL_VIOLATION = re.compile(rf"^\S+/\S+\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$")


class FlowError(RuntimeError):
    pass


def parse_route(log_text, report_text):
    """Violations left by the detailed router, from its final report.

    The log must show the router finishing, and the count of its last
    iteration must equal the entries of the report, so that an empty report
    reads as zero only when the router said so.
    """
    counts = []
    done = False
    for line in log_text.splitlines():
        line = line.strip()
        if "DRT-0198" in line:
            if not ROUTE_DONE.match(line):
                raise FlowError(f"line of the router's log not understood: {line!r}")
            done = True
        elif "DRT-0199" in line:
            match = ROUTE_COUNT.match(line)
            if not match:
                raise FlowError(f"line of the router's log not understood: {line!r}")
            if not done:
                counts.append(int(match.group(1)))
    if not done:
        raise FlowError("the detailed router's log never reaches 'Complete detail routing'")
    if not counts:
        raise FlowError("the detailed router's log has no violation count")

    entries = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if VIOLATION.match(line):
            entries += 1
        elif not (entries and VIOLATION_DETAIL.match(line)):
            raise FlowError(f"line of the router's report not understood: {line!r}")
    if entries != counts[-1]:
        raise FlowError(f"the router's report lists {entries} violations, its log {counts[-1]}")
    return entries


def parse_timing(text):
    """Worst setup and hold slack in ns, and the count of slew, capacitance
    and fanout violations, from one corner's OpenSTA session."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith(MARK):
            name = line[len(MARK):].strip()
            if name not in SECTIONS or name in sections:
                raise FlowError(f"unexpected section mark {line!r}")
            sections[name] = []
            current = None if name == "end" else name
        elif current is not None and line.strip():
            sections[current].append(line.strip())
        elif not sections and line.strip():
            raise FlowError(f"the timing session printed an unexpected line: {line.strip()!r}")
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise FlowError(f"the timing session printed no {', '.join(missing)} section")
    if list(sections) != SECTIONS:
        raise FlowError(f"timing sections out of order: {', '.join(sections)}")

    if sections["check_setup"]:
        raise FlowError("check_setup is not clean: " + "; ".join(sections["check_setup"][:5]))

    slack = {}
    for kind in ("setup", "hold"):
        lines = sections[kind]
        match = WORST[kind].match(lines[0]) if len(lines) == 1 else None
        if not match:
            raise FlowError(f"{kind} section not understood: {lines!r}")
        value = float(match.group(1))
        if abs(value) > 1e3:
            raise FlowError(f"{kind} slack {value} ns means no path was timed")
        slack[kind] = value

    # Recovery and removal of the reset against its clock edges
    # OpenSTA counts them among the setup and hold checks, so the worst
    # setup and hold slack can be no larger than theirs.
    for kind, check in (("recovery", "setup"), ("removal", "hold")):
        slack[kind] = parse_check_type(sections[kind], kind)
        if slack[check] > slack[kind] + 1e-4:
            raise FlowError(f"the worst {check} slack {slack[check]} ns leaves out the {kind} check "
                            f"({slack[kind]} ns)")

    check_annotation(sections["annotation"])
    slack["electrical"] = count_electrical(sections["electrical"])
    return slack


def parse_check_type(lines, kind):
    """The worst slack of one asynchronous check from report_check_types."""
    values = []
    for line in lines:
        match = ASYNCHRONOUS.match(line)
        if match:
            values.append(float(match.group(1)))
        elif not CHECK_TYPES_HEADER.match(line):
            raise FlowError(f"{kind} section not understood: {line!r}")
    if len(values) != 1:
        raise FlowError(f"the {kind} section holds {len(values)} asynchronous checks, one expected")
    return values[0]


def count_electrical(lines):
    """Pins over the Liberty's or the constraints' slew, capacitance or fanout limit."""
    count = 0
    for line in lines:
        if ELECTRICAL_VIOLATION.match(line):
            count += 1
        elif not ELECTRICAL_HEADER.match(line):
            raise FlowError(f"line of the electrical check not understood: {line!r}")
    return count


def check_annotation(lines):
    """Only the clock tree's dummy loads may drive nets without parasitics."""
    if not lines or not UNANNOTATED.match(lines[0]):
        raise FlowError(f"parasitic annotation not understood: {lines[:1]!r}")
    count = int(UNANNOTATED.match(lines[0]).group(1))
    pins = lines[1:1 + count]
    rest = lines[1 + count:]
    if len(pins) != count or len(rest) != 1 or not PARTIAL.match(rest[0]):
        raise FlowError(f"parasitic annotation not understood: {lines!r}")
    if int(PARTIAL.match(rest[0]).group(1)) != 0:
        raise FlowError(f"nets with partial parasitics: {rest[0]}")
    others = [pin for pin in pins if not pin.startswith("clkload")]
    if others:
        raise FlowError(f"drivers without parasitics: {', '.join(others[:5])}")


def worst(corners):
    """Worst setup, hold, recovery and removal slack over the corners, each with its corner."""
    result = {}
    for kind in ("setup", "hold", "recovery", "removal"):
        corner = min(corners, key=lambda name: corners[name][kind])
        result[kind] = (corners[corner][kind], corner)
    return result


def parse_flow_time(text):
    """Wall and CPU seconds of the last flow run."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = FLOW_TIME_LINE.match(line.strip())
        if not match:
            raise FlowError(f"flow time line not understood: {line!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"wall_s", "user_s", "system_s"}:
        raise FlowError("the flow time record is incomplete")
    return found["wall_s"], found["user_s"] + found["system_s"]


def run(command, log_path, timeout):
    """Run a command in its own process group, killing the group on a time-out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{' '.join(command)} timed out after {timeout} s, see {log_path}")


def read(path, what):
    if not os.path.isfile(path):
        raise FlowError(f"no {what} at {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


def bring_flow_up_to_date(workdir):
    """Run the flow when its results are missing or older than its inputs."""
    target = os.path.relpath(PARASITICS, ROOT)
    state = subprocess.run(["make", "-q", target], cwd=ROOT, capture_output=True, text=True)
    if state.returncode == 0:
        print(f"{MARK} flow results are up to date", file=sys.stderr, flush=True)
        return
    if state.returncode != 1:
        raise FlowError(f"make cannot judge {target}: {state.stderr.strip()[-500:]}")
    print(f"{MARK} running the flow (a few minutes), log in {workdir}/flow_make.log",
          file=sys.stderr, flush=True)
    log = os.path.join(workdir, "flow_make.log")
    if run(["make", "-s", "flow"], log, FLOW_TIMEOUT_S) != 0:
        raise FlowError(f"make flow failed, see {log}")


def timing_script(liberty):
    return f"""read_liberty {liberty}
read_verilog {NETLIST}
link_design severn_ramp_logic
read_spef {PARASITICS}
set ::clock_tree_built 1
read_sdc {CONSTRAINTS}
read_spef {PARASITICS}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
puts "{MARK} check_setup"
check_setup -verbose
puts "{MARK} setup"
report_worst_slack -max -digits 4
puts "{MARK} hold"
report_worst_slack -min -digits 4
puts "{MARK} recovery"
report_check_types -recovery -digits 4
puts "{MARK} removal"
report_check_types -removal -digits 4
puts "{MARK} annotation"
report_parasitic_annotation -report_unannotated
puts "{MARK} electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "{MARK} end"
report_checks -path_delay max -group_path_count 1 -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 1 -fields {{slew cap}} -digits 3
"""


def time_corner(corner, workdir):
    liberty = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib",
                           CORNERS[corner])
    if not os.path.isfile(liberty):
        raise FlowError(f"no Liberty at {liberty}")
    script = os.path.join(workdir, f"timing_{corner}.tcl")
    with open(script, "w") as handle:
        handle.write(timing_script(liberty))
    log = os.path.join(workdir, f"timing_{corner}.log")
    print(f"{MARK} timing the {corner} corner, log in {log}", file=sys.stderr, flush=True)
    if run(["sta", "-no_init", "-no_splash", "-exit", script], log, TIMING_TIMEOUT_S) != 0:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {log}")
    return parse_timing(read(log, f"{corner} timing log"))


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not on PATH: {', '.join(missing)}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    workdir = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_flow")
    os.makedirs(workdir, exist_ok=True)

    bring_flow_up_to_date(workdir)
    for path, what in ((NETLIST, "routed netlist"), (PARASITICS, "parasitics")):
        read(path, what)
    violations = parse_route(read(ROUTE_LOG, "detailed routing log"), read(ROUTE_REPORT, "router's report"))
    wall_s, cpu_s = parse_flow_time(read(FLOW_TIME, "flow time record"))

    corners = {corner: time_corner(corner, workdir) for corner in CORNERS}
    result = worst(corners)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {result['setup'][0]:.4f}")
    print(f"hold_slack_ns = {result['hold'][0]:.4f}")
    print(f"recovery_slack_ns = {result['recovery'][0]:.4f}")
    print(f"removal_slack_ns = {result['removal'][0]:.4f}")
    print(f"electrical_violations = {sum(slack['electrical'] for slack in corners.values())}")
    for corner, slack in corners.items():
        print(f"setup_slack_{corner}_ns = {slack['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack['hold']:.4f}")
        print(f"recovery_slack_{corner}_ns = {slack['recovery']:.4f}")
        print(f"removal_slack_{corner}_ns = {slack['removal']:.4f}")
        print(f"electrical_violations_{corner} = {slack['electrical']}")
    print(f"flow_wall_s = {wall_s:.1f}")
    print(f"flow_cpu_s = {cpu_s:.1f}")
    print(f"source: OpenSTA on the routed netlist with the flow's extracted parasitics, one corner a session, "
          f"propagated clocks, 5% derate; the setup slack includes the reset's recovery and the hold slack its "
          f"removal; worst setup at {result['setup'][1]}, worst hold at {result['hold'][1]}, worst recovery at "
          f"{result['recovery'][1]}, worst removal at {result['removal'][1]}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        sys.exit(1)
