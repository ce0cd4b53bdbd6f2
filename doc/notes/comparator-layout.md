# Comparator layout

The comparator is drawn in rows of kit PCells, each row with a Metal1 bus and its ties on one side and a routing channel on the other. You build it with `make build/gds/comparator.gds` and check it with `signoff run signoff/comparator.toml`, which runs DRC, LVS, capacitance extraction and the noise row at the four corners on the extracted netlist, in under a minute. The netlist that it simulates is Magic's with the fingers merged back into multi-finger devices (doc/notes/comparator-extracted-fingers.md).

## Floorplan

The block is 251.7 um x 105.3 um (26,517 um2). Rows are listed from the top.

| Row | Devices | Width |
|---|---|---|
| 1 | PMOS mirror array: xmph, xmpr, xmb | 249 um |
| 2 | PMOS mirror array: xmsh, xmsr, xmnb | 249 um |
| 3 | PMOS mirror array: xmsr, xmsh, xmcp, xmot, xmkp | 237 um |
| 4 | PMOS mirror array: xmpr, xmph, xmb | 249 um |
| 5 | xmqd, xmfh and xmfr wells, xmqa/xmqb, xm5a/xm5b, xm8a/xm8b, xm6a/xm6b/xm7a/xm7b, xcout, xm1/xm2 | 193 um |
| 6 | xmka/xmkb upper half, then xmda/xmdb | 103 um |
| 7 | xmda/xmdb, then xmka/xmkb lower half (flipped) | 103 um |
| 8 | xmcd/xmkd, xmqn/xmnd/xmt, xmc | 127 um |

The four mirror rows take most of the area, because every mirror finger is 12 um long. The second stage is grouped in the middle of row 5. The cascodes and the output pair sit directly above the centre of rows 6 and 7, and the output mirrors xm6/xm7 sit beside xm8a/xm8b, so na, nb, pg and out stay inside one channel. The 42 fF output capacitor (cap_cmim 5.3u x 5.3u) is placed right of the output mirrors, with its top plate reached through TopVia1 and TopMetal1.

Rows 6 and 7 share one routing channel. Row 7 is drawn flipped, with its vss bus and ties below and its gate bars above, so its drops rise into the same channel that row 6 drops into. la and lb then each need one track of about 70 um to 85 um instead of one across a 187 um row.

The comparator schematic has no replica and no vref bypass capacitor, although earlier plans named both, so neither is drawn.

## Matching

- The mirror array is one PCell a row of 2u x 12u fingers sharing their vdd sources, with a dummy finger at each end of every row. xmph/xmpr and xmsh/xmsr alternate unit by unit, and rows 1 and 4 are mirror images, so each pair has a common centroid over the array.
- xmfh and xmfr sit in two wells of the same size, each tied to its own source (fh, fr) and mirrored about the gap between them. Each well has a dummy finger at each end, and the well ties of fh and fr leave on the facing sides of the two wells.
- xm1/xm2 are one row of 32 fingers in ABBA pairs around shared tail sources, with dummies at the ends.
- xmka/xmkb are two ABBA halves of 1u x 8u fingers, one in row 6 and one in row 7, each with end dummies. The load diodes are a crossed quad of single fingers: row 6 ends with xmda then xmdb, and row 7 starts with xmdb then xmda. The two rows are placed at the same x, so sinks and diodes share one centre between the rows.
- xmqa/xmqb are ABBA units. The output pair xm5a/xm5b uses ABBA fingers in its own otail well. xm6a/xm7a and xm6b/xm7b are mirror-image units, and xm8a/xm8b share one vdd source.

Each dummy has its gate, source and drain on the bus net of its row, so LVS drops it, and the schematic needs no dummy devices. Every finger keeps the width that it has in the schematic, so the narrow-width behaviour of the mirror ratios is the same in the extracted netlist.

## Routing

Source and drain strips on the bus net run to the bus in Metal1. Every other strip, and every gate bar, drops in Metal2 to a Metal3 track in the channel next to it. A net that appears in several channels has a Metal4 spine, placed over its own drops. The slow nodes (out, na, nb, pg, la, lb, otail) get the top tracks of each channel and an empty track between each other, and their spines are placed first. hold and ramp each use one short track under their own follower, and no out wiring runs in the follower region.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal4 | spine near the right end of the mirror rows |
| vss | Metal4 | spine left of the output capacitor |
| ibias | Metal4 | spine over the mirror array |
| out | Metal4 | spine between the output mirrors and the output capacitor |
| hold | Metal3 | track under the xmfh gate bar |
| ramp | Metal3 | track under the xmfr gate bar |

