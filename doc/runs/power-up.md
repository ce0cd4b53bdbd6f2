# Power-up run

Made by `python3 bench/record_runs.py power-up --vin 0.30` on 2026-12-22 at commit 2dac870, with the transistor-level analog blocks and the co-simulated logic. This file is written by bench/record_runs.py.

Input 0.3 V through 10 kOhm. The supply rises from 0 V to the corner's supply in 20 ns with no initial condition (the transient starts with every node at 0 V), the ideal 2 uA reference sink of every bench rises with it, the clock phases run from the start, and reset_n is held low from 20 ps (its falling edge resets the logic's model) until 103.05 ns, so the first frame starts 0.655 us after the supply and the frames follow 2.5 us apart. The last frame stands for the settled stop. A frame is valid when its stop and every later one lie within 0.1 ns of the last frame's, the bar of make settle.

## tt

- frame 1: start 0.655 us, code 901, code of stop 901, stop 1701.103 ns, +101.560 ns (+81.25 LSB) from the last frame's
- frame 2: start 3.155 us, code 824, code of stop 824, stop 1603.973 ns, +4.430 ns (+3.54 LSB) from the last frame's
- frame 3: start 5.655 us, code 820, code of stop 820, stop 1599.793 ns, +0.250 ns (+0.20 LSB) from the last frame's
- frame 4: start 8.155 us, code 820, code of stop 820, stop 1599.513 ns, -0.030 ns (-0.02 LSB) from the last frame's
- frame 5: start 10.655 us, code 820, code of stop 820, stop 1599.543 ns, +0.000 ns (+0.00 LSB) from the last frame's
- frame 6: start 13.155 us, code 820, code of stop 820, stop 1599.443 ns, -0.100 ns (-0.08 LSB) from the last frame's
- frame 7: start 15.655 us, code 820, code of stop 820, stop 1599.543 ns, +0.000 ns (+0.00 LSB) from the last frame's
- last frame less the one before: +0.100 ns
- first valid frame: 4, starting 8.155 us after the supply

## ss_cold

- frame 1: start 0.655 us, code 1023, code of stop 1023, stop 1861.492 ns, +112.150 ns (+89.72 LSB) from the last frame's
- frame 2: start 3.155 us, code 942, code of stop 942, stop 1752.202 ns, +2.860 ns (+2.29 LSB) from the last frame's
- frame 3: start 5.655 us, code 940, code of stop 940, stop 1749.522 ns, +0.180 ns (+0.14 LSB) from the last frame's
- frame 4: start 8.155 us, code 940, code of stop 940, stop 1749.372 ns, +0.030 ns (+0.02 LSB) from the last frame's
- frame 5: start 10.655 us, code 940, code of stop 940, stop 1749.342 ns, -0.000 ns (-0.00 LSB) from the last frame's
- frame 6: start 13.155 us, code 940, code of stop 940, stop 1749.342 ns, +0.000 ns (+0.00 LSB) from the last frame's
- frame 7: start 15.655 us, code 940, code of stop 940, stop 1749.342 ns, +0.000 ns (+0.00 LSB) from the last frame's
- last frame less the one before: +0.000 ns
- first valid frame: 4, starting 8.155 us after the supply

## ff_hot

- frame 1: start 0.655 us, code 789, code of stop 789, stop 1561.184 ns, +104.540 ns (+83.63 LSB) from the last frame's
- frame 2: start 3.155 us, code 711, code of stop 711, stop 1463.114 ns, +6.470 ns (+5.18 LSB) from the last frame's
- frame 3: start 5.655 us, code 706, code of stop 706, stop 1457.254 ns, +0.610 ns (+0.49 LSB) from the last frame's
- frame 4: start 8.155 us, code 706, code of stop 706, stop 1456.714 ns, +0.070 ns (+0.06 LSB) from the last frame's
- frame 5: start 10.655 us, code 706, code of stop 706, stop 1456.644 ns, -0.000 ns (-0.00 LSB) from the last frame's
- frame 6: start 13.155 us, code 706, code of stop 706, stop 1456.644 ns, -0.000 ns (-0.00 LSB) from the last frame's
- frame 7: start 15.655 us, code 706, code of stop 706, stop 1456.644 ns, +0.000 ns (+0.00 LSB) from the last frame's
- last frame less the one before: +0.000 ns
- first valid frame: 4, starting 8.155 us after the supply

Every frame that starts 8.155 us or more after the supply was valid at every corner run; the frames are 2.5 us apart, so an earlier frame start was not tried.
