# Range run

Made by `python3 bench/record_runs.py range` on 2026-12-21 at commit 1b5e908, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

| Input | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| 0.0 V (must read 0) | 0 | 254 | 7 | 0 | +0 | 94.0 |
| 0.099 V (must read 0) | 0 | 0 | 2 | 0 | +0 | 93.3 |
| 0.351 V (must read 1023) | 1023 | 128 | 7 | 1023 | +0 | 101.9 |

Every input read its code.
