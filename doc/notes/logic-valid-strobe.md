# Code read on the valid edge

## What was seen

After the logic was rebuilt behind clock gates, the logic testbench passed in Verilator but reported 1359 failed checks over 1289 conversions in Icarus on the same sources: every code read was the previous conversion's. The testbench read `code` in the same simulation step in which `valid` rose.

## Cause

valid and the result registers now sit behind clock gates of their own. Both gates open on the same edge of ph0, but in an event simulator the two gated clocks, and so the two register updates, land in different delta cycles, and the testbench woke on valid before the code had been written. In the first cut both were written by one process on one clock, so the race did not show. In silicon the result registers and valid change within a few hundred picoseconds of each other, in either order.

## Fix

The testbench reads the result 1 ps after valid rises, and both simulators then pass. A reader of the converter's outputs must do the same: take the code on a clock edge after valid has risen, never on valid's own edge. The converter decks already read it 2 ns after valid rises.
