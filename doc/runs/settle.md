# Settle run

Made by `python3 bench/record_runs.py settle --vin 0.30` on 2026-12-21 at commit 1b5e908, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V at tt, 2 frames after reset. adc_typ judges frame 1; frame 2 less frame 1 is -0.050 ns, within 0.1 ns.

| Frame | Stop after its counting edge (ns) |
|---|---|
| 1 | 1599.553 |
| 2 | 1599.503 |
