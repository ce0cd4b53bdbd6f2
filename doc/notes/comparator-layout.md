# Comparator layout

The comparator is drawn in rows of kit PCells, each row with a Metal1 bus and its ties on one side and a routing channel on the other. You build it with `make build/gds/comparator.gds` and check it with `signoff run signoff/comparator.toml -j 2`, which runs DRC, LVS, capacitance extraction and the noise row at the four corners on the extracted netlist in about two minutes. The netlist that it simulates is Magic's with the fingers merged back into multi-finger devices (doc/notes/comparator-extracted-fingers.md). The schematic carries no estimated wire loads, because the drawn block is simulated from its extraction.

## Floorplan

The block is 257.4 um x 119.3 um (30,707 um2). Rows are listed from the top.

| Row | Devices | Width |
|---|---|---|
| 1 | PMOS mirror array: xmph, xmpr, xmb | 254 um |
| 2 | PMOS mirror array: xmsh, xmsr, xmnb | 249 um |
| 3 | PMOS mirror array: xmsr, xmsh, xmcp, xmqdo, xmot, xmkp | 239 um |
| 4 | PMOS mirror array: xmpr, xmph, xmb | 254 um |
| 5 | xmqd, xmfh and xmfr wells, xmqa/xmqb, xm5a/xm5b, xmqso, xm8a/xm8b, xmqup, xmqur, xmqlo, xm6a/xm6b/xm7a/xm7b, xcout, xm1/xm2, then xmqsa/xmqsb and xmqda/xmqdb flipped at the right end | 255 um |
| 6 | xmka/xmkb upper half, then xmda/xmdb | 103 um |
| 7 | xmda/xmdb, then xmka/xmkb lower half (flipped) | 103 um |
| 6 to 7, right | xmbna/xmbnb upright; xmrp, xmi3p, xmrn, xmi3n and xcdelay beside them | 40 um |
| 8 | xmcd/xmkd, xmqn/xmnd/xmt, xmc | 127 um |
| 9 | xrdelay, straight | 225 um |

The four mirror rows take most of the area, because every mirror finger is 12 um long. The second stage is grouped in the middle of row 5. The cascodes and the output pair sit directly above the centre of rows 6 and 7, and the output mirrors xm6/xm7 sit beside xm8a/xm8b, so na, nb, pg and out stay inside one channel. The 42 fF output capacitor (cap_cmim 5.3u x 5.3u) is placed right of the output mirrors, with its top plate reached through TopVia1 and TopMetal1.

Rows 6 and 7 share one routing channel. Row 7 is drawn flipped, with its vss bus and ties below and its gate bars above, so its drops rise into the same channel that row 6 drops into. la and lb then each need one track of about 70 um to 85 um instead of one across a 187 um row.

## Sleep devices

Each folding source now has its own source node (pfa, pfb) and drain node (nfa, nfb). Its units in rows 1 and 4 are therefore separate PCells with pfa or pfb on both outer strips, where they used to share vdd sources with their neighbours. That adds a diffusion break at every unit and makes rows 1 and 4 4.8 um longer, and the merged xmph and xmpr carry 10.9 um2 of source junction instead of 6.7 um2. xmot is a PCell of its own in row 3 for the same reason.

The folding source switches sit at the right end of row 5, drawn flipped, so that they drop up into the channel of row 4, where pfa, pfb, nfa and nfb already run. fa and fb then climb one spine from row 5's channel to meet them, and none of the four switch nodes reaches row 5's channel. The switches are placed under the dummy at the right end of row 4 (x = 240.9 um to 254.8 um), where no drop comes down into that channel, because a drop from above that ends on a low track would cross the track of a switch drop from below (doc/notes/comparator-switch-drops.md).

The output tail's drain switch xmqdo sits beside xmot in row 3, so that otail keeps one spine to the output pair and not stays a short track. xmqso, a 4u finger, is too wide for a mirror row and sits in row 5 with the pull-up. xmqup sits next to xm8b on pup, and xmqur and xmqlo open the output mirrors' segment next to out. pup takes the track right under out, with no empty track between the two, because they are joined through the pull-up switch.

The bleeds are 0.15u x 40u single fingers, too long for any row near the output stage. They stand upright right of the sinks, under the right end of the output mirrors, with their drains on top at the height of na and nb in row 5's channel and their sources at the bottom. Two well ties sit between the two fingers, because no part of a finger may lie more than 20 um from one (doc/notes/comparator-bleed-well-ties.md).

