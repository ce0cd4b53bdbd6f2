# Ramp mirror gate leakage

## Failure

In the first ramp every trim step had its own mirror finger of 0.15 um by 80 um, so that a single step of 15.4 nA ran at gm/ID 5. The reference diode had 130 such fingers, the base leg 114 and the whole mirror about 300, some 3600 um2 of thin gate oxide. At code 16 the ramp current fell by 0.62% from 27 C to 125 C at ff, and by 0.28% at tt, against a budget of 0.05% for the mirror.

The run that showed it was an operating point of the ramp block with vramp held at 0.2 V, at every process, at -40 C, 27 C and 125 C and at 1.08 V, 1.2 V and 1.32 V.

## Cause

The gate tunnelling current of all mirror gates flows into the diode node and is taken from the 2 uA that the reference sinks. The diode then carries about 23 nA less at ff and 125 C, and that current doubles from 27 C to 125 C.

## Fix

A mirror finger now carries four steps (0.15 um by 22 um at 62.5 nA, still gm/ID 5). Legs 2 to 4 use one, two and four fingers. Legs 0 and 1 and one step of the base share a single finger whose current is split four ways by equal cascodes of 0.15 um by 4 um, long for matching. The reference diode has 32 fingers and the outputs 129 steps at code 16, so the ramp runs at 2.015 uA. The gate area is 1/16 of the first design, and the current at code 16 now stays within 0.03% of its 27 C value at tt and ss over supply and temperature, and within 0.09% at ff, where the reset leakage is most of it.

Fingers of 0.3 um by 44 um match better (see below) but have four times the gate area, and code 16 then moved by -0.28% from 27 C to 125 C at ff. A mix of 0.15 um diode fingers and 0.3 um leg fingers drifted by 0.8% between -40 C and 125 C, because the two sizes have different temperature behaviour. Both were dropped.

## Open: step size under mismatch

The kit's mismatch model draws a width error of 4 nm for each instance, which is 2.7% for a single 0.15 um finger. In eight mismatch samples at tt, the step from code 15 to code 16 ranged from 0.85 to 1.43 nominal steps, and single bits were off by up to 7%. The search measures the step it uses, so this widens the trim residual in a mismatch sample but does not break the search. The gain_error row is run without mismatch.
