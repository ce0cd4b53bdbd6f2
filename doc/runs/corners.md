# Corners run

Made by `python3 bench/record_runs.py corners --vin 0.30 --jobs 3` on 2026-12-21, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V, ideal code 819.

| Corner | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 819 | 103 | 2 | 819 | +0 | 566.5 |
| ss_cold | 940 | 118 | 3 | 940 | +121 | 561.9 |
| ss_hot | 938 | 118 | 1 | 938 | +119 | 563.2 |
| ff_hot | 700 | 88 | 3 | 700 | -119 | 577.5 |
