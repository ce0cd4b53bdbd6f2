# Mc run

Made by `python3 bench/record_runs.py mc --vin 0.30` on 2026-12-21 at commit 926684e, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V at tt, 1.2 V, 27 C, with device mismatch.

| Sample | Code | Coarse | Fine | Code of stop time | Code error (LSB) | Power (uW) |
|---|---|---|---|---|---|---|
| seed 1 | 808 | 101 | 3 | 808 | -11 | 98.4 |
| seed 2 | 817 | 102 | 4 | 817 | -2 | 97.7 |
| seed 3 | 815 | 102 | 2 | 815 | -4 | 97.8 |
| seed 4 | 809 | 101 | 4 | 809 | -10 | 97.2 |
| seed 5 | 817 | 102 | 4 | 817 | -2 | 98.3 |
| seed 6 | 807 | 101 | 2 | 807 | -12 | 99.0 |
| seed 7 | 809 | 101 | 4 | 809 | -10 | 97.3 |
| seed 8 | 806 | 101 | 1 | 806 | -13 | 97.4 |
| seed 9 | 810 | 101 | 5 | 810 | -9 | 96.9 |
| seed 10 | 810 | 101 | 5 | 810 | -9 | 98.0 |
| seed 11 | 810 | 101 | 5 | 810 | -9 | 98.0 |
| seed 12 | 805 | 101 | 0 | 805 | -14 | 97.7 |
| seed 13 | 809 | 101 | 4 | 809 | -10 | 98.1 |
| seed 14 | 812 | 101 | 7 | 812 | -7 | 97.9 |
| seed 15 | 809 | 101 | 4 | 809 | -10 | 97.7 |
| seed 16 | 809 | 101 | 4 | 809 | -10 | 98.8 |
| seed 17 | 813 | 102 | 0 | 813 | -6 | 98.1 |
| seed 18 | 814 | 102 | 1 | 814 | -5 | 97.5 |
| seed 19 | 819 | 102 | 6 | 819 | +0 | 98.1 |
| seed 20 | 819 | 102 | 6 | 819 | +0 | 96.8 |
