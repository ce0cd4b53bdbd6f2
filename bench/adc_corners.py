"""Codes of the corner run against their stop times"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import converter_events as events  # noqa: E402

OFFSET = events.DEFAULT_OFFSET
NORMAL_RESULTS = 2
TESTER_EDGES = 16


def judge(table, offset=OFFSET):
    """Rows of every result, and the signed worst error against its stop time."""
    rows = events.match_results(table, offset)
    expected = NORMAL_RESULTS + TESTER_EDGES
    if len(rows) != expected:
        raise events.EventError(f"{len(rows)} results where {expected} were expected")
    return rows, events.worst_error(rows)


def main():
    table = events.read_events(os.path.join(os.environ["SIGNOFF_DIR"], "events.txt"))
    rows, worst = judge(table)
    for number, row in enumerate(rows, 1):
        print(f"result {number}: code {row['code']} from stop {row['expected']}, "
              f"coarse {row['coarse']}, fine {row['fine']}, hit {row['hit']}, bubble {row['bubble']}")
    print(f"tester_hits = {sum(row['hit'] for row in rows[NORMAL_RESULTS:])}")
    print(f"code_error_lsb = {worst}")


if __name__ == "__main__":
    try:
        main()
    except (events.EventError, KeyError) as error:
        print(f"adc_corners: {error}", file=sys.stderr)
        sys.exit(1)
