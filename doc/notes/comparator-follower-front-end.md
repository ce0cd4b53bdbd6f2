# Follower front end for the comparator (arrangement A)

## Design

circuit/comparator.sp takes hold and ramp through two identical PMOS source followers, each fed by its own 7 uA source from the bias mirror, with its drain on vss and its well on its own source. The hold-side follower keeps its current and every terminal voltage while the ramp runs, so it draws no charge from the hold capacitor. The follower outputs (fh, fr) drive an NMOS pair with a cascoded 7 uA tail. Before the crossing the hold-side NMOS carries the whole tail, so the tail node stays where the held level puts it while the ramp approaches.

The second stage is folded. The pair drains (fa, fb) sit on two 8 uA PMOS sources, and PMOS cascodes carry the rest of that current down to the load nodes (la, lb). Each load is an NMOS diode with a 4 uA NMOS sink in parallel, so only 0.5 uA a side flows in the diodes at balance and the stage has gain. The pair drains stay a saturation voltage below vdd at every input level, which leaves the pair about 0.3 V at 0.35 V input, ss_cold, against 0.084 V with the diode loads of the previous version. Before the crossing the hold side gets only 1 uA from its folding source, so la falls near vss, while lb is clamped by its own diode at the same level whatever the input.

A PMOS pair on la and lb, with a 1 uA tail, is mirrored to both rails, so `out` swings rail to rail although la and lb stay below 0.7 V. A 42 fF cap on `out` sets the delay between 82 ns and 95 ns, which narrows the noise band.

| Device group | Size | Current | Reason |
|---|---|---|---|
| Bias diode and every PMOS mirror | 2u x 12u fingers | 0.5 uA a finger | low gm in the follower and folding sources |
| Followers | 80u x 0.5u | 7 uA each | weak inversion, gate area of the old 40u x 1u for sampler_noise |
| Tail and cascode | 56u x 4u, 28u x 2u | 7 uA | cascoded, the tail node follows the held level |
| Second-stage pair | 80u x 1u | 3.5 uA each at balance | deep weak inversion |
| Folding sources | 32u x 12u | 8 uA each | 1 uA above the tail, low gm |
| Folding cascodes | 16u x 1u | 1 uA to 8 uA | fa and fb fixed over the input range |
| Sinks | 8 fingers of 1u x 8u | 4 uA each | low gm, saturated at ff_hot |
| Load diodes | 2 fingers of 0.5u x 8u | 0.5 uA each at balance | sink current density, so la and lb sit near the sink gate |
| Output pair, tail | 4u x 1u, 4u x 12u | 1 uA | behind the gain, so small |
| Output mirrors | 2u x 2u | up to 1 uA | small gates, fast poles |

## Results

The figures come from this run in the project root, with PDK=ihp-sg13g2 and TMPDIR=/tmp (61 s of wall time):

```
signoff sim signoff/severn_ramp.toml comp_delay comp_noise sampler_noise --corner tt,ss_cold,ss_hot,ff_hot -j 8
```

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns | hold_kick_low_mv | hold_kick_high_mv | vn_in_uv | td_ns |
|---|---|---|---|---|---|---|---|
| tt | 82.56 | 82.80 | 0.24 | 0.003 | 0.004 | 76.6 | 84.0 |
| ss_cold | 90.66 | 90.89 | 0.23 | 0.001 | 0.001 | 60.4 | 89.7 |
| ss_hot | 94.83 | 95.37 | 0.54 | 0.008 | 0.014 | 94.8 | 94.4 |
| ff_hot | 86.83 | 87.61 | 0.78 | 0.015 | 0.010 | 95.4 | 91.2 |

comp_noise is met at every corner (limit 100 uV), but the 80 uV design target is met only at tt and ss_cold. sampler_noise gives 48.2 uV at ff_hot (limit 50 uV). The held level moves by less than 0.015 mV.

The first version of the folded stage had 7.5 uA folding sources and 3.5 uA sinks, and gave 93.3 uV at ss_hot and 93.7 uV at ff_hot with a spread of 0.23 ns to 0.72 ns, but its tail could exceed its folding source (see Hazards). The folding sources and sinks went to 8 uA and 4 uA, which costs 1 uA and about 2 uV.

The supply current of the comparator alone comes from operating points with an ideal 2 uA sink on ibias, hold at 0.1 V and 0.35 V, and the ramp at 0 V, 50 mV below hold and 50 mV above hold. The deck is not part of the project: it ran ngspice on the corner headers and cell netlists that signoff wrote for the comp_noise runs above. The figures include the 2 uA of the bias diode.

