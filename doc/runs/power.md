# Power run

Made by `python3 bench/record_runs.py power` on 2026-12-21 at commit 1b5e908, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Power at tt, 1.2 V, 27 C over the first frame after reset, the analog blocks on their own supply sources and the logic from OpenSTA on the routed netlist with the corrected Liberty (the kit Liberty's figure beside it).

| Input | Code | Analog (uW) | Sampler (uW) | Ramp (uW) | Comparator (uW) | Schmitt (uW) | Phase sampler (uW) | Control buffers (uW) | Logic (uW) | Logic, kit Liberty (uW) | Total (uW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.10 V | 3 | 52.13 | 0.00 | 6.25 | 42.50 | 0.18 | 3.09 | 0.11 | 41.04 | 54.98 | 93.18 |
| 0.30 V | 820 | 54.87 | 0.00 | 6.25 | 42.59 | 0.18 | 5.74 | 0.11 | 44.65 | 61.14 | 99.52 |
| 0.35 V | 1023 | 56.82 | 0.00 | 6.25 | 44.42 | 0.18 | 5.85 | 0.11 | 45.12 | 62.17 | 101.95 |
| 0.40 V | 1023 | 56.47 | 0.00 | 6.25 | 44.31 | 0.00 | 5.79 | 0.11 | 42.24 | 58.50 | 98.71 |
