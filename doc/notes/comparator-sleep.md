# Comparator sleep

The comparator has a sleep input. While sleep is high the folded second stage and the output stage carry no current, and out is held low, the level that means the ramp is below the held input. The followers and every bias line (the ibias diode, nbias, cbias, pcas and kbias) stay awake, so the hold-side follower keeps its current and every terminal voltage. The logic drives sleep through a kit buffer. It wakes the comparator at slot D + 133 of the frame before, as track and the ramp reset rise, 117 slots before en, and puts it to sleep at the frame's decision, but not before slot D + 100, or when en falls.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core rail |
| hold | input | held input, gate of the hold-side follower |
| ramp | input | ramp, gate of the ramp-side follower |
| ibias | input | 2 uA from the ramp block into the bias diode |
| sleep | input | high: asleep, out low |
| out | output | rises when ramp passes hold |

## Schedule

The sleep line comes from a register of the logic and changes on a rising edge of ph0. Slots are counted from track's fall (slot 0), and the ramp leaves its reset at slot 1. With the default offset 459, D is 57.

| Event | Slot | sleep |
|---|---|---|
| reset | | low; the logic resets into tracking at slot 195 |
| the stop is decided, three and a half slots after a falling-edge sample and four after a rising-edge sample first sees it | from D + 100 on | rises |
| slot D + 100 with the stop already decided | D + 100 | rises |
| en falls with no stop decided | D + 131 | rises |
| track and the ramp reset rise | D + 133 | falls |
| test mode | | low through the frame |

