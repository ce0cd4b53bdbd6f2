# Comparator arrangement trial

The first cut's comparator drew charge from the hold capacitor that grew with the input level, and missed delay_spread by about six times. Three arrangements that remove the charge at its cause were weighed: a follower front end (A), bottom-plate sampling with a fixed crossing level (B) and a split tail (C). A and C were designed and run at tt, ss_cold, ss_hot and ff_hot. B was weighed from the review's figures and not simulated. The design now carries A, with a folded second stage.

## Figures

Every figure comes from the project's own benches, run with `signoff sim signoff/severn_ramp.toml comp_delay comp_noise --corner tt,ss_cold,ss_hot,ff_hot` on a copy of the project that carried the comparator of each row. The supply current is that of the comparator alone at tt with the ramp below the held level, from an operating point with an ideal 2 uA sink on ibias (bias diode included).

| Comparator | delay_diff_ns tt / ss_cold / ss_hot / ff_hot | vn_in_uv tt / ss_cold / ss_hot / ff_hot | Supply at tt (uA) |
|---|---|---|---|
| First cut (PMOS pair on hold and ramp) | 6.39 / 5.68 / 6.88 / 7.67 | 67.4 / 53.2 / 81.2 / 91.8 | 17.2 |
| C, split tail, 12 uA a half, 4u x 0.18u link | 1.05 / 0.83 / 1.18 / 1.68 | 125.2 / 115.9 / 139.0 / 146.4 | 27.5 |
| A, followers into a diode-loaded NMOS pair | 0.20 / 0.27 / 0.65 / 0.02 | 91.9 / 76.1 / 122.8 / 114.1 | 33.0 |
| A, followers into a pair with source and diode loads (gain 3) | 0.61 / 0.62 / 1.09 / 0.41 | 74.6 / 59.9 / 94.7 / 93.3 | 35.8 |
| A, followers into a folded stage (the design) | 0.24 / 0.23 / 0.54 / 0.78 | 76.6 / 60.4 / 94.8 / 95.4 | 35.9 |

The specification's limits are 1.25 ns for delay_diff_ns and 100 uV for vn_in_uv. The shift of the held level at the crossing differs between 0.1 V and 0.35 V by 0.12 mV to 0.33 mV with C and by less than 0.01 mV with every version of A.

The designs, versions and noise break-downs behind these rows are in comparator-split-tail.md (C) and comparator-follower-front-end.md (A, all three second stages).

## Why A with a folded stage

C keeps the hold-side input device, and its link trades transconductance against kick. Its share of the tail comes from the same weak-inversion ratio as its conductance at balance, so the transconductance returns only as fast as the kick does, and the link starts partly unsaturated at a 0.1 V input. Seventeen versions left the noise 16% to 46% over the limit and the spread over it at ff_hot.

A removes the charge at its cause: the hold-side follower keeps its current and every terminal voltage during the ramp. Its cost is noise, because the followers and the second-stage pair both reach the input with a weight near 1. With diode loads the loads and the output stage added as much again, and the noise missed its limit at the hot corners. Gain in the second stage fixes that. Source and diode loads reached a gain of about 3 but left 1.09 ns of spread at ss_hot, because the pair's drain conductance changes with the held level against the small diode gm. The folded stage keeps the pair's drains a saturation voltage below vdd, which leaves the pair 0.3 V at 0.35 V input, ss_cold, against 0.084 V with diode loads. It gives the most margin on delay_spread (0.78 ns at worst) at the same noise and current, and its delay difference changes least with temperature within a process (0.24 ns at tt against 0.54 ns and 0.78 ns at 125 C), which the gain_error row needs.

The design target for comp_noise was 80 uV at 125 C. The chosen comparator meets the limit of 100 uV at every corner with 95.4 uV at ff_hot, and meets 80 uV only at tt and ss_cold. Reaching 80 uV at 125 C needs about 1.4 times the current in the followers, the pair and the folding sources, which the analog power line does not leave.

## Why not B

B samples the input on the bottom plate of the hold capacitor and always decides at a fixed level vref, so the comparator's kick does not depend on the input. The review of the revised plan (findings V1 to V3 and V7 in the design review) put numbers on its costs. The switch from the comparator input to vref sits near threshold at ss_cold and 1.08 V, so it needs either a boosted gate or vref at 0.40 V or below. vref lies in series with the tracking loop and needs 15 uA to 20 uA to stay under 2 kOhm, which is as much as A's whole extra current. A diode cannot hold vref in its window at every corner, so vref needs a buffered reference. B also changes the sampler, the logic's switch lines and every converter bench. A met delay_spread at every corner on its first version, so B was not carried further.
