"""Block benches at the crossings of the specification's ranges, behind make crossings"""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import record_runs  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/crossings.toml"
RECORD = os.path.join(ROOT, "doc", "runs", "crossings.md")

# Crossing corners, with the supply and temperature that gain_trim is run at
CROSSINGS = (
    ("ss_cold", "ss devices, -40 C, 1.08 V, passives wcs", 1.08, -40),
    ("ff_hot_low", "ff devices, 125 C, 1.08 V, passives bcs", 1.08, 125),
    ("ff_cold_high", "ff devices, -40 C, 1.32 V, passives bcs", 1.32, -40),
    ("ff_hot_wcs", "ff devices, 125 C, 1.32 V, passives wcs", 1.32, 125),
    ("ss_cold_bcs", "ss devices, -40 C, 1.08 V, passives bcs", 1.08, -40),
    ("sf_hot_low", "slow nmos and fast pmos, 125 C, 1.08 V, passives wcs", 1.08, 125),
    ("fs_cold_low", "fast nmos and slow pmos, -40 C, 1.08 V, passives wcs", 1.08, -40),
)

# Shortest bench of each block
BENCHES = (
    ("sampler", "sampler_switch", []),
    ("sampler", "sampler_settle", []),
    ("sampler", "sampler_noise", []),
    ("ramp", "gain_trim", ["at"]),
    ("comparator", "comp_noise", []),
    ("comparator", "comp_delay", []),
    ("schmitt, phase_sampler", "fine_code", ["--samples", "2"]),
)

ROW = re.compile(r"^row (\w+), (met|missed)\b.*$")


def run(corner, vdd, temp, bench, options):
    """One signoff sim of a bench at a crossing; returns its row lines and whether it ran."""
    out = os.path.join("build", "runs", "crossings", f"{corner}_{bench}")
    extra = list(options)
    if extra == ["at"]:
        extra = ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", out, "-j", "1", *extra]
    print(f"crossings: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [line.strip() for line in result.stdout.splitlines() if ROW.match(line.strip())]
    if not rows:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        return ["no row judged: " + " / ".join(tail)], False
    return rows, all(ROW.match(row).group(2) == "met" for row in rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()

    # Name the tree that the runs simulate, as it is when they start
    started = record_runs.commit()

    # Run every bench at every crossing
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = {(corner, bench): pool.submit(run, corner, vdd, temp, bench, options)
                for corner, _, vdd, temp in CROSSINGS for _, bench, options in BENCHES}
        results = {key: future.result() for key, future in runs.items()}

    # Write the record
    blocks = {bench: block for block, bench, _ in BENCHES}
    lines = ["# Crossing runs", "",
             f"Made by `make crossings` (python3 bench/crossing_runs.py) on {datetime.date.today().isoformat()}, "
             f"at {started}, with the configuration {CONFIG}, the comparator, Schmitt trigger and "
             "phase sampler from their extracted netlists and the sampler and ramp from their schematics with "
             "estimated wire loads. "
             "gain_trim runs at the supply and temperature of the crossing with the trim found at 1.2 V and 27 C "
             "of the same process and passives, and fine_code over two mismatch samples. "
             "This file is written by bench/crossing_runs.py.", "",
             "| Crossing | Conditions |", "|---|---|"]
    lines += [f"| {corner} | {text} |" for corner, text, _, _ in CROSSINGS]
    lines += ["", "| Crossing | Block | Bench | Result |", "|---|---|---|---|"]
    misses = []
    for (corner, bench), (rows, passed) in results.items():
        if not passed:
            misses.append(f"{bench} at {corner}")
        lines.append(f"| {corner} | {blocks[bench]} | {bench} | {'<br>'.join(rows)} |")
    lines += ["", f"Missed or not judged: {', '.join(misses)}." if misses else "Every row held at every crossing."]
    os.makedirs(os.path.dirname(RECORD), exist_ok=True)
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"crossings: recorded in {os.path.relpath(RECORD, ROOT)}")
    if misses:
        print(f"crossings: missed or not judged: {', '.join(misses)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
