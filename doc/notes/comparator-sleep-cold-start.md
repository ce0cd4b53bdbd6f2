# Delay after the first wake, 27 ns long

## Symptom

comp_delay with the comparator asleep from the start of the run gave 113.7 ns at 0.1 V against 86.5 ns with the comparator awake throughout (tt), with ibias 32.6 mV above its settled level at the crossing.

## Run

`signoff sim signoff/severn_ramp.toml comp_delay --corner tt --schematic` on a copy of a8db75e whose sleep source started high.

## Cause

The folding sources are cut at both ends while asleep, so that their channels keep the charge they had while conducting. A comparator that starts asleep has never conducted: the operating point leaves the floating channels wherever the leakage balances, and the first wake draws the whole charge of a saturated channel from ibias, as a comparator cut at its drains alone would.

## Fix

Every bench that drives the sleep pin now starts the comparator awake and puts it to sleep 20 ns into the run, as after the decision of a previous frame. In the converter the first frame after reset is discarded, because valid stays low until a whole frame has run. Its decision is the first that puts the comparator to sleep with charged channels, so the first wake that counts is a warm one.