| Corner | Ramp below hold (uA) | Ramp above hold (uA) |
|---|---|---|
| tt | 35.9 | 37.1 |
| ss_cold | 35.7 to 35.8 | 36.7 to 36.9 |
| ss_hot | 35.8 to 35.9 | 37.0 to 37.1 |
| ff_hot | 36.1 | 37.4 |

Above the crossing the output pull-up mirror adds about 1.2 uA.

## Noise break-down

These figures are for the first version of the folded stage (7.5 uA folding sources). The per-device integrals come from the comp_noise deck with a noise summary (`noise ... dec 40 100 fstop 1`, then `print all`), run outside the project. Flicker noise is included.

| Group | ss_hot (uV) | ff_hot (uV) |
|---|---|---|
| Followers | 48.7 | 49.6 |
| Folding sources | 48.9 | 48.1 |
| Second-stage pair | 42.1 | 41.7 |
| Sinks | 30.2 | 29.0 |
| Follower sources | 27.0 | 28.6 |
| Output stage (xmot, xm5 to xm8) | 19.9 | 22.6 |
| Load diodes | 10.8 | 8.9 |
| Folding cascodes | 4.7 | 3.7 |
| Bias and tail | 1.0 | 2.5 |
| Total | 93.3 | 93.7 |

The gain of the folded stage took the output stage from 67 uV to about 20 uV and the loads from 52 uV to 11 uV. The folding sources took most of that back: they carry the tail current plus the folded current with only 0.25 V to 0.5 V across them, so their gm cannot go much lower. The sinks carry half the tail for the same reason. What is left is set by current, and the 36 uA budget leaves no room for the 80 uV target with this topology.

## Versions of the folded stage

Each version ran bench/comp_noise.sp and an ideal-ramp delay deck (two instances at 0.1 V and 0.35 V, no sampler) outside the project. The noise figures are at ss_hot and ff_hot.

| Version | Change | Result | Outcome |
|---|---|---|---|
| F1 | NMOS copies of 2u x 2u load diodes at half ratio, 4u x 8u PMOS mirror | delay over 190 ns at ss_hot | dropped: the sinks ran in triode at la = 0.17 V, and the mirror gates (about 0.45 pF) gave a pole near 3 MHz |
| F2 | 1u x 0.5u diodes, 2u x 2u mirror | 109 uV (td 101 ns), 131 uV (td 75 ns) | dropped: the half-ratio copies halved the signal, and the output stage stayed at 44 uV to 68 uV |
| F3 | PMOS pair with an NMOS mirror on la and lb | out stopped at 0.62 V | dropped: out cannot rise above the pair's source node |
| F4 | PMOS pair mirrored to both rails, 0.5u x 2u diodes | 117 uV, 116 uV | kept as the output stage |
| F5 | 80u x 0.5u followers, 1u x 16u sinks, 0.5u x 4u diodes | 98 uV, 101 uV, delay_diff_ns 1.31 (tt) and 2.58 (ss_hot) | dropped: la sat at 0.2 V at balance with the sinks near triode, so the stage gain fell as the common level dropped. The level drops with the held level because the tail gains 0.8% from 0.1 V to 0.35 V |
| F6 | folding sources from their own low-density PMOS bias | folding sources 54 uV to 52 uV | dropped: 0.5 uA more for little gain, and the cascode bias fell to 0.14 V at ss_hot |
| F7 | longer tail cascode, higher cascode bias, wider tail | delay_diff_ns still 2.4 ns to 2.9 ns at ss_hot | kept the 2u cascode and the 1u x 8u bias diode, no effect on the spread |
| F8 | sinks and diodes at one current density (1u x 8u, 0.5u x 8u) | 101 uV, 102 uV at td 86 ns, 82 ns, spread 0.24 ns to 0.78 ns | kept |
| F9 | PMOS mirror unit 2u x 12u, cascode bias 1u x 16u | 99 uV, 99 uV | kept |
| F10 | longer sinks (1u x 12u, 1u x 16u) with diodes of the same length | 89 uV to 93 uV, spread 1.1 ns to 2.9 ns at ss_hot | dropped: same common-level effect as F5 |
| F11 | 57 fF on out | 91 uV, 91 uV, td 102 ns at ss_hot | dropped: over the 95 ns delay budget |
| F12 | 42 fF on out | 93.3 uV, 93.7 uV | kept |
| F13 | F12 with folding sources and sinks at 8 uA and 4 uA (this version) | 94.8 uV, 95.4 uV, spread 0.23 ns to 0.78 ns | kept, removes the first hazard below |

Other variants that remove the folding hazard below cost more noise. The tail cascode bias at 1u x 4u, which lowers the tail current at ff_hot, gave 96.1 uV and 98.2 uV. A 6.5 uA tail gave 98.6 uV and 100.0 uV.

