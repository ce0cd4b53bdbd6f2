#!/usr/bin/env python3
# Gain trim search and gain error

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CODE_PERIOD = 1.25e-9
DEFAULT_OFFSET = 459
FULL_CODE = 1023
LOW_INPUT = 0.125
HIGH_INPUT = 0.325
IDEAL_SPAN = 1.024e-6
NOMINAL_CODE = 16
TOP_CODE = 31
NOMINAL_STEP = 1 / 129
SATURATED_MOVE = 8
MAX_EVALUATIONS = 8

TRIM_VDD = 1.2
TRIM_TEMP = 27

# frame timing, slots of ph0
# Each deck starts where the previous frame's result loads, with that frame's input held, its
# ramp above the input and the comparator awake and decided. The previous frame converted the
# same input, and its result loaded three slots after the input's nominal stop, or at en's fall
# (D + 131). The comparator sleeps 20 ns in and wakes at slot D + 133 of that frame as track and
# the ramp reset rise, and the ramp is released at slot 1 of the next frame. The low input's
# frame ends where the logic puts it back to sleep, three slots after its latest stop over the
# trim range, and the high input's at the window's end.
SLOT = 10e-9
SLOPE = 195.3e3
DELAY_SLOTS = DEFAULT_OFFSET // 8
ZERO_INPUT = 0.1
LSB = 0.25 / 1024
SLEEP_ENTRY = 20e-9
TRACK_SLOTS = 60
LOW_SLEEP = 880e-9

# The logic puts the comparator to sleep no earlier than slot D + 100, that is
# 99 slots after the ramp's release
SLEEP_FLOOR = 99

# A stop later than the window would read full scale, so the frame ends there.
WINDOW = (FULL_CODE + DEFAULT_OFFSET + 1) * CODE_PERIOD + 10e-9

SPICE_FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"no such (vector|command)|unable to open", re.I | re.M)

# A frame with no stop in the window fails this one measure, as expected.
EXPECTED_FAILURE = re.compile(r"^\s*error:\s*measure\s+stoptime\b.*$", re.I | re.M)


class TrimError(Exception):
    pass


class Frame:
    """Event times of one frame deck, from the start of the deck."""

    def __init__(self, level):
        nominal_stop = (DEFAULT_OFFSET + (level - ZERO_INPUT) / LSB) * CODE_PERIOD
        self.result_slots = max(min(math.floor(nominal_stop / SLOT) + 3, DELAY_SLOTS + 130), DELAY_SLOTS + SLEEP_FLOOR)
        self.ramp_level = round(SLOPE * (self.result_slots * SLOT - SLEEP_ENTRY), 6)
        self.wake = round(SLEEP_ENTRY + (DELAY_SLOTS + 132 - self.result_slots) * SLOT, 15)
        self.track_end = round(self.wake + TRACK_SLOTS * SLOT, 15)
        self.ramp_start = round(self.track_end + SLOT, 15)
        self.sleep_after = LOW_SLEEP if level == LOW_INPUT else None
        self.end = round(self.ramp_start + (LOW_SLEEP if self.sleep_after else WINDOW), 15)


def stop_to_code(stop_time, offset=DEFAULT_OFFSET):
    """Code the converter gives for a stop this long after the ramp start (None: no stop)."""
    if stop_time is None:
        return FULL_CODE
    raw = math.floor(stop_time / CODE_PERIOD)
    return min(max(raw - offset, 0), FULL_CODE)


def gain_error_pct(low_stop, high_stop):
    """Span error in percent of full scale, positive when the ramp takes too long."""
    span = high_stop - low_stop
    if span <= 0:
        raise TrimError(f"the high input stopped first ({low_stop:.4g} s, {high_stop:.4g} s)")
    return (span / IDEAL_SPAN - 1) * 100


def measured_step(code_a, span_a, code_b, span_b):
    """Relative current step per code from two spans taken at two codes."""
    if code_a == code_b:
        raise TrimError("a step needs two different codes")
    denominator = span_a * (code_a - NOMINAL_CODE) - span_b * (code_b - NOMINAL_CODE)
    step = (span_b - span_a) / denominator
    if not 0.2 * NOMINAL_STEP < step < 5 * NOMINAL_STEP:
        raise TrimError(f"measured step {step:.4g} is far from the design value")
    return step


def next_code(code, span, step=NOMINAL_STEP):
    """Code whose current makes this span ideal, if the current is linear in the code."""
    ratio = span / IDEAL_SPAN
    wanted = NOMINAL_CODE + (ratio * (1 + (code - NOMINAL_CODE) * step) - 1) / step
    return min(max(round(wanted), 0), TOP_CODE)


