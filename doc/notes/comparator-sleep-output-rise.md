# Out rose while the comparator woke

## Symptom

With every part of the comparator woken at once, out rose to 168 mV within 60 ns of the wake although the ramp was below the held level (tt, 0.1 V).

## Run

The scratch testbench of the ibias dip note.

## Cause

While asleep, la and lb fall to vss. At the wake the folding nodes fa and fb need about 60 ns to climb to the folding cascodes' turn-on, and until then la and lb stay equal, so the output pair splits its tail and the pull-up copy of nb drives out up against the pull-down copy of na. lb stood above la only about 80 ns after the wake.

## Fix

The output tail, the pull-up switch and the clamp on out take a delayed sleep line, sleepo. While asleep a node, ready, is held at vss. At the wake it charges from vdd through 725 kOhm of rhigh (0.5u x 224u) into 198 fF of cap_cmim, and an inverter releases the output stage when ready passes half the supply, about 110 ns after the folding stage at tt and 56 ns at ff_hot. sleepo rises with sleep itself. The cut drain of the pull-up is also held at vss while asleep, because the leakage of xm8b charged it, and it lifted out by 22 mV when it joined out at the release.

A first delay line, a slow inverter with a 0.15u x 40u NMOS pull-down into 96 fF, released the output stage 140 ns after the wake at tt, 150 ns at ss_cold and ff_hot and about 300 ns at ss_hot. At ss_hot and ff_hot the output stage then slept through the crossing of a 0.1 V input woken at slot D - 25, and at ss_hot a 0 V input raised stop 70 ns after en. The resistor and the capacitor share the corners of the ramp capacitor, so the delay is shortest at ff_hot, where the ramp is fastest.
