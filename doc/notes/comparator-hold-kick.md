# Input pair moved the held level

## Symptom

In comp_delay with the sampler and the ramp block, the held level rose while the ramp ran. With the pair wells on the tail node, an ideal ramp moved a 3.3 pF hold by 9.2 mV at 0.1 V and 21.9 mV at 0.35 V before the crossing (tt). Taken from the level held before the ramp starts, the 12.7 mV difference is 65 ns of apparent delay spread.

## Run

`signoff sim signoff/severn_ramp.toml comp_delay --corner tt` showed it, with hold_kick_low_mv and hold_kick_high_mv; a scratch transient with the hold capacitor fed through 100 Mohm and an ideal ramp separated the well coupling.

## Cause

Before the crossing the tail follows the ramp, and the wells of the input devices followed it. The gate-to-well capacitance of the 80u x 1u hold-side device then pulled the hold node up by a fraction of the tail travel, and the travel is the held level itself.

## Fix

Both wells now sit on the replica source (rtail), which follows hold and equals the tail at balance. Putting only the hold-side well there moved the balance by the body effect and gave a spread of -8.5 ns at ff_hot, so both wells go there. With the ideal ramp the shift became 6.2 mV at 0.1 V and 7.0 mV at 0.35 V.

## Input devices shrunk

With the wells fixed, comp_delay at tt still showed 4.7 mV at 0.1 V and 7.5 mV at 0.35 V with 80u x 1u input devices. Most of it builds up in the last 150 mV before the crossing, as the hold-side device turns on and its channel charge comes off the hold capacitor, and a 0.1 V input starts with that device already partly on. The channel charge at a given current grows with L squared and the overlap charge with W, so the pair went to 40u x 0.5u (20 fingers of 2u) and the replica device to 6u x 0.5u at the same density. The shift fell to 1.8 mV and 3.0 mV at tt, and the noise estimate at ff_hot rose from 86.9 uV to 91.8 uV.

## Still open

The remaining difference, 1.2 mV at tt, 0.9 mV at ss_cold, 1.2 mV at ss_hot and 1.6 mV at ff_hot (comp_delay), is about 5 LSB and acts as a gain error with some bow that the gain trim has to absorb. Its change with temperature at the ff corner is what the gain_error row sees. comp_delay now takes the crossing at the level held before the ramp starts, as the converter sees it, so the shift is part of the delay, and delay_diff_ns reads 5.7 ns to 7.7 ns against the specification's 1.25 ns. The shift is still printed apart as hold_kick_low_mv and hold_kick_high_mv. The attempts to remove it are recorded in comparator-kick-attempts.md.
