# Range bench failed at 0 V

## Symptom

`python3 bench/record_runs.py range` gave no figures for 0 V. The logic had read code 0, but adc_typ stopped with "stop at 2.9263e-07 s has no ramp start before it".

## Cause

At 0 V the comparator trips while the ramp is still in reset, so the stop rises before the clock edge that starts the ramp. The event matching looked for a ramp start before the stop and found none.

## Fix

A result is now paired with the last ramp start before its valid strobe, and a stop that was already high at that ramp start is expected to read 0, as the logic does. The range run was made again with the fix.

## Stop high from the start

With the follower-front-end comparator, `python3 bench/record_runs.py range --jobs 3` failed again at 0 V, this time with "measure stop_rise when(WHEN): out of interval". The ramp's reset level (a few mV, set by the 2 uA through the reset switch) already lies above a 0 V hold, so the comparator output and the stop are high from the operating point on and never rise. The first comparator happened to start low and rise during the reset. bench/adc_typ.sp now writes a stop at time 0 when the stop is high at the start of the transient, and the event matching then expects code 0, as before.