def search(measure, log=print):
    """Find the trim code whose span is nearest the ideal.

    measure(code) returns the stop times of the low and high input after the
    ramp start (None where no stop came in the window). Returns the code and
    a dict of code to span.
    """
    spans = {}
    code, step = NOMINAL_CODE, NOMINAL_STEP
    floor, ceiling = 0, TOP_CODE
    for _ in range(MAX_EVALUATIONS):
        low_stop, high_stop = measure(code)
        low_code, high_code = stop_to_code(low_stop), stop_to_code(high_stop)
        log(f"code {code}: readings {low_code} and {high_code}")

        # move off a saturated reading before any gain is taken
        if high_code >= FULL_CODE:
            floor = code + 1
            if floor > ceiling:
                raise TrimError(f"the high input reads full scale up to code {code}")
            code = min(code + SATURATED_MOVE, ceiling)
            continue
        if low_code <= 0:
            ceiling = code - 1
            if ceiling < floor:
                raise TrimError(f"the low input reads zero down to code {code}")
            code = max(code - SATURATED_MOVE, floor)
            continue

        # refine the step from the last code, then take a Newton step
        spans[code] = high_stop - low_stop
        others = [other for other in spans if other != code]
        if others:
            last = others[-1]
            step = measured_step(last, spans[last], code, spans[code])
        wanted = min(max(next_code(code, spans[code], step), floor), ceiling)
        log(f"code {code}: gain error {gain_error_pct(low_stop, high_stop):+.3f} %, next {wanted}")
        if wanted in spans:
            break
        code = wanted
    else:
        raise TrimError(f"no trim code settled in {MAX_EVALUATIONS} evaluations")

    best = min(spans, key=lambda key: (abs(spans[key] / IDEAL_SPAN - 1), key))
    return best, spans


def parse_run(text, ramp_start, sleep_after=None):
    """Stop time after the ramp start from one ngspice log (None: no stop in the window).

    ramp_start is the deck's time of the ramp's release. sleep_after is the time after the
    ramp start when the comparator goes back to sleep. A frame that gives it must stop
    before then.
    """
    failure = SPICE_FAILURE.search(EXPECTED_FAILURE.sub("", text))
    if failure:
        raise TrimError(f"ngspice failed: {failure.group(0).strip()}")
    supply, level, stop = (_figure(text, name) for name in ("supply_volts", "start_level", "stop_time"))
    if not 0.5 < supply < 2.0 or not -0.1 < level < supply + 0.1:
        raise TrimError(f"supply {supply} or start level {level} out of range")

    # a stop already high at the ramp start reads as zero
    if level > supply / 2:
        return 0.0
    if stop >= 0 and stop < ramp_start:
        raise TrimError(f"stop at {stop:.4g} s, before the ramp start")
    found = stop - ramp_start if stop >= 0 else None
    if sleep_after is not None and (found is None or found >= sleep_after):
        raise TrimError(f"no stop before the comparator went back to sleep {sleep_after * 1e9:.0f} ns "
                        "after the ramp start")
    return found


