# Extracted rows against the schematics

The comparator, the Schmitt trigger and the gated phase sampler are simulated from their extracted netlists (capacitance only, the comparator's fingers merged) in every bench of signoff/severn_ramp.toml. The table compares the four rows that the specification states on extracted layout. The extracted figures come from the CI run of b44430a, and the schematic figures from the CI run of fd78ff5, whose schematics carried estimated wire loads.

| Row | Limit | Schematic, worst (range) | Extracted, worst (range) |
|---|---|---|---|
| delay_spread | 1.25 ns | 0.78 ns at ff_hot (0.23 to 0.78) | 0.65 ns at ff_hot (0.26 to 0.65) |
| comp_noise | 100 uV | 95.4 uV at ff_hot (60.4 to 95.4) | 95.1 uV at ss_hot (60.5 to 95.1) |
| fine_bubbles, 20 samples at ss_cold and ss_hot | 0 | 0 | 0 |
| fine_transition, 20 samples at ss_cold and ss_hot | 0.3 fine LSB | 0.057 at ss_cold, sample 17 | 0.033 at ss_cold, sample 17 |

## Comparator delay

The comparator and Schmitt delay at the nominal slope grew by about 10 ns at every corner. comp_delay reads 86.9 ns at tt, 93.8 ns at ss_cold, 99.8 ns to 100.3 ns at ss_hot and 90.3 ns to 91.0 ns at ff_hot, against 82.6 ns at tt on the schematic with wire loads (`signoff sim signoff/severn_ramp.toml comp_delay --corner tt` on ab4e81c). `make core` prints 86.9 ns beside 77.4 ns on today's schematics, which no longer carry wire loads. The wiring on the comparator's slow nodes adds to the 42 fF output capacitor: about 22 fF on each of la and lb, 6 fF on out and 5 fF to 7 fF on na, nb and pg, with about 97 fF on each of the folding nodes fa and fb, whose 12 um folding sources are spread over the mirror array. Scaling the wiring of out, na, nb, pg, la and lb by 0.5 in the first floorplan's netlist took 7.5 ns off the delay at tt (doc/notes/comparator-layout.md). The longer delay narrows the noise band, and comp_noise moved by less than 1 uV at its worst corner, which is now ss_hot. The delay difference between 0.1 V and 0.35 V fell at ff_hot from 0.78 ns to 0.65 ns. Why it fell was not traced.

At ss_hot the delay reaches 100.3 ns, 0.3 ns over the 100 ns that the plan budgets for it. The offset trim absorbs the delay, and convert_corners still reads every code within 0 LSB of its stop time at ss_hot, but the margin of the counting window at full scale is 7 ns there.

## Fine code

The fine transitions moved closer to their grid (0.033 against 0.057 fine LSB at the same sample). The four slices are drawn identically, with equal wires on ph0 to ph3, q0 to q3 and the two clock trees, and their nets agree within 0.1 fF. The stop-to-q delay grew from 181 ps to 273 ps at tt in the phase sampler's own bench (doc/notes/phase_sampler-layout.md). It is common to the four latches and falls into the offset.

## Wires between the blocks

The wire from the Schmitt trigger's out to the phase sampler's stop lies outside both drawn blocks, and the Schmitt trigger's schematic no longer carries its 10 fF estimate. The converter's top (circuit/severn_ramp.sp) carries 8 fF for it, so the whole-converter benches include it, while comp_delay, comp_noise and fine_code, which join the blocks in the bench, have no load on that wire.
