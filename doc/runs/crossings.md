# Crossing runs

Made by `make crossings` (python3 bench/crossing_runs.py) on 2026-12-21, at commit 58a3d76, with the configuration bench/crossings.toml, the comparator, Schmitt trigger and phase sampler from their extracted netlists and the sampler and ramp from their schematics with estimated wire loads. gain_trim runs at the supply and temperature of the crossing with the trim found at 1.2 V and 27 C of the same process and passives, and fine_code over two mismatch samples. This file is written by bench/crossing_runs.py.

| Crossing | Conditions |
|---|---|
| ss_cold | ss devices, -40 C, 1.08 V, passives wcs |
| ff_hot_low | ff devices, 125 C, 1.08 V, passives bcs |
| ff_cold_high | ff devices, -40 C, 1.32 V, passives bcs |
| ff_hot_wcs | ff devices, 125 C, 1.32 V, passives wcs |
| ss_cold_bcs | ss devices, -40 C, 1.08 V, passives bcs |
| sf_hot_low | slow nmos and fast pmos, 125 C, 1.08 V, passives wcs |
| fs_cold_low | fast nmos and slow pmos, -40 C, 1.08 V, passives wcs |

| Crossing | Block | Bench | Result |
|---|---|---|---|
| ss_cold | sampler | sampler_switch | row sampler_leakage, met on the schematic: 2.90977 pA (at most 70) at ss_cold |
| ss_cold | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0364544 LSB (at most 0.5) at ss_cold |
| ss_cold | sampler | sampler_noise | row sampler_ktc, met on the schematic: 32.9304 uV (at most 50) at ss_cold |
| ss_cold | ramp | gain_trim | row gain_error, met on the schematic: 0.2422 % FS (at least -0.5, at most 0.5) at ss_cold temp=-40.0 vdd=1.08 |
| ss_cold | comparator | comp_noise | row comp_noise, met on the schematic: 62.093 uV (at most 100) at ss_cold |
| ss_cold | comparator | comp_delay | row delay_spread, met on the schematic: 0.323 ns (at least -1.25, at most 1.25) at ss_cold<br>row sleep_hold_shift, met on the schematic: 0.00074 mV (at least -0.2, at most 0.2) at ss_cold<br>row sleep_wake_delay, met on the schematic: -0.076 ns (at least -0.1, at most 0.1) at ss_cold<br>row sleep_zero_stop, met on the schematic: 885.658 ns (at least 10) at ss_cold |
| ss_cold | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ss_cold sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0323 fine LSB (at most 0.3) at ss_cold sample 2; 2 values from 0.0322 to 0.0323 |
| ff_hot_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 50.0009 pA (at most 70) at ff_hot_low |
| ff_hot_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.12247 LSB (at most 0.5) at ff_hot_low |
| ff_hot_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 48.0085 uV (at most 50) at ff_hot_low |
| ff_hot_low | ramp | gain_trim | row gain_error, met on the schematic: 0.0227 % FS (at least -0.5, at most 0.5) at ff_hot_low temp=125.0 vdd=1.08 |
| ff_hot_low | comparator | comp_noise | row comp_noise, met on the schematic: 94.0003 uV (at most 100) at ff_hot_low |
| ff_hot_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.686 ns (at least -1.25, at most 1.25) at ff_hot_low<br>row sleep_hold_shift, met on the schematic: 0.00063 mV (at least -0.2, at most 0.2) at ff_hot_low<br>row sleep_wake_delay, missed on the schematic: 0.136 ns (at least -0.1, at most 0.1) at ff_hot_low<br>row sleep_zero_stop, met on the schematic: 967.74 ns (at least 10) at ff_hot_low |
| ff_hot_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_hot_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0398 fine LSB (at most 0.3) at ff_hot_low sample 1; 2 values from 0.0396 to 0.0398 |
| ff_cold_high | sampler | sampler_switch | row sampler_leakage, met on the schematic: 18.6168 pA (at most 70) at ff_cold_high |
| ff_cold_high | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0014336 LSB (at most 0.5) at ff_cold_high |
| ff_cold_high | sampler | sampler_noise | row sampler_ktc, met on the schematic: 36.6266 uV (at most 50) at ff_cold_high |
| ff_cold_high | ramp | gain_trim | row gain_error, met on the schematic: -0.1947 % FS (at least -0.5, at most 0.5) at ff_cold_high temp=-40.0 vdd=1.32 |
| ff_cold_high | comparator | comp_noise | row comp_noise, met on the schematic: 63.3741 uV (at most 100) at ff_cold_high |
| ff_cold_high | comparator | comp_delay | row delay_spread, met on the schematic: 0.159 ns (at least -1.25, at most 1.25) at ff_cold_high<br>row sleep_hold_shift, met on the schematic: 0.00235 mV (at least -0.2, at most 0.2) at ff_cold_high<br>row sleep_wake_delay, met on the schematic: 0.047 ns (at least -0.1, at most 0.1) at ff_cold_high<br>row sleep_zero_stop, met on the schematic: 936.301 ns (at least 10) at ff_cold_high |
| ff_cold_high | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_cold_high sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0317 fine LSB (at most 0.3) at ff_cold_high sample 1; 2 values from 0.0316 to 0.0317 |
| ff_hot_wcs | sampler | sampler_switch | row sampler_leakage, met on the schematic: 58.5469 pA (at most 70) at ff_hot_wcs |
| ff_hot_wcs | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0524288 LSB (at most 0.5) at ff_hot_wcs |
| ff_hot_wcs | sampler | sampler_noise | row sampler_ktc, met on the schematic: 43.0738 uV (at most 50) at ff_hot_wcs |
| ff_hot_wcs | ramp | gain_trim | row gain_error, met on the schematic: 0.4137 % FS (at least -0.5, at most 0.5) at ff_hot_wcs temp=125.0 vdd=1.32 |
| ff_hot_wcs | comparator | comp_noise | row comp_noise, met on the schematic: 90.5214 uV (at most 100) at ff_hot_wcs |
| ff_hot_wcs | comparator | comp_delay | row delay_spread, met on the schematic: 0.667 ns (at least -1.25, at most 1.25) at ff_hot_wcs<br>row sleep_hold_shift, met on the schematic: 0.00341 mV (at least -0.2, at most 0.2) at ff_hot_wcs<br>row sleep_wake_delay, met on the schematic: 0.096 ns (at least -0.1, at most 0.1) at ff_hot_wcs<br>row sleep_zero_stop, met on the schematic: 849.491 ns (at least 10) at ff_hot_wcs |
| ff_hot_wcs | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_hot_wcs sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0314 fine LSB (at most 0.3) at ff_hot_wcs sample 1; 2 values from 0.0314 to 0.0314 |
| ss_cold_bcs | sampler | sampler_switch | row sampler_leakage, met on the schematic: 2.90977 pA (at most 70) at ss_cold_bcs |
| ss_cold_bcs | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0053248 LSB (at most 0.5) at ss_cold_bcs |
| ss_cold_bcs | sampler | sampler_noise | row sampler_ktc, met on the schematic: 36.6109 uV (at most 50) at ss_cold_bcs |
| ss_cold_bcs | ramp | gain_trim | row gain_error, met on the schematic: -0.2115 % FS (at least -0.5, at most 0.5) at ss_cold_bcs temp=-40.0 vdd=1.08 |
| ss_cold_bcs | comparator | comp_noise | row comp_noise, met on the schematic: 63.83 uV (at most 100) at ss_cold_bcs |
| ss_cold_bcs | comparator | comp_delay | row delay_spread, met on the schematic: 0.312 ns (at least -1.25, at most 1.25) at ss_cold_bcs<br>row sleep_hold_shift, met on the schematic: 0.00042 mV (at least -0.2, at most 0.2) at ss_cold_bcs<br>row sleep_wake_delay, met on the schematic: -0.018 ns (at least -0.1, at most 0.1) at ss_cold_bcs<br>row sleep_zero_stop, met on the schematic: 957.184 ns (at least 10) at ss_cold_bcs |
| ss_cold_bcs | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ss_cold_bcs sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0323 fine LSB (at most 0.3) at ss_cold_bcs sample 2; 2 values from 0.0322 to 0.0323 |
| sf_hot_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 41.6982 pA (at most 70) at sf_hot_low |
| sf_hot_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0155648 LSB (at most 0.5) at sf_hot_low |
| sf_hot_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 43.1721 uV (at most 50) at sf_hot_low |
| sf_hot_low | ramp | gain_trim | row gain_error, met on the schematic: 0.3888 % FS (at least -0.5, at most 0.5) at sf_hot_low temp=125.0 vdd=1.08 |
| sf_hot_low | comparator | comp_noise | row comp_noise, met on the schematic: 94.9447 uV (at most 100) at sf_hot_low |
| sf_hot_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.84 ns (at least -1.25, at most 1.25) at sf_hot_low<br>row sleep_hold_shift, met on the schematic: 0.0071 mV (at least -0.2, at most 0.2) at sf_hot_low<br>row sleep_wake_delay, met on the schematic: 0.065 ns (at least -0.1, at most 0.1) at sf_hot_low<br>row sleep_zero_stop, met on the schematic: 886.476 ns (at least 10) at sf_hot_low |
| sf_hot_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at sf_hot_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.032 fine LSB (at most 0.3) at sf_hot_low sample 1; 2 values from 0.0316 to 0.032 |
| fs_cold_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 4.52806 pA (at most 70) at fs_cold_low |
| fs_cold_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0098304 LSB (at most 0.5) at fs_cold_low |
| fs_cold_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 32.9282 uV (at most 50) at fs_cold_low |
| fs_cold_low | ramp | gain_trim | row gain_error, met on the schematic: 0.2467 % FS (at least -0.5, at most 0.5) at fs_cold_low temp=-40.0 vdd=1.08 |
| fs_cold_low | comparator | comp_noise | row comp_noise, met on the schematic: 62.4969 uV (at most 100) at fs_cold_low |
| fs_cold_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.298 ns (at least -1.25, at most 1.25) at fs_cold_low<br>row sleep_hold_shift, met on the schematic: 0.00115 mV (at least -0.2, at most 0.2) at fs_cold_low<br>row sleep_wake_delay, met on the schematic: -0.045 ns (at least -0.1, at most 0.1) at fs_cold_low<br>row sleep_zero_stop, met on the schematic: 904.965 ns (at least 10) at fs_cold_low |
| fs_cold_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at fs_cold_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0327 fine LSB (at most 0.3) at fs_cold_low sample 1; 2 values from 0.0326 to 0.0327 |

Missed or not judged: comp_delay at ff_hot_low.
