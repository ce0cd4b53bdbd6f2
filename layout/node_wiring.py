#!/usr/bin/env python3
"""Wiring capacitance of the nets of an extracted netlist"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from merge_fingers import value  # noqa: E402


def wiring(lines):
    """Each net's coupling to every other net, summed, in farads."""
    totals = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        farads = value(fields[3])
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + farads
    return totals


def main(path, nets):
    with open(path) as handle:
        totals = wiring(handle.read().splitlines())
    missing = [net for net in nets if net not in totals]
    if missing:
        sys.exit(f"node_wiring: no wiring on {' '.join(missing)} in {path}")
    print(f"node_wiring: {path}, {sum(totals.values()) / 2 * 1e15:.1f} fF over all nets")
    for net in nets or sorted(totals, key=totals.get, reverse=True):
        print(f"{net:10s} {totals[net] * 1e15:8.1f} fF")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: node_wiring.py EXTRACTED.spice [NET ...]")
    main(sys.argv[1], sys.argv[2:])
