# Noise just over the limit at ff_hot

## Symptom

comp_noise gave 100.08 uV at ff_hot (limit 100 uV), with 67.5 uV at tt, 81.8 uV at ss_hot and 51.5 uV at ss_cold.

## Run

`signoff sim signoff/severn_ramp.toml comp_noise --corner ff_hot` showed it.

## Cause

The 4u x 1u load diodes held n1 and n2 at 0.14 V at ff_hot, so the current sinks ran in triode (gds 14 uS against 2 uS at tt). That lowered the first-stage gain to about 3 and raised the noise of the sinks and the second stage referred to the input. The white floor was 26 nV/rtHz over 13.4 MHz.

## Fix

The load diodes and the second-stage devices went to L = 2u (same widths, so the current ratio holds), which lifts n1 and n2 by about 60 mV. comp_noise then gave 86.9 uV at ff_hot, 75.9 uV at ss_hot, 61.0 uV at tt and 46.4 uV at ss_cold, and the delay rose by about 5 ns. The smaller input pair that followed (see comparator-hold-kick.md) brought ff_hot back up to 91.8 uV.
