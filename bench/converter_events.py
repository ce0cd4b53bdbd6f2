"""Whole-converter event table"""

import math

FINE_LSB_NS = 1.25
PERIOD_NS = 10.0
FULL_SCALE = 1023
LSB_V = 0.25 / 1024
LOW_END_V = 0.1
DEFAULT_OFFSET = 459


class EventError(ValueError):
    pass


def read_events(path):
    """Read the table that a converter deck echoes, one event a line."""
    events = {"clock": [], "ramp_start": [], "stop": [], "no_stop": [], "result": [], "analog_power_uw": [],
              "share_uw": []}
    widths = {"clock": 1, "ramp_start": 1, "stop": 1, "no_stop": 1, "result": 6, "analog_power_uw": 1,
              "share_uw": 2}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EventError(f"no event table: {error}") from error

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind not in events or len(fields) != widths[kind] + 1:
            raise EventError(f"line {number} not understood: {line!r}")

        # A block's share carries its name before the figure
        label = fields.pop(1) if kind == "share_uw" else None
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise EventError(f"line {number} not understood: {line!r}") from error
        if not all(math.isfinite(value) for value in values):
            raise EventError(f"line {number} holds a number that is not finite: {line!r}")
        if label is not None:
            events[kind].append((label, values[0]))
        else:
            events[kind].append(values if kind == "result" else values[0])

    for kind in ("clock", "ramp_start", "result"):
        if not events[kind]:
            raise EventError(f"no {kind} event in the table")

    # A failed measure repeats the value before it
    for kind in ("ramp_start", "stop"):
        times = events[kind]
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise EventError(f"{kind} times do not rise, so a measure failed")
    strobes = [row[0] for row in events["result"]]
    if any(later <= earlier for earlier, later in zip(strobes, strobes[1:])):
        raise EventError("result times do not rise, so a measure failed")
    return events


def ideal_code(vin):
    """Code of an ideal converter for an input in volts."""
    code = math.floor((vin - LOW_END_V) / LSB_V + 1e-9)
    return min(max(code, 0), FULL_SCALE)


def counting_edge(clock_s, ramp_start_s):
    """Time of the clock edge that started the ramp, from the first clock edge."""
    periods = math.floor((ramp_start_s - clock_s) / (PERIOD_NS * 1e-9) + 1e-6)
    return clock_s + periods * PERIOD_NS * 1e-9


def code_of_stop(stop_s, edge_s, offset):
    """Code that the logic must give for a stop at this time."""
    raw = math.floor((stop_s - edge_s) / (FINE_LSB_NS * 1e-9))
    return min(max(raw - offset, 0), FULL_SCALE)


def match_results(events, offset):
    """Pair every result with its stop and ramp start; return (code, expected) rows.

    A frame listed as no_stop (by its ramp start) had no stop before its result, so it
    must read full scale, and its row has no stop time.
    """
    rows = []
    clock = events["clock"][0]
    for strobe, code, coarse, fine, hit, bubble in events["result"]:
        starts = [time for time in events["ramp_start"] if time < strobe]
        if not starts:
            raise EventError(f"result at {strobe:.4e} s has no ramp start before it")
        edge = counting_edge(clock, starts[-1])
        stops = [time for time in events["stop"] if time < strobe]
        if starts[-1] in events.get("no_stop", []):
            if stops and stops[-1] > starts[-1]:
                raise EventError(f"the frame from {starts[-1]:.4e} s is listed without a stop but has one")
            stop, expected = None, FULL_SCALE
        elif not stops:
            raise EventError(f"result at {strobe:.4e} s has no stop before it")
        else:
            # A stop already high when the ramp starts must read 0
            stop = stops[-1]
            expected = code_of_stop(stop, edge, offset) if stop > starts[-1] else 0
        rows.append({
            "stop_s": stop,
            "code": round(code),
            "coarse": round(coarse),
            "fine": round(fine),
            "hit": round(hit),
            "bubble": round(bubble),
            "expected": expected,
        })
    return rows


def worst_error(rows):
    """Signed code error of largest magnitude."""
    if not rows:
        raise EventError("no result to judge")
    errors = [row["code"] - row["expected"] for row in rows]
    return max(errors, key=abs)
