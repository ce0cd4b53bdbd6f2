#!/usr/bin/env python3
"""gm/ID table of the kit's low-voltage devices."""

import math
import sys
from pathlib import Path

LENGTHS = ["013", "050", "100", "200", "400"]
TARGETS = [5, 8, 10, 12, 15, 18]


def read_sweep(path):
    """Return rows of (vgs, id, gm, gds, cgg) from one wrdata file of gmid_table.sp."""
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 7 or "[ids]" not in header[1]:
            raise ValueError(f"{path}: unexpected header")
        for line in handle:
            fields = [float(value) for value in line.split()]
            if len(fields) != 7:
                raise ValueError(f"{path}: short line {line!r}")
            vgs, ids, gm, gds, cgg, cgsol, cgdol = fields
            rows.append((abs(vgs), abs(ids), abs(gm), abs(gds), cgg + cgsol + cgdol))
    if len(rows) < 10:
        raise ValueError(f"{path}: only {len(rows)} points")
    return rows


def at_gm_id(rows, target):
    """Interpolate vgs, ID/W, gm/gds and fT where gm/ID falls through target."""
    points = [(gm / ids, vgs, ids, gm / gds, gm / (2 * math.pi * cgg))
              for vgs, ids, gm, gds, cgg in rows if ids > 0 and gds > 0]

    # walk down from the peak, which sits in weak inversion
    peak = max(range(len(points)), key=lambda index: points[index][0])
    for index in range(peak, len(points) - 1):
        high, low = points[index], points[index + 1]
        if high[0] >= target > low[0]:
            fraction = (high[0] - target) / (high[0] - low[0])
            return tuple(a + fraction * (b - a) for a, b in zip(high[1:], low[1:]))
    return None


def table(folder):
    lines = [f"{'dev':5} {'L/um':>5} {'gm/ID':>5} {'VGS/V':>6} {'ID/W uA/um':>10} "
             f"{'gm/gds':>7} {'fT/MHz':>8}"]
    for kind in ("n", "p"):
        for length in LENGTHS:
            rows = read_sweep(Path(folder) / f"gmid_{kind}{length}.dat")
            for target in TARGETS:
                point = at_gm_id(rows, target)
                if point is None:
                    continue
                vgs, ids, intrinsic_gain, ft = point
                lines.append(f"{kind}mos  {int(length) / 100:5.2f} {target:5d} {vgs:6.3f} "
                             f"{ids * 1e6:10.4f} {intrinsic_gain:7.1f} {ft / 1e6:8.1f}")
    return "\n".join(lines)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "."
    print(f"reading gm/ID sweeps in {folder}", file=sys.stderr)
    print(table(folder))