The wake delay (xmrp, xmrn), its inverter (xmi3p, xmi3n) and xcdelay (cap_cmim 11.5u x 11.5u) sit right of the bleeds, on a channel of their own under the sinks' channel. The bleeds' sources and gates drop into the same channel. xrdelay is drawn straight along the bottom of the block, from x = 0.8 um to 225.6 um. ready rises from its right end to the delay channel, and rtop returns from its left end in Metal3 over the body. A bent rhigh would simulate another length (doc/notes/comparator-bent-rhigh.md).

## Matching

- The mirror array is one row of 2u x 12u fingers in units of two, with a dummy finger at each end of every row. xmph/xmpr and xmsh/xmsr alternate unit by unit, and rows 1 and 4 are mirror images, so each pair has a common centroid over the array. The units of xmph and xmpr are PCells of their own, but keep their order.
- xmfh and xmfr sit in two wells of the same size, each tied to its own source (fh, fr) and mirrored about the gap between them. Each well has a dummy finger at each end, and the well ties of fh and fr leave on the facing sides of the two wells.
- xm1/xm2 are one row of 32 fingers in ABBA pairs around shared tail sources, with dummies at the ends.
- xmka/xmkb are two ABBA halves of 1u x 8u fingers, one in row 6 and one in row 7, each with end dummies. The load diodes are a crossed quad of single fingers: row 6 ends with xmda then xmdb, and row 7 starts with xmdb then xmda. The two rows are placed at the same x, so sinks and diodes share one centre between the rows.
- xmqa/xmqb are ABBA units. The output pair xm5a/xm5b uses ABBA fingers in its own otail well. xm6a/xm7a and xm6b/xm7b are mirror-image units, and xm8a/xm8b share one vdd source between two dummies.
- xmqsa/xmqsb are one PCell of 16 fingers of 4u x 0.13u in ABBA pairs on shared vdd sources (ABBAABBA), with dummies at the ends. xmqda and xmqdb are mirror images at the two ends of that PCell, so the segment is symmetric about its centre with a and b exchanged.
- pfa, nfa, pfb and nfb take mirrored track orders under rows 1 and 4 (nfa, pfa, pfb, nfb under row 1 and nfb, pfb, pfa, nfa under row 4), so each has the same neighbours over the two channels, and their four spines sit side by side over the switches.
- xmbna and xmbnb stand side by side in one well, mirror images of each other, with their gates joined between them.

Each dummy has its gate, source and drain on the bus net of its row, so LVS drops it, and the schematic needs no dummy devices. Every finger keeps the width that it has in the schematic, so the narrow-width behaviour of the mirror ratios is the same in the extracted netlist.

## Routing

Source and drain strips on the bus net run to the bus in Metal1. Every other strip, and every gate bar, drops in Metal2 to a Metal3 track in the channel next to it. A net that appears in several channels has a Metal4 spine, placed over its own drops. The slow nodes (out, pup, na, nb, pg, la, lb, otail) get the top tracks of each channel and an empty track between each other, and their spines are placed first. hold and ramp each use one short track under their own follower, and no out wiring runs in the follower region.

The gate of a 0.13 um finger lies 0.255 um from the strips beside it, too close for its own drop. Its drop goes under a strip on the bus instead, or past the end of the unit, where the next strip is on the bus (doc/notes/comparator-short-gate-drops.md). The drawing script refuses two drops of different nets whose Metal2 would touch, because the two would merge without a DRC error.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal4 | spine near the right end of the mirror rows |
| vss | Metal4 | spine over the bleeds, right of the sinks |
| ibias | Metal4 | spine over the mirror array |
| out | Metal4 | spine over the output mirrors |
| sleep | Metal4 | spine over the folding source switches |
| hold | Metal3 | track under the xmfh gate bar |
| ramp | Metal3 | track under the xmfr gate bar |

## Results

