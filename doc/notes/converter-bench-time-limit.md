# Corner run of the whole converter timed out

## Symptom

The first whole `signoff run` ended with "ngspice had not finished after 30 minutes" for adc_corners at all four corners.

## Cause

adc_corners simulates four frames (9.7 us) of the whole converter on transistors. The four clock phases put about 24 time points in every nanosecond, and each point costs about 2 ms for the 204 PSP devices, so one run needs about 32 minutes of one core, more with eight runs sharing the machine. signoff's default limit is 30 minutes a run. The first adc_typ run also took 15 minutes at reltol 1e-4 with a 20 ps step limit, which is why both whole-converter decks run at reltol 1e-3 with a 0.2 ns step limit.

## Fix

adc_typ has `minutes = 45` and finishes in about 15 minutes. adc_corners has `minutes = 90`. In the CI run of commit 948570b its four runs took between about 45 and 60 minutes each (ss_cold the longest), and the whole CI run about 80 minutes, so the corner run must become shorter before more benches are added, for example with the normal and test-mode frames in two decks run side by side, or fewer tester edges.
