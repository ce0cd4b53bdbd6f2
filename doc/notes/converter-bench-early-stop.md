# Range bench failed at 0 V

## Symptom

`python3 bench/record_runs.py range` gave no figures for 0 V. The logic had read code 0, but adc_typ stopped with "stop at 2.9263e-07 s has no ramp start before it".

## Cause

At 0 V the comparator trips while the ramp is still in reset, so the stop rises before the clock edge that starts the ramp. The event matching looked for a ramp start before the stop and found none.

## Fix

A result is now paired with the last ramp start before its valid strobe, and a stop that was already high at that ramp start is expected to read 0, as the logic does. The range run was made again with the fix.
