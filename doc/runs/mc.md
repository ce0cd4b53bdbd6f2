# Mc run

Made by `python3 bench/record_runs.py mc --vin 0.30 --jobs 5` on 2026-12-21, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V at tt, 1.2 V, 27 C, with device mismatch.

| Sample | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| seed 1 | 817 | 103 | 0 | 817 | -2 | 564.6 |
| seed 2 | 822 | 103 | 5 | 822 | +3 | 565.8 |
| seed 3 | 816 | 102 | 7 | 816 | -3 | 569.2 |
| seed 4 | 813 | 102 | 4 | 813 | -6 | 567.9 |
| seed 5 | 820 | 103 | 3 | 820 | +1 | 565.7 |
| seed 6 | 818 | 103 | 1 | 818 | -1 | 565.8 |
| seed 7 | 820 | 103 | 3 | 820 | +1 | 566.7 |
| seed 8 | 821 | 103 | 4 | 821 | +2 | 565.3 |
| seed 9 | 817 | 103 | 0 | 817 | -2 | 564.1 |
| seed 10 | 821 | 103 | 4 | 821 | +2 | 567.9 |
| seed 11 | 821 | 103 | 4 | 821 | +2 | 567.3 |
| seed 12 | 817 | 103 | 0 | 817 | -2 | 564.5 |
| seed 13 | 825 | 104 | 0 | 825 | +6 | 565.5 |
| seed 14 | 817 | 103 | 0 | 817 | -2 | 566.0 |
| seed 15 | 828 | 104 | 3 | 828 | +9 | 566.2 |
| seed 16 | 823 | 103 | 6 | 823 | +4 | 567.2 |
| seed 17 | 815 | 102 | 6 | 815 | -4 | 566.4 |
| seed 18 | 816 | 102 | 7 | 816 | -3 | 567.6 |
| seed 19 | 817 | 103 | 0 | 817 | -2 | 565.7 |
| seed 20 | 823 | 103 | 6 | 823 | +4 | 568.2 |
