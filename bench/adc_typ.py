"""Whole-converter conversion with its power"""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_events as events  # noqa: E402
import logic_power  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "bench", "adc_typ.sp")
OFFSET = events.DEFAULT_OFFSET
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def expand(path, seen=()):
    """Deck text with every project include inlined and $ROOT resolved."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            line = line.replace("$ROOT", ROOT)
            match = INCLUDE.match(line)
            if match and match.group(1).startswith(ROOT):
                lines.append(f"* from {os.path.relpath(match.group(1), ROOT)}")
                lines.extend(expand(match.group(1), seen + (path,)).splitlines())
            else:
                lines.append(line)
    return "\n".join(lines) + "\n"


def write_deck(workdir, header, netlist, vin):
    """Assemble the run's deck: title, corner header, cells, then the bench."""
    body = expand(DECK)
    title, rest = body.split("\n", 1)
    rest, count = re.subn(r"^\.param vin_level=.*$", f".param vin_level={vin}", rest, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the deck has no single vin_level parameter")
    deck = os.path.join(workdir, "adc_typ.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return deck


def simulate(workdir, deck):
    """Run ngspice on the deck in its folder; fail on any error."""
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(workdir, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2")
    print(f"adc_typ: simulating {os.path.basename(deck)} in {workdir}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, env=environment,
                            capture_output=True, text=True)
    with open(os.path.join(workdir, "ngspice.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|failed", line, re.IGNORECASE)]
    if result.returncode != 0 or failed:
        raise BenchError("ngspice failed:\n" + "\n".join(failed[:20] or [result.stderr[-2000:]]))


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ.get("VIN", "0.30"))
    deck = write_deck(workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vin)
    simulate(workdir, deck)

    table = events.read_events(os.path.join(workdir, "events.txt"))
    rows = events.match_results(table, OFFSET)
    result = rows[0]
    if not table["analog_power_uw"]:
        raise BenchError("the deck wrote no power figure")
    analog_uw = table["analog_power_uw"][0]
    edge = events.counting_edge(table["clock"][0], table["ramp_start"][0])
    stop_ns = (result["stop_s"] - edge) * 1e9

    logic_uw = logic_power.logic_power_uw(stop_ns, OFFSET, os.path.join(workdir, "logic_power"))
    ideal = events.ideal_code(vin)

    print(f"vin_v = {vin:.4f}")
    print(f"coarse = {result['coarse']}")
    print(f"fine = {result['fine']}")
    print(f"code = {result['code']}")
    print(f"ideal_code = {ideal}")
    print(f"stop_code = {result['expected']}")
    print(f"stop_ns = {stop_ns:.3f}")
    print(f"code_error_lsb = {result['code'] - ideal}")
    print(f"analog_power_uw = {analog_uw:.2f}")
    print(f"logic_power_uw = {logic_uw:.2f}")
    print(f"power_uw = {analog_uw + logic_uw:.2f}")
    print("source: transistors for the analog blocks, co-simulated RTL, "
          "logic power from OpenSTA on the synthesised netlist with a 30% clock-tree allowance")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, events.EventError, logic_power.PowerError, KeyError, OSError) as error:
        print(f"adc_typ: {error}", file=sys.stderr)
        sys.exit(1)
