# Phase sampler layout

The gated phase sampler is drawn as one row, 66.8 um wide and 9.6 um tall, between a vss rail at the bottom and a vdd rail above the PMOS. The stop buffer sits at the left end, where the Schmitt trigger will join the row, and the four slices follow it at a pitch of 14.9 um. `layout/phase_sampler.py` draws it with the helpers of `layout/draw.py`, and `make build/gds/phase_sampler.gds` writes the GDS.

## Floorplan

Each slice is one subcell (`phase_slice`) placed four times without mirroring, so every slice has the same devices, wires and neighbours on its left. A slice holds eleven columns, each a PMOS above an NMOS with one gate finger that runs through the channel between them. From left to right the columns are the NAND gate (en, ph), the master with its keeper, the slave with its keeper and the q inverter. The series nodes of the NAND stack and of the keepers are joined by Metal1 inside the rows.

The channel holds four track heights. Gates are contacted on Metal1 tracks. NMOS drains rise on Metal2 and PMOS drains fall on Metal4, both to Metal3 tracks, so that a riser never meets a gate contact. A net that is both a drain and a gate (master, masterb, slave, slaveb) is joined through the Metal2 riser of one of its NMOS strips. The stop buffer uses the same columns. Each of its inverters is three parallel columns (3 x 1 um PMOS, 3 x 0.5 um NMOS), which LVS merges into the schematic's single devices.

A Metal4 strip above the vdd rail carries the en bus and the two clock trees. Ports come up to Metal5 in slots between the columns, where no Metal2 or Metal4 riser runs.

| Port | Layer | Place |
|---|---|---|
| vss | Metal1 | rail at the bottom, labelled at the left end |
| vdd | Metal1 | rail above the PMOS row, labelled at the left end |
| stop | Metal1 | left edge, 3.6 um up |
| en | Metal4 | left edge, 7.55 um up |
| ph0 to ph3 | Metal5 | top edge, 3.31 um into each slice |
| q0 to q3 | Metal5 | top edge, 14.51 um into each slice |

## Matching

Every latch must see the stop edge at the same time and its phase with the same delay, so the wiring outside the slices repeats exactly from slice to slice.

- clk and clkb each run as an H-tree from the buffer. A feed goes to the centre of the row, a trunk splits it to the centres of slice pairs 0/1 and 2/3, and a branch takes it to the four equal Metal5 drops.
- ph and q leave each slice on straight Metal5 drops of the same length to the top edge.
- en runs along all four slices on Metal4 and drops into each slice at the same place.

The static en bus lies between the clkb tracks and the clk tracks. In the first cut the two trees ran on neighbouring tracks, with 25.7 fF between clk and clkb. Because the two switch in opposite directions, that coupling counts about twice on each edge, and the extracted sweep placed the transitions of the falling phases one sweep step (156 ps) away from those of the rising phases at every corner. With en between them, the coupling is 4.2 fF, and the error disappears at the sweep's resolution.

## Wiring capacitance

Extraction (capacitance only, Magic through `signoff run signoff/phase_sampler.toml`) gives 109.7 fF of wiring in all and an area of 642.9 um2. The larger nets are:

| Net | Capacitance (fF) |
|---|---|
| clkb | 26.3 |
| clk | 22.9 |
| en | 22.4 |
| masterb, each slice | 4.5 |
| master, each slice | 3.8 to 3.9 |
| gated, each slice | 3.8 to 3.9 |
| slave, each slice | 3.7 to 3.8 |
| slaveb, each slice | 2.4 to 2.5 |
| ph0 to ph3 | 2.0 to 2.1 |
| q0 to q3 | 1.2 to 1.4 |
| stop | 1.4 |

The per-slice nets agree within 0.1 fF. Slice 3 reads slightly lower, because it has no neighbour on its right. The schematic's estimated wire loads have been removed, since the extracted netlist now supplies them.

## Bubble sweep

`bench/phase_sampler_bubbles.sp` drives the sampler alone. The four 100 MHz phases, 45 degrees apart, come through sg13g2_buf_1 buffers, en is tied high, and a buffered stop rises every eighth of a period plus one step of 156.25 ps. The 64 stops then fall on 64 different steps of one clock period in a 98 ns transient. q is read 1 ns after each stop, when stop is low again and the slave holds, into an sg13g2_inv_1 load on each output. One run takes about 30 s.

The deck prints `bubbles`, the number of stops whose q3..q0 is none of 0001 0011 0111 1111 1110 1100 1000 0000 (the order of the fine encoder). A stop that cannot be placed in the sweep counts as a bubble too. It also prints `transition_error_ps`, the largest distance of a code change from a grid of one eighth of the period after the common offset is removed. That figure resolves only to half a step (78 ps), so 0 means that all eight transitions fell on the grid within one step. `clock_to_q_ps` is the mean time from the stop at the sampler pin to a changing q crossing half the supply. It is the analog figure that shows mismatch acting, because signoff refuses a mismatch row whose samples all print the same.

The project row `bubbles` allows no bubble at any of the four corners, because the encoder turns any other pattern into a wrong fine code. It is gated on the extracted netlist. Mismatch is judged in the converter's fine_bubbles and fine_transition rows, which run 20 samples at ss_cold and ss_hot on the same extracted netlist, so this configuration keeps one row. A deck with ph2 inverted read 32 bubbles, so the count does see a broken phase.

## Results

The extracted figures come from `signoff run signoff/phase_sampler.toml` on commit 7f82ad6, and the schematic figures from `signoff sim signoff/phase_sampler.toml phase_sampler_bubbles --corner CORNER --schematic --samples 0` on the same commit. The CI run of c794993 read no bubble at any corner.

| Corner | Bubbles, extracted | Bubbles, schematic | Transition error (ps), extracted | Transition error (ps), schematic | Stop to q (ps), extracted | Stop to q (ps), schematic |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 273 | 181 |
| ss_cold | 0 | 0 | 0 | 0 | 458 | 291 |
| ss_hot | 0 | 0 | 0 | 0 | 447 | 287 |
| ff_hot | 0 | 0 | 0 | 0 | 193 | 131 |

The same sweep over 20 mismatch samples at ss_cold on the extracted netlist read no bubble and no transition error, with a stop-to-q delay from 450 ps to 465 ps. The extracted netlist at tt and the schematic at all four corners were also run with 20 samples each (`--samples 20`), and none of them read a bubble or a transition error.

The two netlists agree on the codes at the sweep's resolution. The extracted stop-to-q delay is about 50% longer, largely because the two inverters of the stop buffer now drive 23 fF and 26 fF of clock wiring. That delay is common to the four latches, so it moves only the offset, which the sweep removes before it measures the error, and q still settles long before the logic reads it. About a quarter of the clock wiring (35 um of about 125 um for each clock) is the feed from the buffer at the left end to the centre of the row. Placing the buffer at the centre would remove that feed, if the Schmitt trigger can drive stop there.

`signoff run signoff/phase_sampler.toml` ends in SIGNOFF PASS. With the mismatch samples in the configuration it took 3 min 55 s with two jobs on a shared machine (DRC 35 s, LVS and extraction a few seconds each, 234 s for the 24 bench runs); with the four corner runs alone it took under 30 s in a run of `make core`. Antenna and density rules were not run, and wire resistance was not extracted.