DRC (the kit's KLayout deck) finds no violation, and LVS (Magic and netgen) matches 52 devices and 7 ports. Signoff reports 1,288 fF of wiring capacitance over all nets, against 977 fF before the sleep devices. The increase comes from the new nets: pfa and pfb along rows 1 and 4 (84.6 fF and 83.2 fF, 35.9 fF of it between the two), the second half of each folding node, the sleep lines and the wake delay, and the resistor body, which Magic extracts as a floating net with 31 fF, almost all of it to vss.

The wiring on the signal nodes is listed below, as the sum of each node's coupling to every other net in the extracted netlist (`python3 layout/node_wiring.py build/extracted/comparator_merged.spice out pup na nb pg la lb otail not fa nfa pfa fb nfb pfb fh fr`). The first column is the floorplan before the sleep devices (c794993), as the previous version of this note gave it, and the second is this floorplan, from `make layout` on f7f1f3e.

| Node | Before (fF) | Now (fF) |
|---|---|---|
| out (besides the MIM) | 6.2 | 7.1 |
| pup | | 2.5 |
| na, nb | 6.9, 6.5 | 9.0, 8.5 |
| pg | 5.5 | 6.3 |
| la, lb | 21.9, 23.0 | 22.8, 23.7 |
| otail, not | 10.5 | 12.1, 4.3 |
| fa, fb | 97.6, 96.0 | 65.0, 64.7 |
| nfa, nfb | | 61.6, 62.0 |
| pfa, pfb | | 84.6, 83.2 |
| fh, fr | 102.9, 96.7 | 107.9, 98.4 |

out, pup and pg stay under 8 fF. na and nb gain about 2 fF from the bleeds' drains and the pup track above them. la and lb gain about 0.8 fF, because row 5's channel has three more tracks (pup, pot and sleepo) that their drops and spines cross. otail and not together carry 16.4 fF, because the otail spine now crosses the wider channel of row 4. The folding node is split by the drain switch into fa and nfa, which together carry 127 fF against 98 fF before. a and b differ by at most 1.7% on each switch node (pfa against pfb).

The noise row runs the comparator testbench for this block. It places the comparator alone in an open-loop servo with out at vdd/2, loads out with a 3.3u x 3.3u MIM (16 fF) for the Schmitt trigger input, and integrates the input-referred noise from 100 Hz to 1/(2 td). Here td is the delay from the ramp crossing the held level at 195.3 V/ms to out crossing vdd/2, on a second instance that sleeps 20 ns into the run and wakes at slot D - 25 as in a frame. An AC run of the trigger schematic at tt reads 15 fF to 17 fF at its input between 0.1 V and 0.9 V. The limit is the specification's comparator noise limit of 100 uV (0.4 LSB of 244 uV), held by the block alone, because the converter's own comp_noise row adds only the trigger and the phase sampler around it.

The figures now come from `signoff run signoff/comparator.toml -j 2` on fb23195, which ends in SIGNOFF PASS. The figures before come from the CI run of c794993 (merged extraction of the floorplan without the sleep devices, comparator awake throughout).

| Corner | Delay before (ns) | Delay now (ns) | Noise before (uV) | Noise now (uV) |
|---|---|---|---|---|
| tt | 82.5 | 80.3 | 79.1 | 79.0 |
| ss_cold | 82.3 | 76.8 | 64.0 | 65.7 |
| ss_hot | 92.7 | 93.7 | 97.9 | 97.8 |
| ff_hot | 89.3 | 91.7 | 95.7 | 96.0 |

The row is met at every corner, with 2.2 uV of margin at ss_hot. The schematic with its wire estimates read 79.0 uV, 65.8 uV, 95.0 uV and 96.0 uV (doc/notes/comparator-sleep.md).

## Delay against noise

A shorter delay widens the noise band, and the schematic alone exceeds the limit at ss_hot and ff_hot. The extracted netlist of the first cut (without the sleep devices) was run again with the wiring of out, na, nb, pg, la and lb scaled down, to find where the row fails.

| Scale | Delay at tt (ns) | Delay at ss_hot (ns) | Noise at ss_hot (uV) |
|---|---|---|---|
| 1.0 (first cut) | 87.3 | 97.7 | 95.3 |
| 0.5 | 79.8 | 90.1 | 97.9 |
| 0.3 | 76.7 | 87.1 | 100.7 |

A delay within 5 ns of the schematic's at tt (77 ns or less) therefore fails the noise row at ss_hot with the present devices. To go further, the circuit itself must change, for example a larger xcout, which sets the delay and the noise band together.

## Not run

Wire resistance (the extraction is capacitance only), antenna and density rules were not run on this layout, and this configuration runs no mismatch samples. The converter's benches (comp_delay, comp_noise, gain_trim and the converter decks) simulate this netlist too, but were not run on it here, and the analog top does not connect the sleep pin yet.