def _figure(text, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise TrimError(f"the log has no single {name} line")
    try:
        value = float(found[0])
    except ValueError:
        raise TrimError(f"{name} is not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise TrimError(f"{name} is not finite: {found[0]!r}")
    return value


def _pulse(rise, fall):
    """PWL of a logic line, low from the start, high (vdd) from rise to fall and low after."""
    edge = 50e-12
    times = [f"{time:.9g}" for time in (rise, rise + edge, fall, fall + edge)]
    return f"pwl(0 0 {times[0]} 0 {times[1]} {{vdd}} {times[2]} {{vdd}} {times[3]} 0)"


def deck(header, netlist, code, level, override):
    """One frame at one input and one trim code."""
    frame = Frame(level)
    bits = "\n".join(f"vtrim{bit} trim{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(5))
    sleep = _pulse(SLEEP_ENTRY, frame.wake)
    track = _pulse(frame.wake, frame.track_end)
    reset = _pulse(frame.wake, frame.ramp_start)
    corner = f".temp {TRIM_TEMP}\n.param vdd={TRIM_VDD}\n" if override else ""
    return f"""gain trim frame, code {code}, input {level} V
.include {header}
{corner}.include {netlist}

vdd vdd 0 {{vdd}}

* input through the source resistance
vsrc src 0 {level}
rsrc src vin 10k

* track and reset through kit buffers
vtrack tracksrc 0 {track}
xbtrack track tracksrc vdd 0 sg13g2_buf_1
vrst rstsrc 0 {reset}
xbrst rst rstsrc vdd 0 sg13g2_buf_2

* trim code and test pins, static
{bits}
vtin tinsrc 0 0
xbtin tin tinsrc vdd 0 sg13g2_buf_1
vtsel tselsrc 0 0
xbtsel tsel tselsrc vdd 0 sg13g2_buf_1

* comparator sleep through a kit buffer
vsleep sleepsrc 0 {sleep}
xbsleep sleep sleepsrc vdd 0 sg13g2_buf_1

* reference current
iref iref 0 2u

* chain under test
xsampler vdd 0 vin hold track sampler
xramp vdd 0 iref ibias trim4 trim3 trim2 trim1 trim0 rst ramp ramp
xcomparator vdd 0 hold ramp ibias sleep cmp comparator
xschmitt vdd 0 cmp tin tsel stop schmitt

* four latch clocks as the stop load
xload0 load0 stop vdd 0 sg13g2_buf_1
xload1 load1 stop vdd 0 sg13g2_buf_1
xload2 load2 stop vdd 0 sg13g2_buf_1
xload3 load3 stop vdd 0 sg13g2_buf_1

* start from the previous frame of the same input
* Out is set high with the ramp, because in comp_delay the operating point of a comparator
* just past its crossing failed at ss_cold, and the transient one that ngspice put in its
* place dropped the initial levels.
.ic v(hold)={level} v(ramp)={frame.ramp_level} v(cmp)={{vdd}}

.control
set num_threads=1
set numdgt=10
save v(stop) v(vdd) v(ramp) v(hold)
tran 0.1n {frame.end} 0 1n

* refuse a run that did not start from the previous frame
let start_error = abs(v(ramp)[0] - {frame.ramp_level}) + abs(v(hold)[0] - {level})
if start_error > 1e-3
  echo "error: the run did not start from the previous frame's levels"
end

* stop at half the supply, -1 when none comes
let supply = -1
meas tran supply find v(vdd) at=1n
let half = supply/2
let stoptime = -1
meas tran stoptime when v(stop)=$&half rise=1 td={frame.ramp_start}
let startlevel = -1
meas tran startlevel find v(stop) at={frame.ramp_start}
let supply_volts = supply
let start_level = startlevel
let stop_time = stoptime
print supply_volts
print start_level
print stop_time
.endc
.end
"""


def run_frame(folder, header, netlist, code, level, override):
    name = f"frame_{'trim' if override else 'row'}_c{code}_{int(round(level * 1000))}mv"
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, code, level, override))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise TrimError(f"ngspice exited with {done.returncode} on {path.name}")
    frame = Frame(level)
    try:
        return parse_run(text, frame.ramp_start, frame.sleep_after)
    except TrimError as error:
        raise TrimError(f"{path.name}: {error}") from None


def environment():
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise TrimError("not set: " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def main():
    settings = environment()
    folder = Path(settings["dir"])
    header, netlist = Path(settings["header"]).resolve(), Path(settings["netlist"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise TrimError(f"{path} is missing")
    vdd, temp = float(settings["vdd"]), float(settings["temp"])

    # copy the kit's start-up file for the device models
    if not os.environ.get("PDK_ROOT"):
        raise TrimError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(kit, folder / ".spiceinit")
    os.environ["PDK"] = "ihp-sg13g2"

    # search at 1.2 V and 27 C at this process
    print(f"gain trim at {settings['corner']} ({settings['process']}), searched at {TRIM_VDD} V {TRIM_TEMP} C",
          flush=True)

    def measure(code, override=True):
        return tuple(run_frame(folder, header, netlist, code, level, override)
                     for level in (LOW_INPUT, HIGH_INPUT))

    code, spans = search(measure, log=lambda line: print(line, flush=True))
    print(f"trim code {code}, span {spans[code] * 1e6:.5f} us", flush=True)

    # measure at the row's supply and temperature
    if math.isclose(vdd, TRIM_VDD) and math.isclose(temp, TRIM_TEMP):
        span = spans[code]
    else:
        print(f"code {code} at {vdd} V {temp} C", flush=True)
        low_stop, high_stop = measure(code, override=False)
        low_code, high_code = stop_to_code(low_stop), stop_to_code(high_stop)
        if low_code <= 0 or high_code >= FULL_CODE:
            raise TrimError(f"saturated readings {low_code} and {high_code} at {vdd} V {temp} C")
        span = high_stop - low_stop
    print(f"trim_code = {code}")
    print(f"gain_error_pct = {gain_error_pct(0.0, span):.4f}")


if __name__ == "__main__":
    try:
        main()
    except TrimError as error:
        print(f"gain_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
