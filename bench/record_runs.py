"""Recorded whole-converter runs behind make corners, mc, range, power, settle and power-up"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import power_up  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/severn_ramp.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RANGE_INPUTS = ((0.0, 0), (0.099, 0), (0.351, 1023))
POWER_INPUTS = (0.10, 0.30, 0.35, 0.40)
SHARES = ("sampler", "ramp", "comparator", "schmitt", "phase_sampler", "control_buffers")
SETTLE_FRAMES = 2
SETTLE_LIMIT_NS = 0.1
POWER_UP_CONFIG = "bench/power_up.toml"
POWER_UP_CORNERS = ("tt", "ss_cold", "ff_hot")
CELLS = ("sampler", "ramp", "comparator", "schmitt", "phase_sampler")
FIGURES = ("code", "coarse", "fine", "stop_code", "code_error_lsb", "analog_power_uw", "logic_power_uw", "power_uw")


class RunError(RuntimeError):
    pass


def parse_figures(text):
    """Figures that adc_typ printed as 'name = value'."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) = (-?[0-9.eE+-]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise RunError(f"adc_typ printed no {', '.join(missing)}")
    figures["earlier_stops_ns"] = [float(value) for value in
                                   re.findall(r"^frame \d+: code \d+, stop (-?[0-9.]+) ns", text, re.MULTILINE)]
    return figures


def bench_log(config, bench, label, corner, settings):
    """One command bench through signoff sim with settings in its environment; returns its log and signoff's last line."""
    out = os.path.join("build", "runs", label)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out, "-j", "1"]
    print(f"{label}: {' '.join(command)} with " + " and ".join(f"{name}={value}" for name, value in settings.items()),
          flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, **settings), capture_output=True, text=True)
    said = f"signoff said: {result.stdout.strip().splitlines()[-1:]}"
    try:
        with open(os.path.join(ROOT, out, "spec", bench, corner, "command.log")) as handle:
            return handle.read(), said
    except OSError as error:
        raise RunError(f"{error}; {said}") from error


def signoff_run(label, corner, vin, frames=None):
    """One adc_typ run through signoff sim; returns its figures or its failure."""
    settings = {"VIN": str(vin)}
    if frames:
        settings["FRAMES"] = str(frames)
    said = ""
    try:
        text, said = bench_log(CONFIG, "adc_typ", label, corner, settings)
        return parse_figures(text)
    except RunError as error:
        return {"failure": f"{error}; {said}" if said else str(error)}


def power_up_run(corner, vin):
    """One power_up run through signoff sim; returns its frame lines and figures or its failure."""
    try:
        text, said = bench_log(POWER_UP_CONFIG, "power_up", f"power_up_{corner}", corner, {"VIN": str(vin)})
    except RunError as error:
        return {"failure": str(error)}
    figures = {"frames": re.findall(r"^frame \d+: .*$", text, re.MULTILINE)}
    if not figures["frames"]:
        return {"failure": f"power_up printed no frame; {said}"}
    for name in ("settled_stop_ns", "last_step_ns", "first_valid_frame", "first_valid_start_us"):
        match = re.search(rf"^{name} = (-?[0-9.eE+-]+)\s*$", text, re.MULTILINE)
        if not match:
            return {"failure": f"power_up printed no {name}; {said}"}
        figures[name] = float(match.group(1))
    return figures


def power_up_text(rows, vin):
    """Record of the power-up runs: each frame's stop, the first valid frame, and the time to discard."""
    lines = [f"Input {vin} V through 10 kOhm. The supply rises from 0 V to the corner's supply in "
             f"{power_up.SUPPLY_RISE_NS:g} ns with no initial condition (the transient starts with every node at 0 V), "
             "the ideal 2 uA reference sink of every bench rises with it, the clock phases run from the start, and "
             f"reset_n is held low from 20 ps (its falling edge resets the logic's model) until {power_up.RELEASE_NS} ns, "
             f"so the first frame starts {power_up.FIRST_START_NS / 1000:.3f} us after the supply and the frames follow "
             "2.5 us apart. The last frame stands for the settled stop. A frame is valid when its stop and every later "
             f"one lie within {power_up.SETTLED_NS} ns of the last frame's, the bar of make settle.", ""]
    starts = []
    for corner, figures in rows:
        lines.append(f"## {corner}")
        lines.append("")
        if "failure" in figures:
            lines.append(f"The run failed: {figures['failure']}")
            lines.append("")
            continue
        lines += [f"- {frame}" for frame in figures["frames"]]
        lines.append(f"- last frame less the one before: {figures['last_step_ns']:+.3f} ns")
        lines.append(f"- first valid frame: {figures['first_valid_frame']:.0f}, starting "
                     f"{figures['first_valid_start_us']:.3f} us after the supply")
        lines.append("")
        starts.append(figures["first_valid_start_us"])
    if starts and len(starts) == len(rows):
        lines.append(f"Every frame that starts {max(starts):.3f} us or more after the supply was valid at every "
                     "corner run; the frames are 2.5 us apart, so an earlier frame start was not tried.")
    else:
        lines.append("Not every corner ran, so no time after power-up is given.")
    return "\n".join(lines)


