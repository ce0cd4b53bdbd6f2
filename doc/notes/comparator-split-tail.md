# Split tail with the transconductance partly restored

This is the trial of arrangement C of the architecture, and it was not adopted (see comparator-arrangement-trial.md). The tail is split into two 12 uA halves, one for each input device, and a 4u x 0.18u PMOS link with its gate on hold joins them. The hold-side source then stays a fixed distance above hold while the ramp approaches, and only the link's drain follows the ramp. The pair is 10u x 0.5u (W/L 20), the sinks take 11 uA a side, and the output integration cap is about 55 fF. Loads, second stage and replica bias are those of the first cut, with the replica input device scaled to the pair's density. The devices that differ from the first cut were:

```
xmta taila ibias vdd vdd sg13_lv_pmos w=96u l=4u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u
xmtb tailb ibias vdd vdd sg13_lv_pmos w=96u l=4u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u
xmri nbias hold rtail rtail sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm1 n1 hold taila rtail sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xm2 n2 ramp tailb rtail sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
xmlink tailb hold taila rtail sg13_lv_pmos w=4u l=0.18u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
xms1 n1 nbias vss vss sg13_lv_nmos w=22u l=6u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
xms2 n2 nbias vss vss sg13_lv_nmos w=22u l=6u ng=11 as=4.48p ad=4.48p ps=28.48u pd=28.48u
xcout out vss cap_cmim w=6u l=6u
```

The arrangement removes most of the input-dependent kick and brings the ss_cold delay back under 100 ns. It meets the 1.25 ns limit of delay_spread at tt, ss_cold and ss_hot and misses it at ff_hot, and it misses comp_noise at every corner.

## Results

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns | hold_kick_low_mv | hold_kick_high_mv | vn_in_uv | td_ns |
|---|---|---|---|---|---|---|---|
| tt | 61.27 | 62.32 | 1.05 | 0.48 | 0.67 | 125.2 | 59.8 |
| ss_cold | 73.67 | 74.50 | 0.83 | 0.46 | 0.58 | 115.9 | 69.2 |
| ss_hot | 77.84 | 79.02 | 1.18 | 0.37 | 0.59 | 139.0 | 74.0 |
| ff_hot | 57.03 | 58.70 | 1.68 | 0.44 | 0.77 | 146.4 | 57.1 |

sampler_noise gives 45.4 uV at ff_hot (limit 50 uV). The figures come from these runs, from the root of a copy of the project with this comparator, with PDK=ihp-sg13g2:

```
signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ff_hot -j 2
signoff sim signoff/severn_ramp.toml comp_delay --corner ss_hot
signoff sim signoff/severn_ramp.toml comp_noise --corner tt,ss_cold,ff_hot -j 2
signoff sim signoff/severn_ramp.toml comp_noise --corner ss_hot
signoff sim signoff/severn_ramp.toml sampler_noise --corner ff_hot
```

The supply current of the comparator alone was taken from operating points with an ideal 2 uA sink on ibias, 50 mV below and 20 mV above a held level of 0.1 V and 0.35 V. The bias diode's 2 uA is included.

| Corner | Below the crossing (uA) | Above the crossing (uA) | First cut, below and above (uA) |
|---|---|---|---|
| tt | 27.4 to 27.6 | 33.4 to 33.7 | 17.1 to 17.2, 23.1 |
| ss_cold | 26.7 to 27.1 | 31.7 to 32.4 | 16.8 to 17.0, 22.5 to 22.6 |
| ss_hot | 28.9 to 29.2 | 33.3 to 33.7 | 17.4 to 17.6, 23.1 to 23.2 |
| ff_hot | 32.2 to 32.5 | 36.7 to 36.8 | 19.3 to 19.8, 25.9 |

The output is low during tracking and ramp reset, and the comparator then draws 26.7 uA to 30.8 uA.

## Why the noise stays high

Before the crossing the link takes a share s of tail a, and at balance it is a conductance g between the two sources. In weak inversion both follow from the same ratio r of the link's specific current to the hold-side device's: s = r / (1 + r), and g / gm = n r. The fraction of the plain pair's transconductance that is left, 2x / (1 + x) with x = g / (g + gm), therefore rises only as fast as the share. A large share costs kick in two ways. The hold-side device takes the share back as the link turns off near the crossing, so its source rises by n Ut ln(1 / (1 - s)) and pulls charge off hold through its gate-source capacitance. With the ramp at 0 V and a 0.1 V input the link also starts nearly unsaturated, so its starting share differs between the two levels, and the difference lands on hold through that capacitance. At ff_hot the start share is 26% at 0.1 V and 42% at 0.35 V, and the hold-side source starts 18 mV lower relative to hold at 0.35 V.

