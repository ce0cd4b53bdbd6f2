# Default offset after the comparator change

## Symptom

With the follower-front-end comparator, `signoff sim signoff/severn_ramp.toml adc_typ --corner tt` read code 832 at 0.30 V, 13 LSB above the ideal 819, against the 4 LSB of convert_typ.

## Cause

The default offset code (442) was set for the first comparator, whose comparator and Schmitt delay was about 56 ns at tt. The new comparator's delay is about 83 ns, because its output integration cap narrows the noise band, and the stop of every input came about 27 ns, or 13 LSB to 14 LSB, later.

## Fix

The default offset code is now 455. `VIN=0.10 signoff sim signoff/severn_ramp.toml adc_typ --corner tt` read a stop 569.19 ns after the counting edge, which is 455.4 fine steps, so code 0 sits at 0.1 V. The offset field D (the top six bits) is 56, which leaves 610 ns of tracking. The value stands in bench/converter_events.py, bench/gain_trim.py and bench/converter_fixture.inc, and a test checks that the three agree.

## Drawn core

With the comparator, the Schmitt trigger and the phase sampler simulated from their extracted netlists (the comparator's fingers merged), the comparator and Schmitt delay grew by about 10 ns at tt, and code 0 moved off 0.1 V again. `VIN=0.10 signoff sim signoff/severn_ramp.toml adc_typ --corner tt` read a stop 573.27 ns after the counting edge, which is 458.6 fine steps, so the default offset code is now 459 (D = 57, 600 ns of tracking). At 0.30 V the stop came 1596.5 ns after the counting edge (1277.2 fine steps), and adc_typ in the CI run of b44430a read code 818 with offset 459, 1 LSB under the ideal 819, because the span from 0.1 V to 0.30 V is 818.6 fine steps at the default gain code.
