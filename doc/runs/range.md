# Range run

Made by `python3 bench/record_runs.py range --jobs 3` on 2026-12-21, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

| Input | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| 0.0 V (must read 0) | 0 | 199 | 7 | 0 | +0 | 557.2 |
| 0.099 V (must read 0) | 0 | 0 | 3 | 0 | +0 | 564.8 |
| 0.351 V (must read 1023) | 1023 | 128 | 7 | 1023 | +0 | 565.5 |

Every input read its code.
