# Comparator sleep

The comparator has a sleep input. While sleep is high the folded second stage and the output stage carry no current, and out is held low, the level that means the ramp is below the held input. The followers and every bias line (the ibias diode, nbias, cbias, pcas and kbias) stay awake, so the hold-side follower keeps its current and every terminal voltage. The logic drives sleep through a kit buffer. It is meant to wake the comparator at the start of slot D - 25 and to put it to sleep at the decision or at slot D + 131.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core rail |
| hold | input | held input, gate of the hold-side follower |
| ramp | input | ramp, gate of the ramp-side follower |
| ibias | input | 2 uA from the ramp block into the bias diode |
| sleep | input | high: asleep, out low |
| out | output | rises when ramp passes hold |

## Design

Each folding source (32u x 12u) and the output tail (4u x 12u) is cut at both its source and its drain, so that its channel floats with the charge it had while it conducted. Cutting the drains alone made the channels fill to Vds = 0 and draw 0.9 pC from ibias at every wake, which the 2 uA diode took a microsecond to replace (see Wake-up dip of ibias). The tail, the sinks and the folding cascodes are not switched. They lose their current with the folding sources, and their drains fall to vss.

The output stage wakes about 110 ns after the folding stage at tt, because la and lb both start from vss and the output pair would otherwise split its tail towards the pull-up (see Out rose while the comparator woke). Its delay is an RC of rhigh and cap_cmim, so it follows the corner of the ramp capacitor. The comparator must have been awake once before its first sleep, because floating channels that never conducted hold no useful charge (see Delay after the first wake). Two bleeds of about 11 nA into na and nb hold the off side of the output stage on a defined level, which the wake would otherwise leave charged for microseconds (see Output stage remembered the wake for microseconds).

| Device | Size | Gate | Reason |
|---|---|---|---|
| xmqsa, xmqsb, folding source switches at the source | 32u x 0.13u, 8 fingers | sleep | 1 mV drop at 8 uA at ss_cold |
| xmqda, xmqdb, folding source switches at the drain | 8u x 0.13u, 2 fingers | sleep | 0.1 V of the folding sources' 0.24 V at ss_cold must stay |
| xmqso, xmqdo, output tail switches | 4u x 0.13u, 1u x 0.13u | sleepo | 1 uA |
| xmqup, pull-up switch in the drain of xm8b | 1u x 0.13u | sleepo | cuts the only path from vdd to out |
| xmqur, reset of the cut pull-up drain | 0.15u x 0.13u | sleepo | keeps the leakage of xm8b off out at the release |
| xmqlo, clamp on out | 0.3u x 0.13u | sleepo | holds out at vss while asleep |
| xmbna, xmbnb, bleeds | 0.15u x 40u on ibias | | about 11 nA each |
| xmrp, xmrn, delay switch and reset | 0.3u x 0.13u | sleep | ready charges only while awake, and no current flows while asleep |
| xrdelay, xcdelay | rhigh 0.5u x 224u (725 kOhm), cap_cmim 11.5u x 11.5u (198 fF) | | 0.69 RC is about 100 ns |
| xmi3, inverter | 0.3u and 0.15u x 0.13u | ready | sleepo, the output stage's sleep |

The inverter and the delay run from the block's own vdd and vss. Nothing else was resized. The figures in this note were taken on the schematic with estimated wire loads: each net took the coupling that the extraction of the floorplan without the sleep devices (`signoff extract layout/magic.toml comparator` on 6653849) gave it, summed to ground, so the schematic's delay was 1 ns to 3 ns longer than the extracted one's. The block has since been drawn with its sleep devices and the estimates removed (doc/notes/comparator-layout.md).

## Results

The figures come from `signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3` on cb29481 (11 min of wall time). comp_delay runs the sampler, the ramp block, the comparator, the Schmitt trigger and the phase sampler through one instance. The comparator starts awake, sleeps 20 ns into the run as after the decision of a previous frame, and wakes at slot D - 25 with D = 57. Before waking it has therefore slept 0.79 us, against 0.94 us to 2.2 us in a frame. The idle currents are the mean current of the comparator's own supply from 0.6 us to 0.8 us (ramp running, below hold), asleep in the 0.1 V run and awake in the run that keeps it awake throughout. They include the 2 uA of the bias diode.