## Hazards

- The tail mirror sits at 0.18 V to 0.21 V across its output at ff_hot against 0.12 V across the reference diode, so the tail runs at 7.6 uA there instead of 7 uA. With 7.5 uA folding sources, a 0.35 V input and the ramp in reset, the hold-side tail then exceeded its folding source, and fa fell to the tail node (0.33 V) with the pair device in triode. It recovered well before the crossing, but mismatch between the tail and the folding sources could bring the same state to other corners, so the folding sources now carry 8 uA.
- The tail cascode keeps 0.10 V at 0.1 V input, ss_cold, and 0.05 V at ff_hot, where it runs in triode. The tail current then changes more with the held level at ff_hot, which is where delay_diff_ns is largest.
- At ff_hot la and lb sit near 0.17 V at balance. The sinks stay saturated only because the diodes share their current density, and sparser diodes bring back the spread of F5.
- The folding sources keep 0.24 V (pair-off side) to 0.31 V at ss_cold.
- At 0.35 V input, ss_cold, the pair keeps 0.30 V to 0.33 V. The follower sources keep 0.30 V there, more than before because the 80u x 0.5u followers need less source-gate voltage.
- While tracking and during the ramp reset the ramp sits below hold, so out stays below 3.4 mV and the Schmitt output low. At 50 mV of overdrive out is within 4 mV of vdd at every corner.
- At ramp start (0 V) with a 0.1 V hold at ff_hot, the follower outputs are only 0.1 V apart, so some tail current already flows on the ramp side and lb sits at 0.58 V instead of 0.62 V. It is the same at both held levels by the time the ramp nears hold.

## Diode-load second stage (previous version)

The first follower version took hold and ramp through two identical PMOS source followers, each fed by its own 7 uA source from the bias mirror, with its drain on vss and its well on its own source. The hold-side follower keeps its current and every terminal voltage while the ramp runs, so it draws no charge from the hold capacitor. The follower outputs (fh, fr) drove an NMOS pair with a cascoded 8 uA tail and PMOS diode loads. A pseudo-differential PMOS stage with an NMOS mirror copied the diode currents to `out`, which carried a 28 fF integration cap. The folded version above keeps the followers, the pair and the idea of a tail that the hold side takes whole before the crossing.

| Device group | Size | Current | Reason |
|---|---|---|---|
| Bias diode and every PMOS mirror | 2u x 8u fingers | 0.5 uA a finger | low gm in the follower sources |
| Followers | 40u x 1u | 7 uA each | hold-side terminals fixed |
| Tail and cascode | 64u x 4u, 32u x 1u | 8 uA | tail current within 0.9% over the input range |
| Second-stage pair | 80u x 1u | 4 uA each at balance | gm over the diode loads |
| Diode loads, output PMOS | 16u x 2u | 4 uA each at balance | 0.10 V left to the pair at 0.35 V, ss_cold |
| Output NMOS mirror | 2u x 8u | 4 uA | low gm |

### Results of the diode-load version

The figures came from these runs in the worktree root, with PDK=ihp-sg13g2 and TMPDIR=/tmp:

```
signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ff_hot,ss_hot -j 2   # 139 s
signoff sim signoff/severn_ramp.toml comp_noise --corner tt,ss_cold,ff_hot,ss_hot -j 2   # 30 s
signoff sim signoff/severn_ramp.toml sampler_noise --corner ff_hot                        # 2 s
```

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns | hold_kick_low_mv | hold_kick_high_mv | vn_in_uv | td_ns |
|---|---|---|---|---|---|---|---|
| tt | 70.86 | 71.06 | 0.20 | 0.005 | 0.008 | 91.9 | 72.3 |
| ss_cold | 71.62 | 71.89 | 0.27 | 0.003 | 0.004 | 76.1 | 69.6 |
| ff_hot | 71.81 | 71.83 | 0.02 | 0.017 | 0.029 | 114.1 | 76.6 |
| ss_hot | 75.22 | 75.87 | 0.65 | 0.008 | 0.014 | 122.8 | 74.0 |

sampler_noise gave 49.5 uV at ff_hot (limit 50 uV). The kick was gone: the held level moves by less than 0.03 mV at every corner, and delay_spread is met at all four corners.

The supply current of the comparator alone was taken from operating points with the 2 uA bias sink, hold at 0.1 V and 0.35 V, and the ramp at 0 V, 50 mV below hold and 50 mV above hold. It includes the 2 uA of the bias diode.

