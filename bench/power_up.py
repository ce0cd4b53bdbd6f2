"""Conversions from power-up: the stop of each frame against the settled stop

The deck is adc_typ's, with four sources changed: the supplies of the IP and of
the tester pin rise from 0 V in 20 ns, the 2 uA reference sink rises with them,
and reset_n is held low from 20 ps until RELEASE_NS. The logic's model resets
on a falling edge of reset_n, so reset_n starts high, as in the fixture. The
transient starts with every node at 0 V (uic), so no operating point is
computed. The last frame is taken as settled, and a frame is valid once its
stop and every later stop lie within SETTLED_NS of the last one, the bar of
make settle.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_deck as deck  # noqa: E402
import converter_events as events  # noqa: E402

DECK = os.path.join(deck.ROOT, "bench", "adc_typ.sp")
OFFSET = events.DEFAULT_OFFSET
SUPPLY_RISE_NS = 20.0

# Reset is released ten periods after the fixture's release, at the same phase of ph0,
# so that every frame starts at the fixture's slot, 555 ns after the release
RELEASE_NS = 103.05
FIRST_START_NS = 555.0 + RELEASE_NS - 3.05
SETTLED_NS = 0.1

CARDS = (
    (r"^vdda vdda 0 \{vdd\}$", f"vdda vdda 0 pwl(0 0 {SUPPLY_RISE_NS}n {{vdd}})"),
    (r"^vddb vddb 0 \{vdd\}$", f"vddb vddb 0 pwl(0 0 {SUPPLY_RISE_NS}n {{vdd}})"),
    (r"^iref iref 0 2u$", f"iref iref 0 pwl(0 0 {SUPPLY_RISE_NS}n 2u)"),
    (r"^vreset reset_n 0 pwl\(.*\)$",
     f"vreset reset_n 0 pwl(0 {{vdd}} 10p {{vdd}} 20p 0 {RELEASE_NS}n 0 {RELEASE_NS + 0.05:.2f}n {{vdd}})"),
    (r"^let first_start = 555n$", f"let first_start = {FIRST_START_NS:.2f}n"),
    (r"^tran 0\.2n \$&tstop$", "tran 0.2n $&tstop uic"),
)


class BenchError(RuntimeError):
    pass


def power_up_deck(text):
    """adc_typ's deck text changed to start from power-up; each changed card must occur once."""
    for pattern, card in CARDS:
        text, count = re.subn(pattern, card, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"the deck holds {count} cards matching {pattern!r}, not one")
    return text


def frame_stops(table):
    """Start after the supply (us), code and stop after the counting edge (ns, None without a stop) of each frame."""
    rows = events.match_results(table, OFFSET)
    if len(rows) != len(table["ramp_start"]):
        raise BenchError(f"{len(rows)} results for {len(table['ramp_start'])} ramp starts")
    frames = []
    for start, row in zip(table["ramp_start"], rows):
        edge = events.counting_edge(table["clock"][0], start)
        stop = None if row["stop_s"] is None else (row["stop_s"] - edge) * 1e9
        frames.append({"start_us": edge * 1e6, "code": row["code"], "expected": row["expected"], "stop_ns": stop})
    return frames


def first_valid(frames, settled_ns=SETTLED_NS):
    """Index of the first frame from which every stop lies within settled_ns of the last frame's."""
    if len(frames) < 2:
        raise BenchError("at least two frames are needed to judge settling")
    last = frames[-1]["stop_ns"]
    if last is None:
        raise BenchError("the last frame has no stop, so it cannot stand for the settled stop")
    index = len(frames) - 1
    while index > 0:
        stop = frames[index - 1]["stop_ns"]
        if stop is None or abs(stop - last) > settled_ns:
            break
        index -= 1
    return index


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ.get("VIN", "0.30"))
    frames = int(os.environ.get("FRAMES", "7"))
    path = deck.write_deck(DECK, workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           {"vin_level": vin, "frames": frames}, shares=True)
    with open(path) as handle:
        text = power_up_deck(handle.read())
    with open(path, "w") as handle:
        handle.write(text)
    deck.simulate(path, "power_up")

    table = events.read_events(os.path.join(workdir, "events.txt"))
    rows = frame_stops(table)
    if len(rows) != frames:
        raise BenchError(f"the deck gave {len(rows)} frames where {frames} were asked for")
    valid = first_valid(rows)
    last = rows[-1]["stop_ns"]
    print(f"vin_v = {vin:.4f}")
    print(f"supply_rise_ns = {SUPPLY_RISE_NS:.1f}")
    print(f"reset_release_ns = {RELEASE_NS:.2f}")
    for number, row in enumerate(rows, 1):
        late = "no stop" if row["stop_ns"] is None else (
            f"stop {row['stop_ns']:.3f} ns, {row['stop_ns'] - last:+.3f} ns "
            f"({(row['stop_ns'] - last) / events.FINE_LSB_NS:+.2f} LSB) from the last frame's")
        print(f"frame {number}: start {row['start_us']:.3f} us, code {row['code']}, "
              f"code of stop {row['expected']}, {late}")
    print(f"settled_stop_ns = {last:.3f}")
    print(f"last_step_ns = {last - rows[-2]['stop_ns']:.3f}" if rows[-2]["stop_ns"] is not None
          else "the frame before the last has no stop")
    print(f"first_valid_frame = {valid + 1}")
    print(f"first_valid_start_us = {rows[valid]['start_us']:.3f}")
    if valid > 0:
        print(f"last_invalid_start_us = {rows[valid - 1]['start_us']:.3f}")
    print(f"source: transistors for the analog blocks from power-up, co-simulated RTL, {frames} frames")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deck.DeckError, events.EventError, KeyError, OSError) as error:
        print(f"power_up: {error}", file=sys.stderr)
        sys.exit(1)
