# Sink bias did not follow the tail current

## Symptom

With diode loads and fixed current sinks from the bias mirror, the delay spread with ideal inputs was 1.25 ns at tt and 3.4 ns at ss_cold.

## Run

The same scratch transients showed it, and operating points with both inputs at 0.1 V and at 0.35 V gave the tail and diode currents.

## Cause

At 0.35 V, 1.08 V and -40 C the tail has about 0.29 V across it, and its current fell by 2.2% compared with 0.1 V. The sinks took a fixed 6 uA, so the whole change landed in the 1 uA diodes, which moved by 14%. The first-stage gain moved with the diode current, and the delay with it.

## Fix

The sink bias now comes from a replica half: a 1 uA copy of the tail and an input device on hold, both at the current density of the main pair, feed the NMOS diode that biases the sinks. The sinks then follow the tail current, and the diode current changed by 2.3% instead of 14%. The spread fell to 0.23 ns (tt) and 0.60 ns (ss_cold), and to 0.42 ns at ss_cold once the tail and bias mirror moved to L = 4u.
