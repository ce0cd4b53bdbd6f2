# Comparator layout

The comparator is drawn in rows of kit PCells, each row with a Metal1 bus and its ties above and a routing channel below. You build it with `make build/gds/comparator.gds` and check it with `signoff run signoff/comparator.toml`, which runs DRC, LVS, capacitance extraction and the noise row at the four corners on the extracted netlist. The whole run takes about 40 s.

## Floorplan

The block is 251.7 um x 108.5 um (27,309 um2). Rows are listed from the top.

| Row | Devices | Width |
|---|---|---|
| 1 | PMOS mirror array: xmph, xmpr, xmb | 249 um |
| 2 | PMOS mirror array: xmsh, xmsr, xmnb | 249 um |
| 3 | PMOS mirror array: xmsr, xmsh, xmcp, xmot, xmkp | 237 um |
| 4 | PMOS mirror array: xmpr, xmph, xmb | 249 um |
| 5 | xmqd, xmfh and xmfr wells, xmqa/xmqb, xm5a/xm5b, xm8a/xm8b, xcout, xm1/xm2 | 173 um |
| 6 | xmka/xmkb with xmda/xmdb in their middle | 187 um |
| 7 | xmcd/xmkd, xm6a/xm6b/xm7a/xm7b, xmqn/xmnd/xmt, xmc | 211 um |

The four mirror rows take most of the area, because every mirror finger is 12 um long. The 42 fF output capacitor (cap_cmim 5.3u x 5.3u) sits in row 5 right of xm8a/xm8b, with its top plate reached through TopVia1 and TopMetal1. The output mirrors in row 7 are placed under the output pair and xm8a/xm8b, so out, na, nb and pg stay short.

The comparator schematic has no replica and no vref bypass capacitor, although earlier plans named both, so neither is drawn.

## Matching

- The mirror array is one PCell a row of 2u x 12u fingers sharing their vdd sources, with a dummy finger at each end of every row. xmph/xmpr and xmsh/xmsr alternate unit by unit, and rows 1 and 4 are mirror images, so each pair has a common centroid over the array.
- xmfh and xmfr sit in two wells of the same size, each tied to its own source (fh, fr) and mirrored about the gap between them. Each well has a dummy finger at each end, and the well ties of fh and fr leave on the facing sides of the two wells.
- xm1/xm2 are one row of 32 fingers in ABBA pairs around shared tail sources, with dummies at the ends.
- xmka/xmkb are two ABBA halves of 1u x 8u fingers. The load diodes xmda/xmdb are ABBA single fingers placed between the halves, so both pairs share one centre.
- xmqa/xmqb are ABBA units. The output pair xm5a/xm5b uses ABBA fingers in its own otail well. xm6a/xm7a and xm6b/xm7b are mirror-image units, and xm8a/xm8b share one vdd source.

Each dummy has its gate, source and drain on the bus net of its row, so LVS drops it, and the schematic needs no dummy devices. Every finger keeps the width that it has in the schematic, so the narrow-width behaviour of the mirror ratios is the same in the extracted netlist.

## Routing

Source and drain strips on the bus net run up to the bus in Metal1. Every other strip, and every gate bar, drops in Metal2 to a Metal3 track in the channel below. A net that appears in several channels has a Metal4 spine, placed over its own drops. The slow nodes (out, na, nb, pg, la, lb, otail) get the top tracks of each channel and an empty track between each other, and their spines are placed first. hold and ramp each use one short track under their own follower, and no out wiring runs in the follower region.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal4 | spine near the right end of the mirror rows |
| vss | Metal4 | spine left of the output capacitor |
| ibias | Metal4 | spine over the mirror array |
| out | Metal4 | spine between the output stage and the output mirrors |
| hold | Metal3 | track under the xmfh gate bar |
| ramp | Metal3 | track under the xmfr gate bar |

## Results

DRC (the kit's KLayout deck) and LVS (Magic and netgen, 41 devices, 22 nets) are clean. Signoff reports 1005 fF of wiring capacitance over all nets, of which most is on the supplies and the bias lines. The wiring on the nodes that set the delay is listed below, as the sum of each node's coupling to every other net.

| Node | Wiring (fF) |
|---|---|
| out | 9.2 |
| na, nb | 8.5, 7.8 |
| pg | 7.8 |
| la, lb | 26.4, 27.9 |
| otail | 12.4 |
| fh, fr | 100.5, 95.0 |
| fa, fb | 95.0, 94.7 |

The noise row runs the comparator testbench for this block. It places the comparator alone in an open-loop servo with out at vdd/2, loads out with a 3.3u x 3.3u MIM (16 fF) for the Schmitt trigger input, and integrates the input-referred noise from 100 Hz to 1/(2 td). Here td is the delay from the ramp crossing the held level at 195.3 V/ms to out crossing vdd/2. An AC run of the trigger schematic at tt reads 15 fF to 17 fF at its input between 0.1 V and 0.9 V. The limit is the specification's comparator noise limit of 100 uV (0.4 LSB of 244 uV), held by the block alone, because the converter's own comp_noise row adds only the trigger and the phase sampler around it.

| Corner | Delay, schematic (ns) | Delay, extracted (ns) | Noise, schematic (uV) | Noise, extracted (uV) |
|---|---|---|---|---|
| tt | 72.0 | 87.3 | 83.5 | 76.9 |
| ss_cold | 72.1 | 87.1 | 67.6 | 62.3 |
| ss_hot | 81.3 | 97.7 | 103.4 | 95.3 |
| ff_hot | 80.5 | 93.0 | 101.1 | 95.9 |

The schematic now carries no wire loads, so its delay is the shortest that the circuit can give. The extracted delay is 15 ns to 16 ns longer, which narrows the noise band, so the extracted noise is 6 to 8 uV lower. At tt, removing the wiring of la and lb from the extracted netlist takes 6.9 ns off the delay, out alone 4.9 ns, and na, nb and pg together 5.4 ns. Every other node moves it by less than 2 ns. With no wiring at all the extracted netlist gives 70.5 ns, close to the schematic's 72.0 ns.

Note that the schematic alone exceeds the limit at ss_hot and ff_hot in this testbench, because the wider band of an unloaded schematic lets more noise in. The row is judged on the extracted netlist, where the worst case is 95.9 uV at ff_hot.

## Not run

Mismatch samples, wire resistance (the extraction is capacitance only), antenna and density rules were not run on this layout. The converter benches (comp_delay, comp_noise and the converter decks) still simulate the comparator schematic and were not run on the extracted netlist.
