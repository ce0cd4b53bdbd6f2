# Output stage remembered the wake for microseconds

## Symptom

With the folding sources floated while asleep and the comparator woken 200 slots ahead of en, every bias line was within 0.2 mV of its settled level at the 0.1 V crossing, yet the delay was still 1.2 ns shorter than with the comparator awake throughout (tt).

## Run

The scratch testbench of the ibias dip note, with the wake moved from slot D - 25 to slot D - 200.

## Cause

Before the crossing the ramp side of the output pair is off, so nb and pg sit where the leakage of the off devices puts them. While the folding stage wakes, la and lb both start at vss and the output pair splits its tail, which charges nb. nb then discharges through its diode at picoamperes, which takes microseconds: 2 us after the wake it still stood 32 mV above its settled level, with pg 43 mV below. The pull-up then started its next turn-on closer to its threshold.

## Fix

A PMOS of 0.15u x 40u on ibias feeds about 11 nA into each of na and nb, so that the off side of the output stage sits on a level set by that current and returns to it within about 35 ns. The two bleeds are equal, so their copies cancel at out. The delay at 0.1 V with the comparator awake throughout fell from 91.2 ns to 86.5 ns at tt, and the error 100 slots after the wake fell from -2.0 ns to -0.14 ns in the same testbench.
