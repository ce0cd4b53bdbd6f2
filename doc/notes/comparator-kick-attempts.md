# Hold kick against the delay spread

The delay_spread row is missed at every corner because the comparator pulls charge off the hold capacitor while the ramp approaches the held level. This note records every attempt to remove that pull, with its figures and the reason it was kept or dropped. None of them met the row within the noise and power limits, so circuit/comparator.sp is still the 40u x 0.5u pair described in comparator-hold-kick.md, and the sampler keeps its 3.3 pF.

## State of the design

comp_delay takes the crossing at the level held before the ramp starts, so the shift of the held level counts as comparator delay. The current design gives:

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns | hold_kick_low_mv | hold_kick_high_mv | vn_in_uv |
|---|---|---|---|---|---|---|
| tt | 56.30 | 62.69 | 6.39 | 2.00 | 3.20 | 67.4 |
| ss_cold | 63.07 | 68.75 | 5.68 | 2.27 | 3.21 | 53.2 |
| ss_hot | 63.87 | 70.75 | 6.88 | 1.37 | 2.61 | 81.2 |
| ff_hot | 49.05 | 56.72 | 7.67 | 1.32 | 2.94 | 91.8 |

The specification's limit is 1.25 ns for delay_diff_ns and 100 uV for vn_in_uv. sampler_noise gave 46.3 uV at ff_hot with this comparator (limit 50 uV). The runs were:

```
signoff sim signoff/severn_ramp.toml comp_delay --corner tt,ss_cold,ss_hot,ff_hot -j 2
signoff sim signoff/severn_ramp.toml comp_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1
signoff sim signoff/severn_ramp.toml sampler_noise --corner ff_hot
```

## How the kick depends on the input device

The variants were tried in a scratch testbench that is not kept in the project. It runs ngspice on the kit's corner libraries with the project's cells, an ideal ramp of 195.3 mV/us starting at 0.5 us, an ideal 2 uA sink on ibias, and the sampler, Schmitt trigger and phase sampler of comp_delay, with one chain held at 0.1 V and another at 0.35 V in the same transient. The unchanged comparator gives 6.27 ns there against 6.39 ns in comp_delay at tt. The noise figures come from bench/comp_noise.sp itself with the comparator replaced.

With six chains held from 0.10 V to 0.35 V (tt), the held level had moved by the following amounts when the ramp crossed it:

| Held level (V) | 0.10 | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 |
|---|---|---|---|---|---|---|
| Shift at the crossing (mV) | 1.71 | 2.04 | 2.27 | 2.47 | 2.65 | 2.83 |

Above 0.15 V the shift grows by 0.18 mV for every 50 mV of held level. Before the crossing the tail follows the ramp, so its travel equals the held level, and it couples into hold through the gate-source overlap and fringe of the hold-side device. The extra 0.15 mV between 0.10 V and 0.15 V appears because at 0.10 V the ramp starts only 0.1 V below the hold, where the hold-side device is already partly on, so part of its turn-on charge was taken while the sampler still tracked.

The pair sizes below fit the difference of the shifts at 0.35 V and 0.10 V (tt, 3.3 pF) to about 0.026 mV per um of width plus 0.8 mV per um2 of squared length, that is overlap plus channel charge. The noise at ff_hot goes the other way. Fitted to the three pairs at L = 0.5u, the part that scales with the inverse of the pair area is about 51 uV at 20 um2 and the remainder, from the sinks, loads and second stage, about 76 uV.

## Attempts

Delays are from the scratch testbench at tt, and noise is comp_noise at ff_hot. The junction areas of the resized pairs were left at the values of a 20u device in these runs.

| Attempt | Change | delay_diff_ns | Shift at the stop, 0.1 V and 0.35 V (mV) | vn_in_uv | Outcome |
|---|---|---|---|---|---|
| 1 | Pair 20u x 0.5u, replica 3u x 0.5u | 3.65 | 1.17, 1.85 | 105.0 | dropped, noise over the limit and the row still missed |
| 2 | Pair 10u x 0.5u, replica 1.5u x 0.5u | 2.43 | 0.67, 1.13 | 125.6 | dropped, noise over the limit and the row still missed |
| 3 | Pair 10u x 0.25u, replica 1.5u x 0.25u | 1.63 | 0.46, 0.77 | 127.9 | dropped, noise over the limit and the row still missed |
| 4 | Hold buffer at 1 uA: PMOS follower on hold, then a PMOS diode of the same size back down to the gate of the hold-side device | -59.2 | -0.01, -0.01 | 286.9 | dropped, see below |
| 5 | Attempt 4 with 1 pF of cap_cmim on the buffered node | -60.7 | -0.01, -0.02 | 180.2 | dropped, see below |
| 6 | Attempt 4 at 2 uA, buffer devices at L = 2u, 4 pF on the buffered node | -71.8 | -0.14, -0.24 | 140.7 | dropped, see below |
| 7 | Hold capacitor 4.0 pF (cap_cmim 51.6u square), comparator unchanged | 5.21 | 1.66, 2.62 | not run | not adopted, too small a change alone |
| 8 | Split tail with a link on hold (below), link 40u x 0.5u | 5.87 | 2.67, 3.81 | not run | dropped, kick unchanged |
| 9 | Split tail, link 10u x 0.13u | 2.45 | 0.71, 1.16 | 157.9 | dropped, noise |
| 10 | Split tail, link 4u x 0.13u | 1.06 | 0.27, 0.43 | 250.4 | dropped, noise |
| 11 | Attempt 10 with the pair at 20u x 1u and the replica device at 3u x 1u, so that the link runs at a higher current density | 1.46 | 0.77, 1.03 | 162.8 | dropped, noise and the row missed |

