"""Whole-converter conversion with its power"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_deck as deck  # noqa: E402
import converter_events as events  # noqa: E402
import logic_power  # noqa: E402

DECK = os.path.join(deck.ROOT, "bench", "adc_typ.sp")
OFFSET = events.DEFAULT_OFFSET


class BenchError(RuntimeError):
    pass


def main():
    workdir = os.environ["SIGNOFF_DIR"]
    vin = float(os.environ.get("VIN", "0.30"))
    logic_power.check_inputs()
    path = deck.write_deck(DECK, workdir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           {"vin_level": vin})
    deck.simulate(path, "adc_typ")

    table = events.read_events(os.path.join(workdir, "events.txt"))
    rows = events.match_results(table, OFFSET)
    result = rows[0]
    if not table["analog_power_uw"]:
        raise BenchError("the deck wrote no power figure")
    analog_uw = table["analog_power_uw"][0]
    edge = events.counting_edge(table["clock"][0], table["ramp_start"][0])
    stop_ns = (result["stop_s"] - edge) * 1e9

    logic_uw, logic_kit_uw, logic_source = logic_power.frame_power(stop_ns, OFFSET, os.path.join(workdir, "logic_power"))
    ideal = events.ideal_code(vin)

    print(f"vin_v = {vin:.4f}")
    print(f"coarse = {result['coarse']}")
    print(f"fine = {result['fine']}")
    print(f"code = {result['code']}")
    print(f"ideal_code = {ideal}")
    print(f"stop_code = {result['expected']}")
    print(f"stop_ns = {stop_ns:.3f}")
    print(f"code_error_lsb = {result['code'] - ideal}")
    print(f"analog_power_uw = {analog_uw:.2f}")
    print(f"logic_power_uw = {logic_uw:.2f}")
    print(f"logic_power_kit_liberty_uw = {logic_kit_uw:.2f}")
    print(f"power_uw = {analog_uw + logic_uw:.2f}")
    print(f"source: transistors for the analog blocks, co-simulated RTL, {logic_source}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deck.DeckError, events.EventError, logic_power.PowerError, KeyError, OSError) as error:
        print(f"adc_typ: {error}", file=sys.stderr)
        sys.exit(1)
