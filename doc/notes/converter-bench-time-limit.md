# Corner run of the whole converter timed out

## Symptom

The first whole `signoff run` ended with "ngspice had not finished after 30 minutes" for adc_corners at all four corners.

## Cause

adc_corners simulates four frames (9.7 us) of the whole converter on transistors. The four clock phases put about 24 time points in every nanosecond, and each point costs about 2 ms for the 204 PSP devices, so one run needs about 32 minutes of one core, more with eight runs sharing the machine. signoff's default limit is 30 minutes a run. The first adc_typ run also took 15 minutes at reltol 1e-4 with a 20 ps step limit, which is why both whole-converter decks run at reltol 1e-3 with a 0.2 ns step limit.

## Fix

adc_typ was given `minutes = 45` and adc_corners `minutes = 90` at first. In the CI run of commit 948570b the four adc_corners runs took between about 45 and 60 minutes each (ss_cold the longest), and the whole CI run about 80 minutes.

Two changes have since made the whole-converter runs short enough for signoff's default of 30 minutes:

- The bench drives the four clock phases from pulse sources with 100 ps edges through 300 Ohm, in place of kit buffers with 50 ps edges.
- adc_corners runs a normal-mode deck (0.15 V and 0.30 V in frames 1 and 2, 5.0 us) and a test-mode deck (test mode requested from reset, frame 1 discarded by the logic, 16 tester edges in frame 2, 4.7 us) side by side, in place of one 9.7 us deck. The logic discards the frame after every change of test select, so the discarded frame cannot be dropped, only moved to a run of its own.

| Run | Method | Code, coarse, fine | Stop time | Wall time |
|---|---|---|---|---|
| adc_typ at tt | gear | 822, 103, 0 | 1580.562 ns | 213 s |
| adc_typ at tt | trap | 822, 103, 0 | 1580.523 ns | 200 s |
| adc_typ at ss_cold | gear | 947, 118, 5 | 1736.872 ns | 234 s |
| adc_typ at ss_cold | trap | 947, 118, 5 | 1736.982 ns | 201 s |
| adc_corners at ss_cold | trap | 18 of 18 codes equal to those of their stop times, 16 tester hits | | 322 s |

Each adc_typ row is `signoff sim signoff/severn_ramp.toml adc_typ --corner CORNER` on the first-cut sampler, with three to six ngspice processes on the machine, and the adc_corners row is `signoff sim signoff/severn_ramp.toml adc_corners --corner ss_cold` with five ngspice processes on the machine. Both adc_corners decks finished within 7 s of each other.

On the sampler with the 1 um switch (`sampler-settling.md`), the same command took 269 s at tt, 356 s at ss_cold, 313 s at ss_hot and 312 s at ff_hot, one corner at a time with four to six ngspice processes on the machine, and read every code equal to that of its stop time with 16 of 16 tester hits at each corner.

## Trapezoidal integration and xtrtol dropped

The decks first set `xtrtol=7` (ngspice lowers trtol to 1 whenever an XSPICE device is present) and `method=trap` as well, which took about 15% to 20% off with the same codes (table above). Their `.options` follow the configuration's `method=gear reltol=1e-4` in the run's deck and took effect, which ngspice's `option` listing of the assembled deck confirmed (trapezoidal, reltol 1e-3, trtol 7). On the follower-front-end comparator, `python3 bench/record_runs.py mc --vin 0.30 --jobs 7` then lost mismatch sample 16: ngspice stopped with "Timestep too small" at 1.106 us, just before the enable opens the phase sampler's gates, and the deck wrote no result. The same sample with gear ran to the end and read code 823. With gear and `xtrtol=7`, `python3 bench/record_runs.py range --jobs 3` then lost the 0.099 V input: ngspice stopped with "Timestep too small" at 3.3 ns, just after the logic's reset. Short transients of both failing decks showed that `xtrtol=7` is what breaks them:

| Deck | gear, xtrtol=7 | trap, xtrtol=7 | gear | trap | gear, reltol 1e-4, xtrtol=7 |
|---|---|---|---|---|---|
| range, 0.099 V, to 60 ns | stopped at 3.3 ns | ran | ran | not run | ran |
| mismatch sample 16, to 1.3 us | ran | stopped at 1.106 us | ran, 157 s | ran, 147 s | not run |

The whole-converter decks therefore set only `reltol=1e-3` and keep the configuration's gear, and fine_code keeps gear too. The corner, mismatch and range records were made with these settings.

## xtrtol restored in adc_corners

With the comparator's sleep the whole-converter decks ran about a fifth slower than before it (adc_typ at tt took 13.5 minutes of one core on the design machine against 11.3 minutes for 6653849, each with four to six other runs on the machine), and the CI run of the sleep work took 3329 s. adc_corners now sets `xtrtol=7` again. Both its decks at ss_cold (`signoff sim signoff/severn_ramp.toml adc_corners --corner ss_cold` before and after the change, side by side on 64ffc15) gave the same two conversions (267 and 940) and the same 16 tester codes, with stop times within 0.04 ns, in 16.4 minutes against 24.1 minutes. The range deck that stopped at 3.3 ns with `xtrtol=7` before now runs through the reset and the first frame at 0.099 V (a copy of adc_typ's run deck from `make range` on 23ccbf7, to 1.3 us). adc_typ keeps trtol at 1, because with `xtrtol=7` the phase sampler's share of the power read 5.46 uW against 5.74 uW at 0.30 V, with the same code and a stop time 0.01 ns apart, and that bench reads the power row.

fine_code was tried at reltol 3e-4 in place of the configuration's 1e-4, a quarter to two fifths faster. In mismatch sample 1 at ss_cold and ss_hot it moved no stop by more than 10 ps, but over all 40 samples sample 16 at ss_cold read a transition error of 0.073 fine LSB against 0.032 fine LSB at 1e-4, so the bench keeps 1e-4. A larger step limit (0.5 ns in place of 0.1 ns) changed neither its time nor its figures, and reltol 1e-3 or chgtol 1e-13 moved stops by 25 ps.
