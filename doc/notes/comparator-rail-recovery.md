# Comparator delay followed the input level (mirror load)

## Symptom

The first comparator had a PMOS pair with an NMOS current-mirror load and an NMOS common-source second stage. With an ideal ramp at 195.3 mV/us, the comparator and Schmitt delay was 36.7 ns at a 0.1 V hold and 34.0 ns at 0.35 V (tt), a spread of -2.8 ns. A resized version still gave -2.3 ns at tt and -4.0 ns at ss_cold.

## Run

Scratch transients of the comparator and Schmitt on an ideal ramp at tt, ss_cold, ss_hot and ff_hot showed it, with two instances held at 0.1 V and 0.35 V.

## Cause

Before each crossing the ramp side of the pair carries the whole tail current, and the mirror output rises until the input device leaves saturation. That level is the tail voltage, which follows the input level, so the mirror output started 0.12 V higher at 0.35 V than at 0.1 V and took a different time to come back. A fixed second-stage current against a tail current that moves with the input level also shifted the trip point by 0.4 mV (2 ns) between the two levels.

## Fix

The first stage now has diode loads with NMOS current sinks in parallel, so the side that takes the whole tail is clamped by its diode at a level set by the diode alone. The second stage is a pseudo-differential pair with a PMOS mirror and no tail, so its currents balance at n1 = n2 whatever the common level. The spread at the same corners fell to 0.15 ns (tt) and 0.42 ns (ss_cold) with ideal inputs.
