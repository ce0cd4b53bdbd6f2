"""Codes of the corner run against their stop times"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_deck as deck  # noqa: E402
import converter_events as events  # noqa: E402

OFFSET = events.DEFAULT_OFFSET
NORMAL_RESULTS = 2
TESTER_EDGES = 16

# The logic discards the frame after a change of test select, so the test-mode
# results all belong to the second ramp start of their deck.
DECKS = (("normal", "adc_corners_normal.sp"), ("test", "adc_corners_test.sp"))
FIRST_TEST_FRAME = 2


def check_pairing(rows, label):
    """Refuse two results that share a stop, which means a result without its own stop."""
    stops = [row["stop_s"] for row in rows]
    if len(set(stops)) != len(stops):
        raise events.EventError(f"{label}: two results share one stop")


def judge(normal_table, test_table, offset=OFFSET):
    """Rows of every result, normal mode first, and the signed worst error against its stop time."""
    normal = events.match_results(normal_table, offset)
    if len(normal) != NORMAL_RESULTS:
        raise events.EventError(f"normal mode: {len(normal)} results where {NORMAL_RESULTS} were expected")
    check_pairing(normal, "normal mode")
    starts = normal_table["ramp_start"] + [float("inf")]
    for frame, row in enumerate(normal_table["result"], 1):
        if frame >= len(starts) or not starts[frame - 1] < row[0] < starts[frame]:
            raise events.EventError(f"normal mode: result {frame} does not belong to frame {frame}")

    test = events.match_results(test_table, offset)
    if len(test) != TESTER_EDGES:
        raise events.EventError(f"test mode: {len(test)} results where {TESTER_EDGES} were expected")
    check_pairing(test, "test mode")
    starts = test_table["ramp_start"]
    if len(starts) < FIRST_TEST_FRAME:
        raise events.EventError(f"test mode: {len(starts)} ramp starts where {FIRST_TEST_FRAME} were expected")
    early = [row[0] for row in test_table["result"] if row[0] < starts[FIRST_TEST_FRAME - 1]]
    if early:
        raise events.EventError(f"test mode: {len(early)} results from the discarded frame")

    rows = normal + test
    return rows, events.worst_error(rows)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Run both decks side by side
    runs = []
    for label, name in DECKS:
        path = deck.write_deck(os.path.join(deck.ROOT, "bench", name), os.path.join(folder, label), header, netlist)
        runs.append((label, *deck.start(path, f"adc_corners {label}")))
    errors = []
    for label, process, log in runs:
        try:
            deck.finish(process, log, f"adc_corners {label}")
        except deck.DeckError as error:
            errors.append(str(error))
    if errors:
        raise deck.DeckError("\n".join(errors))

    tables = [events.read_events(os.path.join(folder, label, "events.txt")) for label, _ in DECKS]
    rows, worst = judge(*tables)
    for number, row in enumerate(rows, 1):
        print(f"result {number}: code {row['code']} from stop {row['expected']}, "
              f"coarse {row['coarse']}, fine {row['fine']}, hit {row['hit']}, bubble {row['bubble']}")
    print(f"tester_hits = {sum(row['hit'] for row in rows[NORMAL_RESULTS:])}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, events.EventError, KeyError, OSError) as error:
        print(f"adc_corners: {error}", file=sys.stderr)
        sys.exit(1)
