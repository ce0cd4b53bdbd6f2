# Tail current short by 40% (single wide finger)

## Symptom

A tail drawn as one 24u finger against a 4u bias diode gave 7.5 uA instead of 12 uA at tt, so the diodes of the first stage were nearly starved and the gain collapsed.

## Run

An operating point of the comparator at tt with both inputs at 0.1 V showed it.

## Cause

At the same bias the kit's model gave one 24u finger only 3.7 times the current of one 4u finger, not 6 times, so a ratio set by one wide finger against one narrow finger is not the width ratio.

## Fix

Every mirror in the comparator is drawn with equal fingers (4u for the PMOS bias devices, 2u for the NMOS sinks) and ratios set by the finger count. The tail then gave 14.2 uA for a nominal 14 uA.
