# Delay spread read the offset between two comparators

## Symptom

The first comp_delay deck had two chains side by side, one held at 0.1 V and one at 0.35 V. It gave 0.26 ns at tt, but 1.99 ns and 6.41 ns on the two mismatch samples.

## Run

`signoff sim signoff/severn_ramp.toml comp_delay --corner tt --samples 2` showed it.

## Cause

Each chain had its own comparator, so each sample drew two different input offsets. At 195.3 mV/us every 0.2 mV of offset difference is 1 ns, and the difference of the two delays measured the offsets rather than the level dependence of one comparator.

## Fix

The deck now runs one chain twice, at 0.1 V and then at 0.35 V after alterparam and reset, so that a sample keeps its own offset in both runs. The two mismatch samples then gave 0.21 ns and 0.41 ns.
