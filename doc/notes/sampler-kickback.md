# Hold node kickback from the comparator

## Failure

With the first full comparator (input pair of 80 um by 1 um, plus a 12 um by 1 um replica device on hold), the gain trim found code 24 at tt instead of code 16, and at ss_cold it ran out of range: code 31 left a gain error of +3.5% against the 0.5% limit.

The runs that showed it were `signoff sim signoff/severn_ramp.toml gain_trim --corner tt --at vdd=1.2 --at temp=27` and the same at ss_cold with vdd=1.08 and temp=-40. A frame of the same deck with v(hold) saved shows the held voltage rising during the ramp, by 9.1 mV at the 0.125 V stop and by 20.8 mV at the 0.325 V stop at tt.

## Cause

Before the crossing the ramp-side input carries the whole tail current, so the tail node follows the ramp. The hold-side device turns on as the ramp approaches the held voltage, and the gate charge of its channel comes off the hold capacitor. The held voltage therefore rose by about 6% of the ramp excursion, the stop came late in proportion to the input, and the span grew by 6%. That used up half of the trim range, so the ss corner with cap_cmim at wcs could no longer be trimmed.

## Fix

The comparator now ties the bulk of its hold-side input to the replica tail. With that version, tt trims at code 17 (-0.01%) and ss_cold at code 30 (-0.33% at 1.08 V and -40 C). At ff the held voltage still rises by 6.1 mV and 8.6 mV at the two stops at 27 C and by 4.6 mV and 7.6 mV at 125 C, so the span moves with temperature: ff_hot trims at code 4 (+0.22% at 27 C) and reads +0.59% at 1.32 V and 125 C, outside the limit.

The coupling scales as the hold-side gate area over the hold capacitance. With a small stand-in PMOS load (4 um by 0.5 um) the same bench gave gain errors from -0.12% to +0.22% at tt, ss_cold and ff_hot over supply and temperature, so the remaining error belongs to the hold-side input and not to the ramp.

## Sampled noise

The same comparator input raises the sampled noise on vhold at ff_hot to 52.3 uV (44.7 uV with the stand-in load), through its channel noise coupled onto vhold while tracking. A 4.0 pF hold capacitor (cap_cmim 51.6 um square) brings it to 46.7 uV in the same deck, and 3.6 pF to 49.6 uV. The sampler keeps 3.3 pF until the comparator input is settled.
