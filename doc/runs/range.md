# Range run

Made by `python3 bench/record_runs.py range --jobs 3` on 2026-12-21, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

| Input | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| 0.0 V (must read 0) | 0 | 199 | 7 | 0 | +0 | 557.1 |
| 0.099 V (must read 0) | failed: adc_typ printed no code, coarse, fine, stop_code, code_error_lsb, analog_power_uw, logic_power_uw, power_uw; signoff said: ['Not a sign-off. Schematic of sampler, ramp, comparator, schmitt, phase_sampler; runs in build/runs/range_0.099/spec'] | | | | | |
| 0.351 V (must read 1023) | 1023 | 128 | 7 | 1023 | +0 | 565.3 |

Missed: 0.099 V (must read 0).