The buffer of attempts 4 to 6 removes the kick, because the follower's terminals stay fixed and the hold-side device now pulls its charge from a low-impedance node. The buffered level did not follow the hold, though. At tt it sat 9.4 mV above a 0.10 V hold and 1.0 mV below a 0.35 V hold, because the NMOS sink under the diode is close to triode at 0.1 V and the follower's drain-source voltage changes by 0.25 V across the range. The buffer also puts the noise of four more devices in series with the input, and it raised the supply power of one chain while tracking from 20.6 uW to 23.0 uW (25.4 uW for attempt 6). With 92 uV already at ff_hot, any buffer noise above about 40 uV breaks the noise row.

In attempts 8 to 10 the 14 uA tail is split into two 7 uA halves. The hold-side device sits on one half and the ramp-side device on the other, and a PMOS link with its gate on hold joins the two. Before the crossing the link is saturated and takes a fixed share of its half's current, so the hold-side source stays at a fixed level above the hold and only the link's drain follows the ramp. At the crossing both halves sit at the same voltage and the link carries nothing, so the split adds no systematic offset. The kick that remains comes from the link's drain overlap, and the extra shift at 0.1 V disappears because the link is saturated from the start at both levels. Attempt 10 replaced the tail and the pair of circuit/comparator.sp with these devices (the rest unchanged):

```
xmta taila ibias vdd vdd sg13_lv_pmos w=56u l=4u ng=14 as=11.24p ad=10.64p ps=65.6u pd=61.3u
xmtb tailb ibias vdd vdd sg13_lv_pmos w=56u l=4u ng=14 as=11.24p ad=10.64p ps=65.6u pd=61.3u
xm1 n1 hold taila rtail sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xm2 n2 ramp tailb rtail sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
xmlink tailb hold taila rtail sg13_lv_pmos w=4u l=0.13u ng=4 as=0.82p ad=0.76p ps=5.2u pd=4.8u
```

It gave these figures in the scratch testbench:

| Corner | delay_low_ns | delay_high_ns | delay_diff_ns |
|---|---|---|---|
| tt | 69.19 | 70.25 | 1.06 |
| ss_cold | 151.93 | 153.96 | 2.03 |
| ss_hot | 98.28 | 99.38 | 1.09 |
| ff_hot | 54.27 | 55.44 | 1.17 |

The price is transconductance. With the link conductance g and the input gm, the differential current is 2 gm x / (1 + x) times the input, where x = g / (g + gm). A narrow link, which is what keeps its overlap small, gives x near 0.3 and about half the transconductance of a plain pair, so the noise of the sinks, loads and second stage referred to the input roughly doubles and the thermal noise of the link adds to it. Attempt 11 raised the link's share by running the pair at a higher current density, which took the noise from 250.4 uV to 162.8 uV but let the spread back up to 1.46 ns. The delay at ss_cold also grew to 152 ns. The supply power of one chain while tracking rose from 20.6 uW to 24.5 uW at tt, because the second stage sits in a different state before the crossing.

A larger hold capacitor scales the kick as 1/C, as attempt 7 shows. Bringing the ff_hot spread of 7.67 ns under 1.25 ns this way needs about 25 pF. With the 10 kOhm source and about 11.6 kOhm of switch resistance that is a time constant of about 540 ns, the whole tracking time.

## Ideas weighed without a simulation

- Neutralisation with capacitors or dummy devices on hold needs a node that falls while the tail rises. Every node of the comparator that moves during the approach (tail, ramp, n1) rises, so a capacitor or dummy from hold to any of them adds to the kick. An inverting stage to make such a node would have to be linear over 0.35 V and match the overlap capacitance to about 10% at every corner.
- A PMOS cascode between the tail and the hold-side source does not isolate the source. In weak inversion the cascode and the input device both follow an exponential law, so their shared node tracks the tail until the input device is fully off, more than about 150 mV before the crossing. The 0.10 V case and the turn-on charge near the crossing stay as they are.
- A small constant sink on hold that cancels the linear part of the kick on purpose gives a droop that scales as the ramp capacitance over the hold capacitance, which is the same at every corner. The kick scales as the MOS capacitance over the hold capacitance and varies from 0.9 mV to 1.6 mV across the corners, so about 0.35 mV (1.8 ns) would remain. Such a sink of about 2.4 nA would also be far over the 70 pA leakage budget of the hold node.

## What remains

While the hold-side gate sits on the hold capacitor and its source follows the ramp, the row needs a shift difference below about 0.2 mV at 3.3 pF. From the fit above, that needs a width of about 7u at minimum length, and a pair of that area is far over 100 uV. The split tail of attempt 10 removes most of the spread at three corners without a larger hold capacitor, and it is the arrangement to carry on with. It needs its transconductance back (a wider link at minimum length, with its overlap kept small) or the noise of the sinks, loads and second stage cut by about half, and its delay at ss_cold brought down. A hold buffer as in attempts 4 to 6 would need a level that follows the hold to within about 0.1 mV over the range and noise well under 40 uV.
