# Fine code measurement tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import fine_code  # noqa: E402

SUPPLY = 1.08
PERIOD = 10e-9
LSB = PERIOD / 8
STEP = PERIOD / 128
GRID = [k * LSB for k in range(8)]


def sweep(times=GRID, offset=0.0, scramble=None):
    """Build 128 stops, each half a step off the grid, that flip at the given transitions."""
    rows = []
    for number in range(1, 129):
        delay = ((number - 0.5) * STEP) % PERIOD
        shifted = [(time + offset) % PERIOD for time in times]
        code = min(range(8), key=lambda k: (delay - shifted[k]) % PERIOD)
        levels = [SUPPLY * int(bit) for bit in reversed(fine_code.SEQUENCE[code])]
        if scramble:
            levels = scramble(levels)
        rows.append({
            "index": number,
            "time": 20e-9 + number * (PERIOD + STEP),
            "delay": delay,
            "period": PERIOD,
            "levels": list(levels),
        })
    return rows


def moved(changes):
    return [time + changes.get(k, 0.0) * LSB for k, time in enumerate(GRID)]


def test_ideal_stops_give_no_error():
    print("ideal sweep")
    result = fine_code.figures(SUPPLY, sweep())
    assert result["bubbles"] == 0
    assert result["transition_err_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["offset_ns"] == pytest.approx(0.0, abs=1e-6)


def test_common_offset_is_removed_and_printed():
    print("sweep with a 0.3 ns offset, then -0.3 ns")
    for offset in (0.3e-9, -0.3e-9):
        result = fine_code.figures(SUPPLY, sweep(offset=offset))
        assert result["offset_ns"] == pytest.approx(offset * 1e9, abs=STEP * 1e9 / 2)
        assert result["transition_err_lsb"] < 0.06


def test_one_transition_moved():
    print("transition 2 late by 0.36 fine LSB")
    result = fine_code.figures(SUPPLY, sweep(times=moved({2: 0.36})))
    # the mean takes an eighth of the move
    assert result["transition_err_lsb"] == pytest.approx(0.36 * 7 / 8, abs=0.035)
    assert result["errors"][2] > 0.28


def test_split_of_rising_and_falling_phases_is_not_hidden():
    print("rising-phase transitions early, falling-phase ones late, 0.36 fine LSB apart")
    split = moved({0: -0.18, 1: -0.18, 2: -0.18, 3: -0.18, 4: 0.18, 5: 0.18, 6: 0.18, 7: 0.18})
    result = fine_code.figures(SUPPLY, sweep(times=split))
    assert result["transition_err_lsb"] == pytest.approx(0.18, abs=0.035)


def test_worst_is_found_in_both_orders():
    print("two moved transitions, larger first and then last")
    first = fine_code.figures(SUPPLY, sweep(times=moved({1: 0.32, 6: -0.12})))
    second = fine_code.figures(SUPPLY, sweep(times=moved({1: -0.12, 6: 0.32})))
    for result in (first, second):
        assert result["transition_err_lsb"] == pytest.approx(0.32 - 0.2 / 8, abs=0.035)
    assert first["errors"][1] > 0.25 and second["errors"][6] > 0.25


def test_swapped_q_pair_gives_bubbles():
    print("q0 and q1 swapped")

    def swap(levels):
        return [levels[1], levels[0], levels[2], levels[3]]

    result = fine_code.figures(SUPPLY, sweep(scramble=swap))
    assert result["bubbles"] == 32


def test_inverted_q_gives_large_error():
    print("every q inverted")
    result = fine_code.figures(SUPPLY, sweep(scramble=lambda levels: [SUPPLY - level for level in levels]))
    assert result["bubbles"] == 0
    assert result["transition_err_lsb"] > 2.5


def test_large_offset_is_not_removed_beyond_one_lsb():
    print("offset of 2 ns")
    result = fine_code.figures(SUPPLY, sweep(offset=2e-9))
    assert result["offset_ns"] == pytest.approx(2.0, abs=0.05)
    assert result["transition_err_lsb"] == pytest.approx((2e-9 - LSB) / LSB, abs=0.05)


def test_code_against_stop_time():
    print("one stop reads the code after its own")
    rows = sweep()
    rows[40]["levels"] = [SUPPLY * int(bit) for bit in reversed(fine_code.SEQUENCE[4])]
    result = fine_code.figures(SUPPLY, rows)
    # stop 41 sits 0.5 step past code 2, so code 4 is more than one fine LSB away
    assert result["code_err_lsb"] > 1.0
    assert result["transition_err_lsb"] == result["code_err_lsb"]


def test_unsettled_q_counts_as_bubble():
    print("q0 at mid-rail, then q1 at 30% of the supply")
    rows = sweep()
    rows[10]["levels"][0] = SUPPLY / 2
    rows[20]["levels"][1] = 0.3 * SUPPLY
    assert fine_code.figures(SUPPLY, rows)["bubbles"] == 2


def test_ideal_case_file():
    print("reading the ideal case file")
    supply, rows = fine_code.read_sweep(CASES / "fine_code_ideal.txt")
    result = fine_code.figures(supply, rows)
    assert (supply, len(rows)) == (1.08, 128)
    assert result["bubbles"] == 0
    assert result["transition_err_lsb"] < 0.01
    assert result["offset_ns"] == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("name", ["fine_code_short.txt", "fine_code_garbled.txt", "fine_code_cut.txt", "absent.txt"])
def test_bad_files_are_refused(name):
    print(f"reading {name}")
    with pytest.raises(fine_code.SweepError):
        fine_code.read_sweep(CASES / name)


def test_sweep_with_a_gap_is_refused(tmp_path):
    print("stops bunched in half the period")
    lines = (CASES / "fine_code_ideal.txt").read_text().splitlines()
    for number in range(1, 129):
        fields = lines[number].split()
        fields[3] = f"{(float(fields[3]) % PERIOD) / 2:.6E}"
        lines[number] = " ".join(fields)
    (tmp_path / "fine_code.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(fine_code.SweepError, match="gap"):
        fine_code.read_sweep(tmp_path / "fine_code.txt")


@pytest.mark.parametrize("name", [None, "fine_code_garbled.txt", "fine_code_short.txt"])
def test_script_fails_without_figures(tmp_path, name):
    print(f"running the script on {name}")
    if name:
        shutil.copy(CASES / name, tmp_path / "fine_code.txt")
    done = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "fine_code.py")],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_script_prints_figures(tmp_path):
    print("running the script on the ideal case file")
    shutil.copy(CASES / "fine_code_ideal.txt", tmp_path / "fine_code.txt")
    done = subprocess.run(
        [sys.executable, str(ROOT / "bench" / "fine_code.py")],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert done.returncode == 0
    assert "bubbles = 0" in done.stdout
    assert "transition_err_lsb = 0.0000" in done.stdout
    assert "offset_ns = 0.2000" in done.stdout


def test_simulated_sweep_with_q_from_the_wrong_side():
    print("reading an ss_hot sweep simulated with each q taken from the non-inverting side")
    supply, rows = fine_code.read_sweep(CASES / "fine_code_inverted_q.txt")
    result = fine_code.figures(supply, rows)
    assert result["bubbles"] == 0
    assert result["transition_err_lsb"] > 2.5
    assert abs(result["offset_ns"]) == pytest.approx(5.0, abs=0.2)
