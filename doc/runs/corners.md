# Corners run

Made by `python3 bench/record_runs.py corners --vin 0.30` on 2026-12-21 at commit 926684e, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V, ideal code 819.

| Corner | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| tt | 820 | 102 | 7 | 820 | +1 | 99.5 |
| ss_cold | 940 | 117 | 7 | 940 | +121 | 93.5 |
| ss_hot | 947 | 118 | 6 | 947 | +128 | 94.3 |
| ff_hot | 706 | 88 | 5 | 706 | -113 | 108.0 |