def mismatch_header(folder, seed):
    """Typical models with mismatch and a fixed seed, as a sample header."""
    if not os.environ.get("PDK_ROOT"):
        raise RunError("PDK_ROOT is not set")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    models = os.path.join(kit, "libs.tech", "ngspice", "models")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write(f"* tt mismatch sample {seed}\n")
        for library, section in (("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
                                 ("cornerRES.lib", "res_typ_mismatch"), ("cornerCAP.lib", "cap_typ_mismatch"),
                                 ("cornerHBT.lib", "hbt_typ_mismatch"), ("cornerDIO.lib", "dio_tt")):
            handle.write(f".lib {os.path.join(models, library)} {section}\n")
        handle.write(f".include {os.path.join(models, 'sg13g2_bondpad.lib')}\n")
        handle.write(f".option seed={seed} method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")

        # The configuration's spice include, as signoff's header carries it
        handle.write(f".include {os.path.join(kit, 'libs.ref', 'sg13g2_stdcell', 'spice', 'sg13g2_stdcell.spice')}\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "circuit", f"{cell}.sp")) as source:
                handle.write(source.read() + "\n")
    return path, netlist


def mismatch_run(seed, vin):
    folder = os.path.join(ROOT, "build", "runs", f"mc_{seed}")
    header, netlist = mismatch_header(folder, seed)
    environment = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=folder,
                       SIGNOFF_CORNER="tt", SIGNOFF_SEED=str(seed), VIN=str(vin))
    print(f"mc_{seed}: python3 bench/adc_typ.py with seed {seed}", flush=True)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "adc_typ.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "command.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    try:
        if result.returncode != 0:
            raise RunError(result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "adc_typ failed")
        return parse_figures(result.stdout)
    except RunError as error:
        return {"failure": str(error)}


def table(rows, first_column):
    lines = [f"| {first_column} | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |",
             "|---|---|---|---|---|---|---|"]
    for label, figures in rows:
        if "failure" in figures:
            lines.append(f"| {label} | failed: {figures['failure']} | | | | | |")
        else:
            lines.append(f"| {label} | {figures['code']:.0f} | {figures['coarse']:.0f} | {figures['fine']:.0f} | "
                         f"{figures['stop_code']:.0f} | {figures['code_error_lsb']:+.0f} | {figures['power_uw']:.1f} |")
    return "\n".join(lines)


def power_table(rows):
    lines = ["| Input | Code | Analog (uW) | " + " | ".join(f"{name.replace('_', ' ').capitalize()} (uW)" for name in SHARES)
             + " | Logic (uW) | Logic, kit Liberty (uW) | Total (uW) |",
             "|---" * (len(SHARES) + 6) + "|"]
    for label, figures in rows:
        if "failure" in figures:
            lines.append(f"| {label} | failed: {figures['failure']} |" + " |" * (len(SHARES) + 4))
            continue
        shares = " | ".join(f"{figures.get(f'{name}_power_uw', float('nan')):.2f}" for name in SHARES)
        lines.append(f"| {label} | {figures['code']:.0f} | {figures['analog_power_uw']:.2f} | {shares} | "
                     f"{figures['logic_power_uw']:.2f} | {figures.get('logic_power_kit_liberty_uw', float('nan')):.2f} | "
                     f"{figures['power_uw']:.2f} |")
    return "\n".join(lines)


def commit():
    """Commit of the working tree, marked when it holds changes.

    Changes under doc/ do not count, because no run reads them, and the records
    themselves are written there.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def record(name, text, started):
    path = os.path.join(ROOT, "doc", "runs", f"{name}.md")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(f"# {name.capitalize()} run\n\n")
        command = " ".join(["python3", "bench/record_runs.py", *sys.argv[1:]])
        handle.write(f"Made by `{command}` on {datetime.date.today().isoformat()} at {started}, "
                     "with the transistor-level analog blocks and the co-simulated logic. "
                     "This file is written by bench/record_runs.py.\n\n")
        handle.write(text + "\n")
    print(f"recorded in {os.path.relpath(path, ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("corners", "mc", "range", "power", "settle", "power-up"))
    parser.add_argument("--vin", type=float, default=0.30)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    # Name the tree that the runs simulate, as it is when they start
    started = commit()

    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        if arguments.what == "corners":
            runs = {corner: pool.submit(signoff_run, f"corners_{corner}", corner, arguments.vin) for corner in CORNERS}
            rows = [(corner, run.result()) for corner, run in runs.items()]
            text = f"Input {arguments.vin} V, ideal code {round((arguments.vin - 0.1) * 4096)}.\n\n" + table(rows, "Corner")
            record("corners", text, started)
        elif arguments.what == "mc":
            runs = {seed: pool.submit(mismatch_run, seed, arguments.vin) for seed in range(1, 21)}
            rows = [(f"seed {seed}", run.result()) for seed, run in runs.items()]
            text = f"Input {arguments.vin} V at tt, 1.2 V, 27 C, with device mismatch.\n\n" + table(rows, "Sample")
            record("mc", text, started)
        elif arguments.what == "power":
            runs = {vin: pool.submit(signoff_run, f"power_{vin}", "tt", vin) for vin in POWER_INPUTS}
            rows = [(f"{vin:.2f} V", run.result()) for vin, run in runs.items()]
            text = ("Power at tt, 1.2 V, 27 C over the first frame after reset, the analog blocks on their own "
                    "supply sources and the logic from OpenSTA on the routed netlist with the corrected Liberty "
                    "(the kit Liberty's figure beside it).\n\n" + power_table(rows))
            record("power", text, started)
        elif arguments.what == "power-up":
            runs = {corner: pool.submit(power_up_run, corner, arguments.vin) for corner in POWER_UP_CORNERS}
            rows = [(corner, run.result()) for corner, run in runs.items()]
            record("power-up", power_up_text(rows, arguments.vin), started)
        elif arguments.what == "settle":
            figures = signoff_run("settle", "tt", arguments.vin, SETTLE_FRAMES)
            rows = [(f"{SETTLE_FRAMES} frames", figures)]
            if "failure" in figures:
                text = f"The run failed: {figures['failure']}"
            else:
                stops = figures["earlier_stops_ns"] + [figures["stop_ns"]]
                if len(stops) != SETTLE_FRAMES:
                    raise RunError(f"adc_typ gave {len(stops)} stop times for {SETTLE_FRAMES} frames")
                step = stops[-1] - stops[-2]
                lines = ["| Frame | Stop after its counting edge (ns) |", "|---|---|"]
                lines += [f"| {number} | {stop:.3f} |" for number, stop in enumerate(stops, 1)]
                verdict = "within" if abs(step) <= SETTLE_LIMIT_NS else "outside"
                text = (f"Input {arguments.vin} V at tt, {SETTLE_FRAMES} frames after reset. adc_typ judges frame 1; "
                        f"frame 2 less frame 1 is {step:+.3f} ns, {verdict} {SETTLE_LIMIT_NS} ns.\n\n"
                        + "\n".join(lines))
                if abs(step) > SETTLE_LIMIT_NS:
                    rows = [(rows[0][0], {"failure": f"frames 1 and 2 differ by {step:+.3f} ns"})]
            record("settle", text, started)
        else:
            runs = {vin: pool.submit(signoff_run, f"range_{vin}", "tt", vin) for vin, _ in RANGE_INPUTS}
            rows = [(f"{vin} V (must read {want})", run.result()) for (vin, want), run in zip(RANGE_INPUTS, runs.values())]
            misses = [label for (label, figures), (_, want) in zip(rows, RANGE_INPUTS)
                      if "failure" in figures or round(figures["code"]) != want]
            text = table(rows, "Input") + "\n\n" + (f"Missed: {', '.join(misses)}." if misses else "Every input read its code.")
            record("range", text, started)
            if misses:
                sys.exit(1)

    if any("failure" in figures for _, figures in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