## Results

DRC (the kit's KLayout deck) and LVS (Magic and netgen, 35 devices and 6 ports) are clean. Signoff reports 977 fF of wiring capacitance over all nets, of which most is on the supplies, the bias lines and the follower and folding nodes. The wiring on the signal nodes is listed below, as the sum of each node's coupling to every other net in the extracted netlist, for the first cut (seven rows) and for this floorplan.

| Node | First cut (fF) | Now (fF) |
|---|---|---|
| out (besides the MIM) | 9.2 | 6.2 |
| na, nb | 8.5, 7.8 | 6.9, 6.5 |
| pg | 7.8 | 5.5 |
| la, lb | 26.4, 27.9 | 21.9, 23.0 |
| otail | 12.4 | 10.5 |
| fa, fb | 95.0, 94.7 | 97.6, 96.0 |
| fh, fr | 100.5, 95.0 | 102.9, 96.7 |

out, na, nb and pg are now under 8 fF. la and lb are still near 22 fF, because the 20 sink and diode fingers of 8 um length span about 100 um even on a shared channel, and the la and lb tracks run about 45 um more through the channel of row 5 and down their spines. fa and fb stay near 96 fF, because every folding source is a 12 um finger in rows 1 and 4 of the mirror array, so their tracks run the full 249 um twice. Both need a different device arrangement, not shorter rows, to reach 8 fF.

The noise row runs the comparator testbench for this block. It places the comparator alone in an open-loop servo with out at vdd/2, loads out with a 3.3u x 3.3u MIM (16 fF) for the Schmitt trigger input, and integrates the input-referred noise from 100 Hz to 1/(2 td). Here td is the delay from the ramp crossing the held level at 195.3 V/ms to out crossing vdd/2. An AC run of the trigger schematic at tt reads 15 fF to 17 fF at its input between 0.1 V and 0.9 V. The limit is the specification's comparator noise limit of 100 uV (0.4 LSB of 244 uV), held by the block alone, because the converter's own comp_noise row adds only the trigger and the phase sampler around it.

The schematic columns come from `signoff sim signoff/comparator.toml comparator_noise --schematic` at each corner on the schematic without wire loads, the unmerged columns from `signoff run signoff/comparator.toml` on Magic's netlist of this floorplan (commit 87ba6ec), and the merged columns from the CI run of c794993, which signs the block off.

| Corner | Delay, schematic (ns) | Delay, unmerged (ns) | Delay, merged (ns) | Noise, schematic (uV) | Noise, unmerged (uV) | Noise, merged (uV) |
|---|---|---|---|---|---|---|
| tt | 72.0 | 83.9 | 82.5 | 83.5 | 79.1 | 79.1 |
| ss_cold | 72.1 | 83.6 | 82.3 | 67.6 | 64.1 | 64.0 |
| ss_hot | 81.3 | 94.3 | 92.7 | 103.4 | 95.2 | 97.9 |
| ff_hot | 80.5 | 90.4 | 89.3 | 101.1 | 95.8 | 95.7 |

The extracted delay is 10 ns to 13 ns longer than the schematic's, against 12 ns to 16 ns for the first cut (87.3 ns at tt and 97.7 ns at ss_hot). The merged netlist is 1.1 ns to 1.6 ns faster than the unmerged one, and at ss_hot that leaves 2.1 uV of margin to the limit.

## Delay against noise

A shorter delay widens the noise band, and the schematic alone exceeds the limit at ss_hot and ff_hot. The extracted netlist of the first cut was run again with the wiring of out, na, nb, pg, la and lb scaled down, to find where the row fails.

| Scale | Delay at tt (ns) | Delay at ss_hot (ns) | Noise at ss_hot (uV) |
|---|---|---|---|
| 1.0 (first cut) | 87.3 | 97.7 | 95.3 |
| 0.5 | 79.8 | 90.1 | 97.9 |
| 0.3 | 76.7 | 87.1 | 100.7 |

A delay within 5 ns of the schematic's at tt (77 ns or less) therefore fails the noise row at ss_hot with the present devices. The layout can give at most about 6 ns more before the row fails. To go further, the circuit itself must change, for example a larger xcout, which sets the delay and the noise band together.

## Not run

Wire resistance (the extraction is capacitance only), antenna and density rules were not run on this layout, and this configuration runs no mismatch samples. The converter's configuration simulates the extracted netlist in every bench (comp_delay, comp_noise, gain_trim and the converter decks), and its results are in the README.
