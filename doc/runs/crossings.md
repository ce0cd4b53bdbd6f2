# Crossing runs

Made by `make crossings` (python3 bench/crossing_runs.py) on 2026-12-21, with the configuration bench/crossings.toml, on schematics with estimated wire loads. gain_trim runs at the supply and temperature of the crossing with the trim found at 1.2 V and 27 C of the same process and passives, and fine_code over two mismatch samples. This file is written by bench/crossing_runs.py.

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
| ss_cold | sampler | sampler_switch | row sampler_leakage, met on the schematic: 3.72867 pA (at most 70) at ss_cold |
| ss_cold | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0352256 LSB (at most 0.5) at ss_cold |
| ss_cold | sampler | sampler_noise | row sampler_ktc, met on the schematic: 33.0355 uV (at most 50) at ss_cold |
| ss_cold | ramp | gain_trim | row gain_error, met on the schematic: 0.2445 % FS (at least -0.5, at most 0.5) at ss_cold temp=-40.0 vdd=1.08 |
| ss_cold | comparator | comp_noise | row comp_noise, met on the schematic: 60.4409 uV (at most 100) at ss_cold |
| ss_cold | comparator | comp_delay | row delay_spread, met on the schematic: 0.226 ns (at least -1.25, at most 1.25) at ss_cold |
| ss_cold | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ss_cold sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0479 fine LSB (at most 0.3) at ss_cold sample 2; 2 values from 0.0325 to 0.0479 |
| ff_hot_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 57.5584 pA (at most 70) at ff_hot_low |
| ff_hot_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.00086016 LSB (at most 0.5) at ff_hot_low |
| ff_hot_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 48.2507 uV (at most 50) at ff_hot_low |
| ff_hot_low | ramp | gain_trim | row gain_error, met on the schematic: 0.0469 % FS (at least -0.5, at most 0.5) at ff_hot_low temp=125.0 vdd=1.08 |
| ff_hot_low | comparator | comp_noise | row comp_noise, met on the schematic: 96.1614 uV (at most 100) at ff_hot_low |
| ff_hot_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.9526 ns (at least -1.25, at most 1.25) at ff_hot_low |
| ff_hot_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_hot_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0005 fine LSB (at most 0.3) at ff_hot_low sample 2; 2 values from 0.0003 to 0.0005 |
| ff_cold_high | sampler | sampler_switch | row sampler_leakage, met on the schematic: 26.0873 pA (at most 70) at ff_cold_high |
| ff_cold_high | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.00090112 LSB (at most 0.5) at ff_cold_high |
| ff_cold_high | sampler | sampler_noise | row sampler_ktc, met on the schematic: 36.7597 uV (at most 50) at ff_cold_high |
| ff_cold_high | ramp | gain_trim | row gain_error, met on the schematic: -0.1614 % FS (at least -0.5, at most 0.5) at ff_cold_high temp=-40.0 vdd=1.32 |
| ff_cold_high | comparator | comp_noise | row comp_noise, met on the schematic: 65.1279 uV (at most 100) at ff_cold_high |
| ff_cold_high | comparator | comp_delay | row delay_spread, met on the schematic: 0.1841 ns (at least -1.25, at most 1.25) at ff_cold_high |
| ff_cold_high | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_cold_high sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0004 fine LSB (at most 0.3) at ff_cold_high sample 1; 2 values from 0.0004 to 0.0004 |
| ff_hot_wcs | sampler | sampler_switch | row sampler_leakage, met on the schematic: 66.2199 pA (at most 70) at ff_hot_wcs |
| ff_hot_wcs | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0016384 LSB (at most 0.5) at ff_hot_wcs |
| ff_hot_wcs | sampler | sampler_noise | row sampler_ktc, met on the schematic: 43.2548 uV (at most 50) at ff_hot_wcs |
| ff_hot_wcs | ramp | gain_trim | row gain_error, met on the schematic: 0.466 % FS (at least -0.5, at most 0.5) at ff_hot_wcs temp=125.0 vdd=1.32 |
| ff_hot_wcs | comparator | comp_noise | row comp_noise, met on the schematic: 92.6922 uV (at most 100) at ff_hot_wcs |
| ff_hot_wcs | comparator | comp_delay | row delay_spread, met on the schematic: 0.888 ns (at least -1.25, at most 1.25) at ff_hot_wcs |
| ff_hot_wcs | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ff_hot_wcs sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0004 fine LSB (at most 0.3) at ff_hot_wcs sample 2; 2 values from 0.0002 to 0.0004 |
| ss_cold_bcs | sampler | sampler_switch | row sampler_leakage, met on the schematic: 3.72867 pA (at most 70) at ss_cold_bcs |
| ss_cold_bcs | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.004096 LSB (at most 0.5) at ss_cold_bcs |
| ss_cold_bcs | sampler | sampler_noise | row sampler_ktc, met on the schematic: 36.751 uV (at most 50) at ss_cold_bcs |
| ss_cold_bcs | ramp | gain_trim | row gain_error, met on the schematic: -0.1813 % FS (at least -0.5, at most 0.5) at ss_cold_bcs temp=-40.0 vdd=1.08 |
| ss_cold_bcs | comparator | comp_noise | row comp_noise, met on the schematic: 63.857 uV (at most 100) at ss_cold_bcs |
| ss_cold_bcs | comparator | comp_delay | row delay_spread, met on the schematic: 0.2683 ns (at least -1.25, at most 1.25) at ss_cold_bcs |
| ss_cold_bcs | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at ss_cold_bcs sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0326 fine LSB (at most 0.3) at ss_cold_bcs sample 1; 2 values from 0.0324 to 0.0326 |
| sf_hot_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 46.664 pA (at most 70) at sf_hot_low |
| sf_hot_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0114688 LSB (at most 0.5) at sf_hot_low |
| sf_hot_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 43.353 uV (at most 50) at sf_hot_low |
| sf_hot_low | ramp | gain_trim | row gain_error, met on the schematic: 0.4136 % FS (at least -0.5, at most 0.5) at sf_hot_low temp=125.0 vdd=1.08 |
| sf_hot_low | comparator | comp_noise | row comp_noise, met on the schematic: 97.5682 uV (at most 100) at sf_hot_low |
| sf_hot_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.929 ns (at least -1.25, at most 1.25) at sf_hot_low |
| sf_hot_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at sf_hot_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0322 fine LSB (at most 0.3) at sf_hot_low sample 1; 2 values from 0.0317 to 0.0322 |
| fs_cold_low | sampler | sampler_switch | row sampler_leakage, met on the schematic: 5.9607 pA (at most 70) at fs_cold_low |
| fs_cold_low | sampler | sampler_settle | row sampler_settle, met on the schematic: 0.0077824 LSB (at most 0.5) at fs_cold_low |
| fs_cold_low | sampler | sampler_noise | row sampler_ktc, met on the schematic: 33.0338 uV (at most 50) at fs_cold_low |
| fs_cold_low | ramp | gain_trim | row gain_error, met on the schematic: 0.2645 % FS (at least -0.5, at most 0.5) at fs_cold_low temp=-40.0 vdd=1.08 |
| fs_cold_low | comparator | comp_noise | row comp_noise, met on the schematic: 62.5213 uV (at most 100) at fs_cold_low |
| fs_cold_low | comparator | comp_delay | row delay_spread, met on the schematic: 0.243 ns (at least -1.25, at most 1.25) at fs_cold_low |
| fs_cold_low | schmitt, phase_sampler | fine_code | row fine_bubbles, met on the schematic: 0 codes (at most 0) at fs_cold_low sample 1; 2 values from 0 to 0<br>row fine_transition, met on the schematic: 0.0004 fine LSB (at most 0.3) at fs_cold_low sample 2; 2 values from 0.0003 to 0.0004 |

Every row held at every crossing.