The comparator is therefore awake through tracking and through the ramp until its decision, and asleep from the decision, or from slot D + 100 for an earlier decision, to the next track rise. The later start keeps a low input's sleep short, because the floating folding sources drift while asleep and the next frame's delay remembers it (see Delay at ff_hot remembers the previous frame's sleep). A 0.10 V input stops in slot D + 1, and sleeps from D + 100. A 0.30 V input (code 819) is decided at about D + 106, and a 0.35 V input (code 1023) stops in slot D + 129 and sleeps when en falls. Test frames stay awake, because a tester edge can come at any slot of the window and a wake needs 117 slots.

| Input | Awake slots | Asleep slots |
|---|---|---|
| 0.10 V | 217 | 33 |
| 0.30 V | 223 | 27 |
| 0.35 V and above | 248 | 2 |

## Design

Each folding source (32u x 12u) and the output tail (4u x 12u) is cut at both its source and its drain, so that its channel floats with the charge it had while it conducted. Cutting the drains alone made the channels fill to Vds = 0 and draw 0.9 pC from ibias at every wake, which the 2 uA diode took a microsecond to replace (see Wake-up dip of ibias). The tail, the sinks and the folding cascodes are not switched. They lose their current with the folding sources, and their drains fall to vss.

The output stage wakes about 110 ns after the folding stage at tt, because la and lb both start from vss and the output pair would otherwise split its tail towards the pull-up (see Out rose while the comparator woke). Its delay is an RC of rhigh and cap_cmim, so it follows the corner of the ramp capacitor. The comparator must have been awake once before its first sleep, because floating channels that never conducted hold no useful charge (see Delay after the first wake). The sleep line resets low, so the first sleep after reset follows a decision. Two bleeds of about 11 nA into na and nb hold the off side of the output stage on a defined level, which the wake would otherwise leave charged for microseconds (see Output stage remembered the wake for microseconds).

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

## Testbenches

Every bench that instantiates the comparator follows the schedule, with sleep driven through sg13g2_buf_1 from a PWL source. A bench that runs a conversion starts where the previous frame's result loads: the input held, the ramp above it and the comparator awake and decided, given to the operating point as initial conditions with out high (see comp_delay started away from the previous frame at ss_cold). The comparator sleeps 20 ns in, wakes as track and the ramp reset rise at slot D + 133, and the ramp is released 61 slots later. Each run ends where the logic would put the comparator back to sleep, so no run goes past its decision. The schedule sits in the parameters at the top of each deck, and in the Frame class of bench/gain_trim.py.

| Bench | Previous frame | Comparator |
|---|---|---|
| comp_delay | 0.1 V and 0 V: a 0.1 V frame asleep from D + 100, 33 slots; 0.35 V: its own result at D + 131, asleep 2 slots; the settled run starts at D + 131 and stays awake | woken 117 slots before en; the 0.35 V run stays awake past D + 131, because at ss the default trim code 16 puts its stop there |
| comp_noise, comparator_noise | delay instance: its 0.225 V held level decided at D + 71 and asleep from D + 100, 33 slots, on a nominal ramp that resets in 50 ns | noise instance awake at its operating point |
| gain_trim | the same input, its result three slots after its nominal stop: 0.125 V decided at D + 17 and asleep from D + 100 (33 slots), 0.325 V at D + 119 (asleep 14 slots) | the low input's frame ends 880 ns after the ramp start, three slots after its latest stop over the trim range |
| sampler_settle | four frames in a row at D = 63 | awake while the sampler tracks; asleep from D + 100 of a 0.1 V hold and from D + 131 of a 0.35 V hold to the next track rise |
| sampler_noise | | awake, as while the sampler tracks |
| sampler_switch | | leakage read asleep and awake, because both occur while the input is held; on-resistance read awake |

Each deck refuses a run whose events it cannot find, and comp_delay and gain_trim refuse a run that starts more than 1 mV away from the previous frame's ramp and held levels.

## Results

The figures come from `signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ss_hot,ff_hot -j 4` on b79fc29, with the comparator, the Schmitt trigger and the phase sampler from their extracted netlists and the sleep from slot D + 100. The columns headed 130 slots are the runs on the schematic with estimated wire loads and the bench's sleep from slot D + 3 (7f71f1a), which the logic of that commit gave as 127 to 128 slots, and those headed D - 25 the wake at slot D - 25 (cb29481). The extraction and the shorter sleep came together, so the columns do not separate their effects.

| Corner | Delay at 0.1 V awake throughout (ns) | Delay at 0.1 V after sleeping (ns) | Delay at 0.35 V (ns) | delay_diff_ns (within 1.25) | 130 slots | D - 25 |
|---|---|---|---|---|---|---|
| tt | 84.83 | 84.84 | 85.05 | 0.21 | 0.37 | -0.87 |
| ss_cold | 88.67 | 88.59 | 88.92 | 0.32 | 0.48 | -4.86 |
| ss_hot | 100.88 | 100.97 | 101.51 | 0.54 | 0.65 | -9.11 |
| ff_hot | 92.42 | 92.53 | 93.08 | 0.55 | 1.56 | -7.03 |

| Corner | sleep_wake_delay (ns, within 0.1) | 130 slots | D - 25 | sleep_hold_shift (mV, within 0.2) | sleep_zero_stop (ns, at least 10) | ibias at the 0.1 V crossing (mV) | 130 slots | Peak of out before the crossing (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.012 | -0.131 | +1.08 | 0.001 | 901 | -0.21 | -0.65 | 11.3 |
| ss_cold | -0.076 | -0.192 | +5.08 | 0.001 | 886 | -0.23 | -0.54 | 8.4 |
| ss_hot | +0.092 | +0.008 | +9.77 | 0.010 | 882 | -0.19 | -0.61 | 14.4 |
| ff_hot | +0.105 | -0.894 | +8.17 | 0.003 | 904 | -0.54 | -4.32 | 21.4 |

With a 33-slot sleep for a 0.1 V input the delay spread holds at every corner with 0.7 ns to spare, and sleep_wake_delay holds at tt, ss_cold and ss_hot. At ff_hot it misses by 0.005 ns, because ibias is still 0.54 mV low at the 0.1 V crossing, against 4.3 mV after the 130-slot sleep (see Delay at ff_hot remembers the previous frame's sleep). `make crossings` (doc/runs/crossings.md, 58a3d76) reads +0.136 ns at ff, 125 C and 1.08 V and holds it at the other six crossings. The row stays open in signoff/pending. Woken as tracking starts, the comparator raises stop for a 0 V input 882 ns to 904 ns before en, and the held-level shift difference stays under 0.011 mV.

The settled run starts two slots before track rises, so that the ramp's reset lands as in the other runs. A settled run on the whole schedule of the 0.1 V run, awake from its start, read 86.44 ns at tt in a copy of comp_delay at 473aabf (schematic), 0.02 ns slower than the short one.

## Power

The idle currents are means of the comparator's own supply source in the comp_delay runs above: asleep from 150 ns after the previous frame's decision until 20 ns before the wake, and awake over the ramp from 0.1 us to 0.3 us after its start in the settled run. Both include the 2 uA of the bias diode.

| Corner | Awake (uA) | Asleep (uA) |
|---|---|---|
| tt | 36.90 | 19.35 |
| ss_cold | 35.56 | 18.60 |
| ss_hot | 36.21 | 18.96 |
| ff_hot | 37.96 | 19.63 |

At tt the comparator takes 44.28 uW awake throughout. In the whole converter (`make power`, doc/runs/power.md, 1b5e908) its share over the first frame after reset is 42.50 uW at 0.10 V, 42.59 uW at 0.30 V, 44.42 uW at 0.35 V and 44.31 uW at 0.40 V. With the sleep from the decision, comp_delay's mean current over a 0.10 V frame on the schematic of 7f71f1a gave 33.92 uW, so the later start gives up about 8.6 uW at 0.10 V and nothing at 0.30 V and above, where the decision comes after slot D + 100. The Power section of the severn-ramp architecture counted on about 34 uW at 0.30 V, so the analog blocks take 54.87 uW there against its 50 uW. The whole converter reads 93.18 uW at 0.10 V, 99.52 uW at 0.30 V, the input of the power row, 101.95 uW at 0.35 V and 98.71 uW at 0.40 V. At 0.35 V the comparator is awake for 248 slots and the stop samplers run until slot D + 129, so that figure is 1.95 uW over the plan's line for 0.35 V and stays open in signoff/pending (design review, finding F1).

## Wake-up time

The wake-up time is the time from sleep falling until the comparator decides a 0.1 V input with its settled delay within 0.1 ns. On this design it is longer than any wake slot inside the frame allows at tt, ss_cold and ff_hot.

Before the logic moved the wake, three wake slots were compared in copies of bench/comp_delay.sp at cb29481, which slept from 20 ns into the run with the ramp in reset, run with `signoff sim CONFIG comp_delay --corner tt,ss_cold,ss_hot,ff_hot --schematic -j 3` through a configuration that holds the locked limits and the copy alone. The comparator slept 0.79 us before a wake at D - 25, 1.94 us before D - 60 and 1.37 us before D - 117. The table gives the delay at 0.1 V after waking less the settled delay, and delay_diff_ns.

| Corner | Error at D - 25 (ns) | Error at D - 60 (ns) | Error at D - 117 (ns) | delay_diff_ns at D - 25 | at D - 60 | at D - 117 | ibias at the crossing, D - 117 (mV) |
|---|---|---|---|---|---|---|---|
| tt | +1.08 | -0.92 | -0.17 | -0.87 | -1.23 | 0.26 | -0.68 |
| ss_cold | +5.08 | -0.83 | -0.24 | -4.86 | -1.00 | 0.37 | -0.57 |
| ss_hot | +9.77 | -0.56 | -0.08 | -9.11 | -1.57 | 0.52 | -0.82 |
| ff_hot | +8.17 | -1.93 | -0.98 | -7.03 | -0.54 | 0.81 | -4.62 |

At D - 25 the bias lines had not settled at the crossing and the output stage was released late. At D - 60 the wake disturbed the hold node while it was sampled, and the shift difference reached -0.33 mV at ff_hot. Those copies ran every level after the same sleep, so at D - 117 the 0.35 V input also followed a long sleep and was fast by about 0.8 ns at ff_hot, and delay_diff_ns read 0.81 ns there. The benches on the schedule run each level after a frame of the same level, so their 0.35 V delay carries no such error.

## Attempts

Each version ran in a scratch testbench outside the project: the chain of comp_delay with a supply source of its own on the comparator and the sleep pin driven through sg13g2_buf_1, at tt. The comparator decided a previous frame awake, went to sleep at slot 61 of that frame, three slots after a 0.1 V stop, and woke at slot D - 25 or at the stated slot. The error is the delay at 0.1 V less the delay with the comparator awake throughout.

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

After version 10 the schedule was changed in place of the circuit. The sleep starts no earlier than slot D + 100, so a 0.1 V input sleeps 33 slots in place of 130, which took sleep_wake_delay at ff_hot from -0.894 ns to +0.105 ns and delay_spread there from 1.56 ns to 0.55 ns (Results, extracted).

## Why the wake takes so long

The delay moves by 0.41 ns for each mV of ibias (0.71 ns/mV for the folding sources alone, 0.4 ns/mV for nbias and 0.28 ns/mV for kbias), because the load diodes carry only the 0.5 uA left between the 8 uA folding sources and the 7.5 uA of tail and sink. A tenth of a nanosecond is therefore about 9 nA of folding current, or 3.6 fC on ibias, whose 1,700 um2 of gate is restored by a 2 uA diode with a time constant of about 0.9 us. The kbias line (0.5 uA into 1u x 8u) takes about 0.5 us. The folding sources' gates leak 1.7 nA each at tt and 8.3 nA at ff_hot with their channels at vdd (operating points of a single 32u x 12u device), so even a floating channel drifts by several fC while asleep. Waking earlier was the remaining remedy, and the logic now wakes the comparator as tracking starts, as early as a frame allows.

## Other benches

The CI run of d42880a ran every bench on the extracted comparator, Schmitt trigger and phase sampler with the sleep from slot D + 100:

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| comp_noise, vn_in_uv | 100 uV | 76.7 | 62.1 | 92.2 | 93.2 |
| comp_noise, td_ns | | 86.4 | 87.5 | 100.5 | 97.3 |
| comparator_noise, vn_in_uv | 100 uV | 79.0 | 65.7 | 97.8 | 96.0 |
| comparator_noise, td_ns | | 80.1 | 76.6 | 93.5 | 91.4 |
| sampler_ktc | 50 uV | 39.3 | 32.9 | 43.1 | 47.9 |
| sampler_settle | 0.5 LSB | 0.009 | 0.036 | 0.021 | 0.054 |
| sampler_leakage | 70 pA | 8.9 | 2.9 | 28.5 | 58.5 |

gain_error read -0.399% to +0.318% over its 27 points in the same run. The earlier figures below were taken on the schematic.


The figures come from `signoff sim signoff/severn_ramp.toml BENCH --corner C --schematic` for comp_noise, sampler_noise, sampler_settle and sampler_switch and `signoff sim signoff/comparator.toml comparator_noise --corner C --schematic`, one corner at a time, on e1a8848. The D - 25 figures come from the same benches on cb29481, and the figures without the sleep from the README (extracted, CI run of 09df28b) and from the comparator layout note (comparator_noise on the merged extraction, CI run of c794993).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | D - 25 (tt, ss_cold, ss_hot, ff_hot) | Without the sleep |
|---|---|---|---|---|---|---|---|
| comp_noise, vn_in_uv | 100 uV | 76.7 | 60.4 | 92.3 | 93.2 | 76.7, 60.4, 92.3, 93.2 | 95.1 at ss_hot |
| comp_noise, td_ns | | 87.9 | 90.2 | 102.9 | 98.0 | 88.2, 90.5, 103.2, 98.5 | |
| comparator_noise, vn_in_uv | 100 uV | 79.0 | 65.8 | 95.0 | 96.0 | 79.0, 65.8, 95.0, 96.0 | 79.1, 64.0, 97.9, 95.7 |
| comparator_noise, td_ns | | 80.3 | 78.0 | 94.5 | 90.4 | | |
| sampler_ktc | 50 uV | 39.4 | 33.0 | 43.2 | 48.1 | 39.1, 32.9, 43.0, 47.7 | 47.9 at ff_hot |
| sampler_settle | 0.5 LSB | 0.006 | 0.043 | 0.036 | 0.086 | 0.007, 0.035, 0.016, 0.044 | 0.035 at ss_cold |
| sampler_leakage | 70 pA | 12.1 | 3.7 | 29.7 | 66.2 | 12.1, 3.7, 29.7, 66.2 | 58.5 at ff_hot |

Every row holds. The noise figures do not move, because the noise instance is awake in both, and the delay instance now crosses 1.76 us after its wake. The comparator is now awake while the sampler tracks, which raises sampler_ktc by up to 0.4 uV, and its wake lands on the hold node during the shortest tracking time, which doubles the settling error at ff_hot, still a sixth of the limit. The leakage is the same asleep and awake within 0.05 pA, because the hold-side follower never sleeps.

gain_error ran once, with `signoff sim signoff/severn_ramp.toml gain_trim --corner tt,ss_cold,ff_hot --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 --schematic -j 3` on 1a1aa7e (14 min 27 s of wall time). It meets its limit of 0.5% at all 27 points, from -0.291% to +0.267%, with codes 16, 29 and 3.

| Process | -40 C (1.08 V, 1.2 V, 1.32 V) | 27 C | 125 C |
|---|---|---|---|
| tt | -0.147, -0.161, -0.151 | -0.123, -0.128, -0.127 | -0.035, -0.047, -0.044 |
| ss | -0.286, -0.288, -0.291 | -0.268, -0.263, -0.263 | -0.213, -0.227, -0.222 |
| ff | -0.001, -0.001, -0.003 | +0.050, +0.046, +0.044 | +0.267, +0.240, +0.216 |

With the wake at D - 25 (cb29481) it read -0.646% at tt and 125 C, and the README gives -0.360% to +0.321% without the sleep (extracted core, CI run of 09df28b).

## Run time

The benches were timed one corner at a time on the design machine, three runs side by side while other jobs shared it, before (836ff31, wake at D - 25) and after (e1a8848, comp_delay on 7f71f1a, gain_trim on 1a1aa7e). gain_trim was timed at the row's point of each corner (1.2 V and 27 C at tt, 1.08 V and -40 C at ss_cold).

| Bench | tt before (s) | tt after (s) | ss_cold before (s) | ss_cold after (s) |
|---|---|---|---|---|
| comp_delay | 235 | 331 | 247 | 346 |
| comp_noise | 82 | 134 | 86 | 135 |
| comparator_noise | 27 | 42 | 29 | 47 |
| sampler_settle | 80 | 72 | 75 | 61 |
| sampler_noise | 3 | 3 | 3 | 3 |
| sampler_switch | 7 | 8 | 6 | 7 |
| gain_trim | 32 | 34 | 125 | 127 |

comp_delay simulates 9.2 us in four runs against 6.8 us before, because the 0.1 V and 0 V runs carry the 1.3 us sleep of the frame before. The noise benches carry the delay instance's 0.6 us sleep and 0.6 us of tracking. Each gain_trim frame is 0.16 us to 0.20 us longer. The previous frame's sleep adds 0.16 us to the high input's and 1.18 us to the low input's, whose frame now ends where it sleeps again, 0.98 us before the window's end.

## Not run

No mismatch sample was run on the sleep rows. The figures under Run time, and those under Other benches after the CI table, were taken on the schematic, before the comparator was drawn with its sleep switches and before the sleep's start moved to slot D + 100.
