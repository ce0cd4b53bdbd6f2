#!/usr/bin/env python3
"""Extracted against schematic figures at tt"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG = "signoff/severn_ramp.toml"
BENCHES = ["comp_delay", "fine_code"]


def figures(bench, schematic):
    """Run one bench at tt and return its printed figures in order."""
    view = "schematic" if schematic else "extracted"
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "--samples", "0",
               "--out", f"build/core/{bench}_{view}"]
    if schematic:
        command.append("--schematic")
    print(f"core: {bench} at tt on the {view} netlists", flush=True)
    run = subprocess.run(command, capture_output=True, text=True)
    line = next((l for l in run.stdout.splitlines() if l.startswith(f"{bench} tt: ")), None)
    if run.returncode != 0 or line is None:
        sys.stdout.write(run.stdout + run.stderr)
        raise SystemExit(f"core: {bench} on the {view} netlists gave no figures")
    pairs = [p.split("=", 1) for p in line.split(": ", 1)[1].split(", ")]
    return {name: value for name, value in pairs}


def main():
    jobs = [(bench, schematic) for bench in BENCHES for schematic in (False, True)]
    with ThreadPoolExecutor(len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: figures(*job), jobs)))

    for bench in BENCHES:
        extracted, schematic = results[(bench, False)], results[(bench, True)]
        print(f"\n{bench} at tt")
        print(f"{'figure':<24} {'extracted':>14} {'schematic':>14}")
        for name in extracted:
            if name not in schematic:
                raise SystemExit(f"core: {bench}.{name} is missing on the schematic")
            print(f"{name:<24} {extracted[name]:>14} {schematic[name]:>14}")


if __name__ == "__main__":
    main()
