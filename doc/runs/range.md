# Range run

Made by `python3 bench/record_runs.py range --jobs 1` on 2026-12-20, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

| Input | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| 0.0 V (must read 0) | 0 | 200 | 7 | 0 | +0 | 547.0 |
| 0.099 V (must read 0) | 0 | 255 | 5 | 0 | +0 | 558.8 |
| 0.351 V (must read 1023) | 1023 | 128 | 7 | 1023 | +0 | 541.2 |

Every input read its code.
