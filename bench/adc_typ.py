"""Whole-converter conversion with its power"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_deck as deck  # noqa: E402
import converter_events as events  # noqa: E402
import logic_power  # noqa: E402

DECK = os.path.join(deck.ROOT, "bench", "adc_typ.sp")
OFFSET = events.DEFAULT_OFFSET

# A frame without a stop is replayed with its stop far past the frame
NO_STOP_NS = 1.0e6


class BenchError(RuntimeError):
    pass


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ.get("VIN", "0.30"))
    frames = int(os.environ.get("FRAMES", "1"))
    logic_power.check_inputs()
    path = deck.write_deck(DECK, workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           {"vin_level": vin, "frames": frames}, shares=True)
    deck.simulate(path, "adc_typ")

    # Judge the last frame
    table = events.read_events(os.path.join(workdir, "events.txt"))
    rows = events.match_results(table, OFFSET)
    if len(rows) != frames or len(table["ramp_start"]) != frames:
        raise BenchError(f"the deck gave {len(rows)} results and {len(table['ramp_start'])} ramp starts "
                         f"for {frames} frames")
    result = rows[-1]
    if len(table["analog_power_uw"]) != 1:
        raise BenchError("the deck wrote no single power figure")
    analog_uw = table["analog_power_uw"][0]
    shares = dict(table["share_uw"])
    if sorted(shares) != sorted(name for name, _ in deck.SHARES):
        raise BenchError(f"the deck wrote shares for {sorted(shares)}")
    if abs(sum(shares.values()) - analog_uw) > 0.01 * analog_uw:
        raise BenchError(f"the block shares add up to {sum(shares.values()):.2f} uW, not {analog_uw:.2f} uW")
    edge = events.counting_edge(table["clock"][0], table["ramp_start"][-1])
    stop_ns = NO_STOP_NS if result["stop_s"] is None else (result["stop_s"] - edge) * 1e9

    logic_uw, logic_kit_uw, logic_source = logic_power.frame_power(stop_ns, OFFSET, os.path.join(workdir, "logic_power"))
    ideal = events.ideal_code(vin)

    print(f"vin_v = {vin:.4f}")
    print(f"frame = {frames}")
    print(f"coarse = {result['coarse']}")
    print(f"fine = {result['fine']}")
    print(f"code = {result['code']}")
    print(f"ideal_code = {ideal}")
    print(f"stop_code = {result['expected']}")
    if result["stop_s"] is not None:
        print(f"stop_ns = {stop_ns:.3f}")
    for number, row in enumerate(rows[:-1], 1):
        if row["stop_s"] is not None:
            earlier = (row["stop_s"] - events.counting_edge(table["clock"][0], table["ramp_start"][number - 1])) * 1e9
            print(f"frame {number}: code {row['code']}, stop {earlier:.3f} ns after its counting edge")
    print(f"code_error_lsb = {result['code'] - ideal}")
    print(f"analog_power_uw = {analog_uw:.2f}")
    for name, _ in deck.SHARES:
        print(f"{name}_power_uw = {shares[name]:.2f}")
    print(f"logic_power_uw = {logic_uw:.2f}")
    print(f"logic_power_kit_liberty_uw = {logic_kit_uw:.2f}")
    print(f"power_uw = {analog_uw + logic_uw:.2f}")
    print(f"source: transistors for the analog blocks (frame {frames} of {frames}), co-simulated RTL, {logic_source}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deck.DeckError, events.EventError, logic_power.PowerError, KeyError, OSError) as error:
        print(f"adc_typ: {error}", file=sys.stderr)
        sys.exit(1)
