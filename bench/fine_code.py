#!/usr/bin/env python3
# Fine code figures of the stop sweep

import math
import os
import sys
from pathlib import Path

# thermometer sequence as q3 q2 q1 q0, fine codes 0 to 7
SEQUENCE = ("0001", "0011", "0111", "1111", "1110", "1100", "1000", "0000")
CODE_OF_PATTERN = {pattern: code for code, pattern in enumerate(SEQUENCE)}

CODES = 8
STOPS = 128
NOMINAL_PERIOD = 10e-9
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8

# The offset is removed only up to one fine LSB, because the chosen-edge rule of the
# logic keeps 2.5 ns between the stop and the count edge. Beyond that it stays in the
# error, so a code shifted by half a period (inverted q) can never be taken for an offset.
OFFSET_LIMIT_LSB = 1.0


class SweepError(Exception):
    pass


def read_sweep(path):
    """Return the supply and one row per stop from the file that the deck writes."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0] != "vdd" or len(lines[0]) != 2:
        raise SweepError(f"{path} does not begin with the supply")
    if lines[-1] != ["end"]:
        raise SweepError(f"{path} is cut short")
    supply = _number(lines[0][1], path)
    if not 0.5 < supply < 2.0:
        raise SweepError(f"{path} gives a supply of {supply} V")

    rows = []
    for fields in lines[1:-1]:
        if fields[0] != "stop" or len(fields) != 9:
            raise SweepError(f"{path} has an unreadable row: {' '.join(fields)}")
        values = [_number(field, path) for field in fields[1:]]
        rows.append({
            "index": values[0],
            "time": values[1],
            "delay": values[2],
            "period": values[3],
            "levels": values[4:8],
        })

    if len(rows) != STOPS:
        raise SweepError(f"{path} holds {len(rows)} stops, not {STOPS}")
    for number, row in enumerate(rows, start=1):
        if row["index"] != number:
            raise SweepError(f"{path} has stop {row['index']:g} in place of {number}")
        if row["time"] <= 0:
            raise SweepError(f"stop {number} was not found")
        if abs(row["period"] / NOMINAL_PERIOD - 1) > 0.01:
            raise SweepError(f"stop {number} sees a clock period of {row['period']:.4g} s")
        if abs(row["delay"]) > 0.51 * row["period"]:
            raise SweepError(f"stop {number} lies {row['delay']:.4g} s from ph0")
        row["delay"] %= row["period"]
        for level in row["levels"]:
            if not -0.25 * supply < level < 1.25 * supply:
                raise SweepError(f"stop {number} reads a q level of {level} V")
    check_coverage(rows)
    return supply, rows


def check_coverage(rows):
    """Refuse a sweep whose stops leave a gap of more than 1.5 steps in the clock period."""
    period = sum(row["period"] for row in rows) / len(rows)
    delays = sorted(row["delay"] % period for row in rows)
    gaps = [later - earlier for earlier, later in zip(delays, delays[1:])]
    gaps.append(delays[0] + period - delays[-1])
    if max(gaps) > 1.5 * period / STOPS:
        raise SweepError(f"the stops leave a gap of {max(gaps) * 1e12:.0f} ps in the clock period")


def _number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{path} holds '{text}' where a number belongs") from None
    if not math.isfinite(value):
        raise SweepError(f"{path} holds '{text}' where a number belongs")
    return value


def pattern(levels, supply):
    """Return q3 q2 q1 q0 as a string from the q0..q3 levels, or None for an unsettled bit."""
    bits = []
    for level in reversed(levels):
        if level < LOW_LEVEL * supply:
            bits.append("0")
        elif level > HIGH_LEVEL * supply:
            bits.append("1")
        else:
            return None
    return "".join(bits)


def decode(levels, supply):
    """Return the fine code, or None for a bubble or an unsettled q."""
    return CODE_OF_PATTERN.get(pattern(levels, supply))


def wrap(value, span):
    """Fold value into [-span/2, span/2)."""
    return (value + span / 2) % span - span / 2


def circular_mean(values, span):
    angles = [2 * math.pi * value / span for value in values]
    centre = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles)))
    reference = span * centre / (2 * math.pi)
    return reference + sum(wrap(value - reference, span) for value in values) / len(values)


def transitions(delays, codes, period):
    """Return the stop delay of each transition k, where the code steps from k-1 to k.

    Bubbles are skipped. A step over missing codes places each transition it passes
    at the same point, and a step back places none.
    """
    stops = sorted((delay % period, code) for delay, code in zip(delays, codes) if code is not None)
    if len(stops) < 2:
        raise SweepError("fewer than two stops decoded")
    crossings = [[] for _ in range(CODES)]
    for position, (delay, code) in enumerate(stops):
        next_delay, next_code = stops[(position + 1) % len(stops)]
        if position == len(stops) - 1:
            next_delay += period
        midpoint = ((delay + next_delay) / 2) % period
        step = (next_code - code) % CODES
        if step <= CODES // 2:
            for passed in range(1, step + 1):
                crossings[(code + passed) % CODES].append(midpoint)

    missing = [k for k in range(CODES) if not crossings[k]]
    if missing:
        raise SweepError(f"transitions {missing} never seen")
    return [circular_mean(points, period) for points in crossings]


def transition_errors(times, period):
    """Return the common offset in seconds and each transition error in fine LSB."""
    lsb = period / CODES
    deviations = [wrap(time - k * lsb, period) for k, time in enumerate(times)]
    offset = circular_mean(deviations, period)
    removed = max(-OFFSET_LIMIT_LSB * lsb, min(OFFSET_LIMIT_LSB * lsb, offset))
    errors = [wrap(deviation - removed, period) / lsb for deviation in deviations]
    return offset, removed, errors


def code_errors(delays, codes, removed, period):
    """Return for each decoded stop how far, in fine LSB, its code lies from its stop time."""
    lsb = period / CODES
    errors = []
    for delay, code in zip(delays, codes):
        if code is None:
            continue
        position = ((delay - removed) / lsb - code) % CODES
        errors.append(0.0 if position < 1 else min(position - 1, CODES - position))
    return errors


def figures(supply, rows):
    """Return bubbles, the largest error in fine LSB, the offset in seconds and the details."""
    period = sum(row["period"] for row in rows) / len(rows)
    delays = [row["delay"] for row in rows]
    codes = [decode(row["levels"], supply) for row in rows]
    bubbles = sum(code is None for code in codes)
    times = transitions(delays, codes, period)
    offset, removed, errors = transition_errors(times, period)
    worst_code = max(code_errors(delays, codes, removed, period), default=0.0)
    worst = max(max(abs(error) for error in errors), worst_code)
    return {
        "bubbles": bubbles,
        "transition_err_lsb": worst,
        "offset_ns": offset * 1e9,
        "period": period,
        "times": times,
        "errors": errors,
        "code_err_lsb": worst_code,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "fine_code.txt"
    print(f"reading {path}")
    try:
        supply, rows = read_sweep(path)
        result = figures(supply, rows)
    except SweepError as problem:
        print(f"fine_code: {problem}", file=sys.stderr)
        return 1

    print(f"{len(rows)} stops at {supply:.3f} V, clock period {result['period'] * 1e9:.4f} ns")
    for k, (time, error) in enumerate(zip(result["times"], result["errors"])):
        print(f"transition {k} at {time % result['period'] * 1e9:.4f} ns, error {error:+.3f} fine LSB")
    print(f"largest code error against stop time {result['code_err_lsb']:.3f} fine LSB")
    print(f"bubbles = {result['bubbles']}")
    print(f"transition_err_lsb = {result['transition_err_lsb']:.4f}")
    print(f"offset_ns = {result['offset_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
