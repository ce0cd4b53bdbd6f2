#!/usr/bin/env python3
"""Merge the extracted fingers of each transistor"""
import re
import sys

UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * UNIT[match.group(2)]


def mos(fields):
    """Terminals, model and parameters of one extracted transistor line, or None."""
    if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_"):
        return None
    params = dict(p.split("=", 1) for p in fields[6:])
    return fields[1:5], fields[5], params


def merge(lines):
    """Lines of one subcircuit with parallel fingers merged and shorted dummies dropped.

    Fingers merge when they share gate, bulk, model, length and finger width and join the
    same two nets, so the result is the schematic's multi-finger device with the extracted
    junctions. A device with all four terminals on one net carries no current and is dropped.
    """
    groups, order, out = {}, [], []
    dropped = 0
    for line in lines:
        fields = line.split()
        device = mos(fields)
        if device is None:
            out.append(line)
            continue
        (drain, gate, source, bulk), model, params = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        key = (frozenset((drain, source)), gate, bulk, model, params["l"], params["w"],
               params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"d": drain, "g": gate, "s": source, "b": bulk, "model": model,
                           "params": params, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        group = groups[key]
        swap = drain != group["d"]
        group["ng"] += int(params.get("ng", "1"))
        for side, other in (("a", "a"), ("p", "p")):
            group[f"{side}s"] += value(params[f"{other}d" if swap else f"{other}s"])
            group[f"{side}d"] += value(params[f"{other}s" if swap else f"{other}d"])

    devices = []
    for index, key in enumerate(order):
        group = groups[key]
        params = dict(group["params"])
        ng = group["ng"]
        params["w"] = f"{value(params['w']) * ng / int(params.get('ng', '1')) * 1e6:.6g}u"
        params["ng"] = str(ng)
        for name in ("as", "ad"):
            params[name] = f"{group[name] * 1e12:.6g}p"
        for name in ("ps", "pd"):
            params[name] = f"{group[name] * 1e6:.6g}u"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        devices.append(f"Xm{index} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']} {text}")
    return out[:1] + devices + out[1:], len(order), dropped


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    end = next(i for i, l in enumerate(lines) if l.lower().startswith(".ends"))
    body, devices, dropped = merge(lines[start:end])
    count = sum(1 for l in lines[start:end] if mos(l.split()))
    with open(target, "w") as handle:
        handle.write(f"* {lines[start].split()[1]}, extracted by Magic, fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(lines[:start] + body + lines[end:]) + "\n")
    print(f"merge_fingers: {count} extracted transistors, {devices} after merging, {dropped} dummies dropped -> {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(*sys.argv[1:])