| Corner | Idle awake (uA) | Idle asleep (uA) | Delay at 0.1 V awake throughout (ns) | Delay at 0.1 V after waking (ns) | Error (ns) | ibias at the crossing (mV) | Held-level shift, 0.35 V less 0.1 V (mV) | Lead of stop ahead of en at 0 V (ns) | Peak of out before the crossing (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 36.87 | 19.47 | 86.49 | 87.57 | +1.08 | -1.44 | -0.013 | 90.3 | 33.5 |
| ss_cold | 35.52 | 18.77 | 91.59 | 96.67 | +5.08 | -1.47 | -0.010 | -14.1 | 7.2 |
| ss_hot | 36.15 | 19.03 | 103.42 | 113.18 | +9.77 | -1.40 | -0.001 | 63.5 | 51.7 |
| ff_hot | 37.94 | 19.17 | 93.16 | 101.33 | +8.17 | -5.24 | -0.058 | 153.8 | 67.0 |

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns | hold_kick_low_mv | hold_kick_high_mv |
|---|---|---|---|---|---|
| tt | 87.57 | 86.70 | -0.87 | 0.037 | 0.023 |
| ss_cold | 96.67 | 91.81 | -4.86 | 0.028 | 0.018 |
| ss_hot | 113.18 | 104.08 | -9.11 | 0.041 | 0.041 |
| ff_hot | 101.33 | 94.30 | -7.03 | 0.227 | 0.169 |

The sleep halves the comparator's current, 19 uA asleep against 36 uA to 38 uA awake, as planned. The held level is undisturbed: its shift from the ramp start to the decision differs between 0.1 V and 0.35 V by 0.058 mV at most (row sleep_hold_shift, limit 0.2 mV). ibias at the crossing sits 1.4 mV to 5.2 mV below its settled level.

The wake at slot D - 25 does not work. The delay after waking is 1.1 ns to 9.8 ns longer than the settled delay (row sleep_wake_delay, limit 0.1 ns), so delay_spread reads -0.87 ns at tt and -4.9 ns to -9.1 ns at the other corners (limit 1.25 ns), and at ss_cold a 0 V input raises stop 14 ns after en (row sleep_zero_stop, at least one period of ph0). Out rises by up to 67 mV between the wake and the crossing, far from the Schmitt trigger's threshold but not nil. At tt the error comes from the bias lines, which have not returned to their settled levels. At the other corners the output stage is also released late: the rhigh delay is longest at ss_cold, and at ss_hot and ff_hot a 0.1 V input crosses only 134 ns to 225 ns after the wake.

## Wake-up time

The wake-up time is the time from sleep falling until the comparator decides a 0.1 V input with its settled delay within 0.1 ns. On this design it is longer than the 25 slots that the logic gives it at every corner.

The table gives the delay at 0.1 V after waking less the settled delay, and delay_diff_ns, for three wake slots. The D - 25 figures are those of the results above. The other two come from copies of bench/comp_delay.sp at cb29481 with wake_lead changed and the whole run moved 1.5 us later (track falls at 1.9 us and rst at 2.0 us), so that the comparator can wake before the ramp starts, run with `signoff sim CONFIG comp_delay --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3` through a configuration that holds the locked limits and the copy alone. The comparator then sleeps 1.37 us (D - 117) and 1.94 us (D - 60) before waking. D - 117 is slot D + 133 of the frame before, where tracking starts, and D - 60 falls 30 ns before track falls.

| Corner | Error at D - 25 (ns) | Error at D - 60 (ns) | Error at D - 117 (ns) | delay_diff_ns at D - 25 | at D - 60 | at D - 117 | ibias at the crossing, D - 117 (mV) |
|---|---|---|---|---|---|---|---|
| tt | +1.08 | -0.92 | -0.17 | -0.87 | -1.23 | 0.26 | -0.68 |
| ss_cold | +5.08 | -0.83 | -0.24 | -4.86 | -1.00 | 0.37 | -0.57 |
| ss_hot | +9.77 | -0.56 | -0.08 | -9.11 | -1.57 | 0.52 | -0.82 |
| ff_hot | +8.17 | -1.93 | -0.98 | -7.03 | -0.54 | 0.81 | -4.62 |

Woken at D - 60, the comparator disturbs the hold node while it is being sampled: the held level then moves by 0.17 mV to 0.50 mV between the ramp start and the decision, the shift difference reaches -0.33 mV at ff_hot (limit 0.2 mV), and ibias at ff_hot, asleep for longer, still sits 11.3 mV low at the crossing. Woken 117 slots ahead, the comparator meets delay_spread at every corner (0.26 ns to 0.81 ns, against 0.21 ns to 0.78 ns on the schematic of 6653849 without the sleep and without wire loads), and the held-level shift difference stays under 0.08 mV. The 0.1 ns of sleep_wake_delay is met only at ss_hot. In the scratch testbench of the attempts below, version 6, which differs from the design only in its output stage's release, stayed near -0.15 ns at tt from 100 to 150 slots ahead, so no wake slot inside the frame brings tt, ss_cold or ff_hot within 0.1 ns. The logic should wake the comparator 117 slots ahead of en, when tracking starts, which keeps delay_spread, gain_error (see below) and the 0 V case (a lead of 870 ns to 960 ns) and leaves the comparator asleep from its decision to the end of the window. That saves 18 uA for about 1.3 us of the frame at 0.1 V and about 0.25 us at 0.30 V, against the saving from slot D - 25 that the Power section of the severn-ramp architecture assumes.

Every bench carries the wake slot as wake_lead (WAKE_LEAD in bench/gain_trim.py), 25 slots today as in the logic, and it must follow the logic's WAKE_LEAD. comp_delay and the gain_trim frame track for 400 ns and 600 ns before the ramp starts, so a lead beyond about 60 slots also needs their runs moved later, as the copies above were.

## Attempts

Each version ran in a scratch testbench outside the project: the chain of comp_delay with a supply source of its own on the comparator and the sleep pin driven through sg13g2_buf_1, at tt. The comparator decided a previous frame awake, went to sleep at slot 61 of that frame, three slots after a 0.1 V stop, and woke at slot D - 25 or at the stated lead. The error is the delay at 0.1 V less the delay with the comparator awake throughout.

| Version | Change | Error, woken at D - 25 (ns) | Error, woken earlier (ns) | Outcome |
|---|---|---|---|---|
| 1 | switches in the drains of the folding sources, the output tail and the pull-up, clamp on out | -12.8 (asleep from the start of the run) | | dropped, ibias dipped 48 mV at the wake |
| 2 | version 1 with the bleeds | -7.2 | -3.6 at D - 117, -0.75 at D - 200 | dropped, ibias returns too slowly |
| 3 | folding sources and output tail cut at both ends | -2.9 | -2.2 at D - 50, -2.0 at D - 100, -1.2 at D - 200 | kept the floating channels; most of the rest was the output stage's memory |
| 4 | version 3 with the tail and the sinks also cut at both ends | -2.1 | | dropped, nbias still took a 20 mV kick and the switches add drops to the tail and sinks |
| 5 | version 4 with the bleeds | -1.5 | -0.37 at D - 100 | dropped |
| 6 | version 3 with the bleeds | +1.5 | -0.14 at D - 100, -0.17 at D - 117, -0.15 at D - 150 | kept |
| 7 | version 6 with the output stage woken late by a slow inverter | +1.6; ss_cold +3.7, ff_hot +7.8 | | dropped, about 300 ns of delay at ss_hot |
| 8 | version 6 with the output stage woken late by rhigh and cap_cmim, pull-up drain held low (the design) | +1.5; ff_hot +3.7 | -0.17 at D - 117 | kept |
| 9 | version 8 with 9u x 9u of cap_cmim on each folding source's cut drain | +2.6; ff_hot +4.0 | +0.22 at D - 117 | dropped, see below |
| 10 | version 9 with the drain switches at 16u x 0.5u, then also the source switches at 64u x 0.5u | | | dropped, ibias still drifted by 12.7 mV and 7.2 mV while asleep at ff_hot |

At ss_cold, ss_hot and ff_hot version 6 gave +3.6 ns, +10.5 ns and +3.8 ns at D - 25, and -0.24 ns, -0.06 ns and -0.88 ns at D - 117.

A floating folding source settles about 72 mV below vdd, where its channel keeps the charge it had in saturation, but the charge under the channel and on the overlaps does not return exactly, and version 8 still kicks ibias by +3.8 mV when it sleeps and -3.2 mV when it wakes (tt). A capacitor on the cut drain moves the floating level, and 9u x 9u of cap_cmim brought both kicks under 0.6 mV at tt, ss_cold and ss_hot. The delay error did not follow, because the kicks of nbias and kbias, whose tail and sinks still lose their current, then dominate, and the capacitor slows the folding node by 1.3 ns. At ff_hot the floating channels drift while asleep, through the source switches' subthreshold current and the folding sources' own gate leakage (8.3 nA each), and ibias had moved by 10.8 mV by the wake.

## Why the wake takes so long

The delay moves by 0.41 ns for each mV of ibias (0.71 ns/mV for the folding sources alone, 0.4 ns/mV for nbias and 0.28 ns/mV for kbias), because the load diodes carry only the 0.5 uA left between the 8 uA folding sources and the 7.5 uA of tail and sink. A tenth of a nanosecond is therefore about 9 nA of folding current, or 3.6 fC on ibias, whose 1,700 um2 of gate is restored by a 2 uA diode with a time constant of about 0.9 us. The kbias line (0.5 uA into 1u x 8u) takes about 0.5 us. The folding sources' gates leak 1.7 nA each at tt and 8.3 nA at ff_hot with their channels at vdd (operating points of a single 32u x 12u device), so even a floating channel drifts by several fC while asleep. Waking earlier is the remaining remedy. A wake at slot D + 133 of the frame before, when tracking starts, is 117 slots ahead of en and keeps the comparator asleep only from its decision to the end of the window.

## Other benches

Every other bench that instantiates the comparator drives its sleep pin through sg13g2_buf_1 as in a frame: asleep while the sampler tracks, awake from slot D - 25, asleep again after the decision where the run goes past it. comp_noise and comparator_noise keep the noise instance awake at its operating point and wake the delay instance at slot D - 25 of a frame at the 0.225 V held level, 840 ns before its crossing. sampler_switch reads the leakage into the hold node with the comparator asleep and awake and keeps the larger. gain_trim sleeps the comparator again 880 ns after the ramp start for the low input, three slots after its latest stop over the trim range, and refuses a frame whose low input has not stopped by then.

The figures come from `signoff sim signoff/severn_ramp.toml comp_noise sampler_noise sampler_switch sampler_settle --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3` and `signoff sim signoff/comparator.toml comparator_noise --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3` on cb29481. The figures of the comparator without the sleep come from the README (extracted, CI run of 09df28b), from the comparator layout note (comparator_noise on the merged extraction, CI run of c794993) and from the same commands on 6653849 with `--schematic` (its schematic has no wire loads).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Without the sleep |
|---|---|---|---|---|---|---|
| comp_noise, vn_in_uv | 100 uV | 76.7 | 60.4 | 92.3 | 93.2 | 95.1 at ss_hot extracted; 81.1, 63.9, 100.4, 98.1 on the schematic of 6653849 |
| comp_noise, td_ns | | 88.2 | 90.5 | 103.2 | 98.5 | 78.8, 83.3, 88.6, 87.3 on the schematic of 6653849 |
| comparator_noise, vn_in_uv | 100 uV | 79.0 | 65.8 | 95.0 | 96.0 | 79.1, 64.0, 97.9, 95.7 extracted |
| sampler_ktc | 50 uV | 39.1 | 32.9 | 43.0 | 47.7 | 47.9 at ff_hot extracted; 48.1 on the schematic of 6653849 |
| sampler_settle | 0.5 LSB | 0.007 | 0.035 | 0.016 | 0.044 | 0.035 at ss_cold extracted |
| sampler_leakage | 70 pA | 12.1 | 3.7 | 29.7 | 66.2 | 58.5 at ff_hot extracted; 66.2 on the schematic of 6653849 |

Every row holds. The wire estimates bring the schematic's noise back under the limit at ss_hot, where the schematic of 6653849 without them read 100.4 uV. The leakage is the same asleep and awake within 0.05 pA, because the hold-side follower never sleeps.

gain_error ran once, with `signoff sim signoff/severn_ramp.toml gain_trim --corner tt,ss_cold,ff_hot --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 --schematic -j 3` on cb29481 (15 min of wall time). It misses its limit of 0.5% at tt and 125 C: the low input (0.125 V) decides about 330 ns after the wake at slot D - 25, while the bias lines are still settling, and the high input about 1.5 us after it, so the span loses the low input's wake error, which changes with temperature. The search found codes 16, 28 and 3.

| Process | -40 C (1.08 V, 1.2 V, 1.32 V) | 27 C | 125 C |
|---|---|---|---|
| tt | -0.471, -0.479, -0.488 | -0.070, -0.080, -0.076 | -0.646, -0.629, -0.616 |
| ss | -0.012, -0.026, -0.011 | +0.352, +0.342, +0.319 | +0.017, +0.055, +0.069 |
| ff | -0.159, -0.185, -0.189 | -0.017, -0.004, -0.001 | -0.159, -0.182, -0.193 |

The README gives -0.360% to +0.321% without the sleep (extracted core, CI run of 09df28b).

A copy of bench/gain_trim.py at cb29481 that tracks until 2.1 us and wakes the comparator 117 slots ahead of en, after 1.48 us asleep, run the same way through a configuration with the locked limits and the copy alone, met the row at all 27 points: -0.299% to +0.216%, with codes 16, 29 and 3.

| Process | -40 C (1.08 V, 1.2 V, 1.32 V) | 27 C | 125 C |
|---|---|---|---|
| tt | -0.178, -0.171, -0.159 | -0.137, -0.135, -0.131 | -0.038, -0.048, -0.054 |
| ss | -0.292, -0.298, -0.299 | -0.275, -0.274, -0.268 | -0.236, -0.235, -0.228 |
| ff | -0.007, -0.007, -0.011 | +0.036, +0.037, +0.036 | +0.216, +0.198, +0.174 |

## Not run

No mismatch sample was run on the sleep rows. The rows of this note were not run again on the extracted netlist of the redraw, whose noise row is given in doc/notes/comparator-layout.md. The analog top (circuit/severn_ramp.sp) and the whole-converter benches still instantiate the comparator without its sleep pin, so adc_typ and adc_corners cannot run until they are brought up to date.
