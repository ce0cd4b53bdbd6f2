# Sampler settling in the shortest track

## Failure

With the first transmission gate (NMOS 0.5 um, PMOS 0.3 um), the held level after a rising full-scale step fell 0.62 LSB short of its settled value at ss_cold, against the 0.5 LSB of the sampler_settle row. The other corners met the row: 0.24 LSB at ss_hot, 0.007 LSB at tt and 0.005 LSB at ff_hot. The falling step stayed within 0.01 LSB everywhere.

The figures come from `signoff sim signoff/severn_ramp.toml sampler_settle --corner ss_cold` (and the other corners). The bench holds one end of the range, moves the input to the other end through 10 kOhm, tracks for 540 ns through the kit buffer with the comparator and the ramp block as the load, and compares the held level with that after 4 us of tracking.

## Cause

Track is high from slot D+133 to the end of the 250-slot frame (`logic/frame_sequencer.sv`), which is 117 - D slots of 10 ns. The offset field D has 6 bits, so the shortest track is 54 slots, or 540 ns, at D = 63. Settling a 0.25 V step to within 0.5 LSB (122 uV) takes 7.6 time constants, so the time constant must stay under 71 ns. With the hold capacitor at wcs (3.63 pF) the source and the switch together must stay under about 19 kOhm.

The 0.5 um NMOS has 11.7 kOhm at 0.35 V at ss_cold (`signoff sim signoff/severn_ramp.toml sampler_switch --corner ss_cold`), which makes about 21.7 kOhm with the source. The PMOS is off near 0.35 V at 1.08 V and -40 C, so it does not help where the rising step ends.

## Fix

The NMOS is now 1 um wide, with 4.9 kOhm at 0.35 V at ss_cold and 14.9 kOhm in the loop. The PMOS stays at 0.3 um, because its drain junction sets the hold leakage.

| Corner | Settling error (LSB) | kT/C noise (uV) | Hold leakage, vin = vhold (pA) |
|---|---|---|---|
| tt | 0.002 | 38.0 | 0.21 |
| ss_cold | 0.036 | 31.9 | 0.02 |
| ss_hot | 0.020 | 41.8 | 25.4 |
| ff_hot | 0.005 | 46.3 | 39.0 |

The settling and noise figures are from `signoff sim signoff/severn_ramp.toml sampler_settle sampler_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1`, and the leakage from `signoff sim signoff/severn_ramp.toml sampler_switch --corner tt,ss_cold,ss_hot,ff_hot -j 1`. The leakage with vin equal to vhold is unchanged from the first gate (39.0 pA at 0.1 V at ff_hot against the limit of 70 pA), because most of it is the PMOS drain junction (`sampler-leakage.md`).

The wider gate injects more channel charge when track falls. The held level now lies 0.37 mV to 0.47 mV below the input at ff_hot (0.04 mV to 0.07 mV with the first gate), which is a pedestal that the offset trim takes. Its change over the range, 0.1 mV, moves the gain by 0.04% of full scale, inside what the gain trim corrects.

Note that the channel leakage when the input moves away from the held level grows with the width. See the open item in `sampler-leakage.md`.