The noise breakdown of version 5 at ff_hot (comp_noise with the contributions printed) is 48% pair, of which 30% is 1/f, 14% link, 17% sinks and the rest second stage, loads and tails. The link's length moves noise between the corners: a longer link is stronger against the pair at ss_cold and weaker at ff_hot. The split also makes each tail's noise partly differential, which a shared tail does not. The pair cannot grow to cut its 1/f noise because its gate-source capacitance carries the kick above.

## Versions tried

Delays are from comp_delay and noise from comp_noise, both run on the variant through signoff's own decks. All had two halves and the first cut's loads and second stage unless stated.

| Version | Change | delay_diff_ns | vn_in_uv, ss_cold and ff_hot | Outcome |
|---|---|---|---|---|
| 1 | First cut's attempt 10 (7 uA halves, 40u x 0.5u pair) | 1.07 tt, 2.24 ss_cold, 1.09 ff_hot | 533, 250 | dropped, noise and 162 ns at ss_cold |
| 2 | Attempt 10 at 12 uA a half | not run | 455, 208 | dropped, noise |
| 3 | 12 uA, pair 20u x 1u | 1.84 tt | 179, 139 | dropped, kick 1.02 mV and 1.34 mV |
| 4 | 12 uA, pair 20u x 2u | 7.74 tt, 2.65 ss_cold, 17.2 ff_hot | 120, 136 | dropped, kick from the large link share |
| 5 | 12 uA, pair 10u x 0.5u | 1.07 tt | 159, 149 | kept, then the output cap raised |
| 6 | 5 with 14 uA a half | 1.27 tt | 149, 143 | dropped, little gain for 4 uA |
| 7 | 5 with a 6u link | 1.51 tt | 130, 136 | dropped, kick |
| 8 | 5 with a 3u link | 1.59 ss_cold, 1.53 ff_hot | 171, 146 | dropped, noise |
| 9 | Pair 30u x 0.5u to 40u x 1u, link 4u to 6u | 1.6 to 2.1 tt | 295 to 329, 147 to 150 | dropped, x falls at ss_cold |
| 10 | Link 4u x 0.25u (20u x 1u pair) or 8u x 0.5u (40u x 0.5u pair) | not run | 118 to 130, 168 to 228 | dropped, noise at ff_hot |
| 11 | Diodes and second stage at L = 4u, sinks at L = 10u | 2.04 to 2.60 ss_cold, 3.19 to 4.01 ff_hot | 134 to 177, 106 to 123 | dropped, delay_diff |
| 12 | Tails at L = 2u for headroom | 1.97 ss_cold, 1.94 ff_hot | 155, 136 | dropped, no gain |
| 13 | Pair 14u x 0.5u with the 55 fF cap | 2.01 ss_cold, 1.70 ff_hot | 183, 136 | dropped, noise at ss_cold |
| 14 | 5 with a 55 fF output cap | 1.04 tt, 1.76 ss_cold, 1.03 ss_hot, 1.91 ff_hot | 147, 134 | replaced by 17 |
| 15 | 14 with the link at 4u x 0.5u or 6u x 0.5u | 0.78 to 1.29 ss_cold, 1.78 to 2.77 ff_hot | 105 to 119, 160 to 186 | dropped, noise and kick at ff_hot |
| 16 | 14 with the link at 4u x 0.25u | 0.71 ss_cold, 1.64 ff_hot | 111, 157 | dropped, noise at ff_hot |
| 17 | 14 with the link at 4u x 0.18u | as in Results | as in Results | the trial's best |

A 0.2 mV kick difference takes about 1 ns of the row. With the 0.13u link (version 14) the kick difference at ss_cold was only 0.16 mV, and the other 0.9 ns of delay_diff came from the delay itself. A longer link removed most of that part, which points at the link's weak share at ss_cold rather than at the tail's headroom (version 12), but it has not been traced further.

## Still open

The row needs a link share that does not depend on the ramp's starting level, and a transconductance near the plain pair's. A link whose gate sits on a low-impedance copy of hold could be wide without kicking hold, but its share then depends exponentially on the copy's error, and by a hand estimate a 10 mV error moves the share enough to bring back 0.35 mV of kick difference. comp_noise needs about 45% less noise at ff_hot, which this arrangement does not reach within about 35 uA.
