# Power-up run converted from the logic's unreset state

## Symptom

The first two-frame trial of the power-up bench (`FRAMES=2 signoff sim bench/power_up.toml power_up --corner tt`, before 2dac870) had no ramp start at 0.655 us. The first one came at 2.555 us, with the stop already high. The deck's second `valid` measure then fell outside the run ("measure valid_rise when(WHEN): out of interval"), and the bench exited 1.

## Cause

reset_n was held low from time 0. The logic's model resets on a falling edge of reset_n (`always_ff @(... or negedge reset_n)`), and a line that is low from the start has no edge, so the model never reset. It ran from its power-up state, and its frames did not start where the deck expected them. On silicon the reset acts on its level, so this was a fault of the bench alone.

## Fix

reset_n starts high and falls at 20 ps, as in the converter fixture, and is then held low until 103.05 ns. The trial run again on the same tree put the first ramp start at 0.655 us and the second at 3.155 us. `tests/test_power_up.py` checks the reset source of the deck.
