"""Logic power of one conversion from OpenSTA"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "build", "logic", "severn_ramp_logic.netlist.v")
CLOCK_TREE_ALLOWANCE = 0.30


class PowerError(RuntimeError):
    pass


def parse_total_power(report):
    """Total power in watts from OpenSTA's report_power."""
    for line in report.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total" and len(fields) >= 5:
            try:
                return float(fields[4])
            except ValueError as error:
                raise PowerError(f"total power line not understood: {line!r}") from error
    raise PowerError("report_power printed no total line")


def parse_annotation(report):
    """Pins annotated from the activity file, and pins left unannotated."""
    annotated = re.search(r"^vcd\s+(\d+)", report, re.MULTILINE)
    missing = re.search(r"^unannotated\s+(\d+)", report, re.MULTILINE)
    if not annotated or not missing:
        raise PowerError("no activity annotation in the report")
    return int(annotated.group(1)), int(missing.group(1))


def stdcell_folder():
    """The kit's standard-cell folder under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise PowerError("PDK_ROOT is not set")
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")


def run(command, workdir, log_name):
    print("logic power:", " ".join(command[:2]), "...", flush=True)
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, log_name), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed, see {log_name}:\n{result.stderr[-2000:]}")
    return result.stdout


def logic_power_uw(stop_ns, offset, workdir):
    """Simulate the synthesised netlist through one frame and return its power in uW.

    stop_ns is the stop time counted from the clock edge that starts the ramp.
    The result carries the stated clock-tree allowance.
    """
    if not os.path.exists(NETLIST):
        raise PowerError(f"no synthesised netlist at {NETLIST}; run make logic")
    os.makedirs(workdir, exist_ok=True)
    stdcell = stdcell_folder()

    # Replay the conversion on the netlist
    models = [os.path.join(stdcell, "verilog", name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    run(["iverilog", "-g2012", "-gno-specify", "-o", "activity_sim",
         os.path.join(ROOT, "logic", "power_tb.sv"), NETLIST, *models], workdir, "iverilog.log")
    run(["vvp", "-n", "activity_sim", f"+stop_ns={stop_ns:.4f}", f"+offset={offset}"], workdir, "vvp.log")

    # Read the activity into OpenSTA
    script = os.path.join(workdir, "logic_power.tcl")
    with open(script, "w") as handle:
        handle.write(f"read_liberty {os.path.join(stdcell, 'lib', 'sg13g2_stdcell_typ_1p20V_25C.lib')}\n")
        handle.write(f"read_verilog {NETLIST}\n")
        handle.write("link_design severn_ramp_logic\n")
        handle.write("create_clock -name ph0 -period 10 [get_ports clock]\n")
        handle.write("read_vcd -scope power_tb/dut activity.vcd\n")
        handle.write("report_activity_annotation\n")
        handle.write("report_power\n")
    report = run(["sta", "-no_init", "-exit", script], workdir, "sta.log")

    annotated, missing = parse_annotation(report)
    if missing:
        raise PowerError(f"{missing} pins have no activity from the simulation")
    return parse_total_power(report) * 1e6 * (1 + CLOCK_TREE_ALLOWANCE)


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from converter_events import DEFAULT_OFFSET
    stop = float(sys.argv[1]) if len(sys.argv) > 1 else 1024.0
    print(f"logic_power_uw = {logic_power_uw(stop, DEFAULT_OFFSET, os.path.join(ROOT, 'build', 'logic', 'power')):.2f}")
