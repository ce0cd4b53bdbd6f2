# Corner run of the whole converter timed out

## Symptom

The first whole `signoff run` ended with "ngspice had not finished after 30 minutes" for adc_corners at all four corners.

## Cause

adc_corners simulates four frames (9.7 us) of the whole converter on transistors. The four clock phases put about 24 time points in every nanosecond, and each point costs about 2 ms for the 204 PSP devices, so one run needs about 32 minutes of one core, more with eight runs sharing the machine. signoff's default limit is 30 minutes a run. The first adc_typ run also took 15 minutes at reltol 1e-4 with a 20 ps step limit, which is why both whole-converter decks run at reltol 1e-3 with a 0.2 ns step limit.

## Fix

The adc_corners bench has `minutes = 90` and adc_typ `minutes = 45`. A shorter corner run, for example with the normal and test-mode frames in two decks run side by side, is left for later.