| Corner | Ramp below hold (uA) | Ramp above hold (uA) |
|---|---|---|
| tt | 33.0 to 33.1 | 28.6 to 28.7 |
| ss_cold | 31.6 | 26.8 to 27.0 |
| ff_hot | 35.1 to 35.2 | 31.1 to 31.2 |
| ss_hot | 33.6 to 33.8 | 30.1 to 30.4 |

### Noise of the diode-load version

comp_noise missed its 100 uV limit at ff_hot and ss_hot. The followers have a gain just under 1, and the diode-loaded pair has a gain near 1, so the thermal noise of twelve devices reaches the input with about the same weight. At ss_hot the groups add up as follows (per-device integrals from the comp_noise deck with a noise summary):

| Group | uV rms |
|---|---|
| Followers | 62 |
| Output stage (PMOS copies and NMOS mirror) | 67 |
| Diode loads | 52 |
| Second-stage pair | 46 |
| Follower sources | 42 |

Flicker noise is below 15 uV for every device, so the noise falls only with more current or a longer delay. The variants below ran bench/comp_noise.sp on a copy of the comparator outside the project, with the supply current at tt, ramp below hold:

| Variant | Supply (uA) | td_ns at ss_hot | vn_in_uv at ss_hot | vn_in_uv at ff_hot |
|---|---|---|---|---|
| Diode-load version | 33.0 | 74.0 | 122.8 | 114.1 |
| Output stage doubled to 8 uA a side, 56 fF on out | 40.5 | 74.8 | 110.8 | not run |
| Followers at 10 uA | 39.0 | 73.5 | 118.5 | not run |
| Both of the above | 46.6 | 74.3 | 109.5 | 102.0 |
| 51 fF on out instead of 28 fF | 33.0 | 83.7 | 116.0 | 107.8 |

Even the 46.6 uA version with a delay near 85 ns would only reach about 100 uV, against the 80 uV design target. The 100 ns delay limit leaves little room to narrow the band further.

### Versions of the diode-load stage

| Version | Change | Result | Outcome |
|---|---|---|---|
| 1 | PMOS mirror load on the NMOS pair, plain 8 uA tail | delay_diff_ns -6.3 (tt), -5.9 (ss_cold), kick 0.01 mV | dropped: the tail current rose 12% as its drain followed the held level, about 3 ns of the spread |
| 2 | Version 1 with the tail cascoded | -3.2 ns (tt), -2.8 ns (ss_cold) in a scratch transient | dropped: before the crossing the mirror output rose to vdd, and the pair's unequal drain voltages gave a lead that grew with the held level. An ideal cascode on the pair drains took it to -0.29 ns, which located the cause, but there was no headroom for one at ss_cold |
| 3 | Diode loads and a pseudo-differential output stage, 8u x 2u diodes | +1.1 ns and +1.3 ns (tt, ss_cold) | dropped: 0.095 V left to the pair at 0.35 V, ss_cold |
| 4 | Diodes and output PMOS 16u x 2u | 0.57 ns to 0.76 ns, 119 uV at ff_hot | kept, then tuned for noise |
| 5 | Low-gm follower sources, long output NMOS, 28 fF on out | 120 uV at ff_hot | kept |
| 6 | 80u x 1u followers | 4 uV less noise, sampler_noise 52.1 uV | dropped: the follower's gate noise on the tracking hold node |
| 7 | 80u x 1u pair | 122.8 uV at ss_hot against 134 uV with 20u x 1u | kept |

### Hazards of the diode-load version

- At 0.35 V input, 1.08 V and -40 C the pair keeps only 0.084 V before the crossing and 0.10 V at balance (da at 0.55 V, tail at 0.47 V). Diode loads at a higher density, which would raise the gain and cut the noise, push the pair into triode there, and the delay spread rises to over 1 ns.
- The follower sources keep 0.27 V at 0.35 V, 1.08 V and -40 C and run close to triode. Both see the same voltage at the crossing, so their match holds, but the noise row would feel it first.
- The tail cascode keeps 0.16 V at 0.1 V input at ss_cold and 0.14 V at ff_hot, about 4 kT/q at 125 C.
- At ramp start (0 V) the ramp follower's source sits one source-gate voltage above vss (0.26 V at ff_hot), still saturated. With a 0.1 V hold at ff_hot the pair is then only 0.1 V apart, so about 10% of the tail is already on the ramp side. The diode loads hold no memory of that, and delay_diff_ns at ff_hot is 0.02 ns.
- While tracking and during the ramp reset the ramp sits below hold, so out is low (below 0.09 V) and the Schmitt output low. At 50 mV of overdrive out reaches within 11 mV (ss_cold) to 34 mV (ff_hot, ss_hot) of vdd, and closer as the overdrive grows.
- The bias diode sat at 0.47 V at ss_cold (0.58 V before), which the ramp block's 2u x 8u sink must accept.
