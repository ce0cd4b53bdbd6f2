# Schmitt trigger layout

The Schmitt trigger is drawn as a single row of CMOS columns, 9.13 um wide and 7.26 um high. It is meant to sit beside the phase sampler's four slices. NMOS devices are in the lower half, PMOS devices in the upper half, and the gate wiring runs in the channel between them. The vss rail on Metal1 runs along the bottom edge over five ptap1 ties. The vdd rail runs along the top edge over three ntap1 ties, and one NWell covers the PMOS half and the ties. `make build/gds/schmitt.gds` draws it from layout/schmitt.py.

## Floorplan

The columns are placed left to right as follows.

| Column | NMOS | PMOS | Nets |
|---|---|---|---|
| tsel inverter | xmseln | xmselp | tsel in, tselb out |
| transmission gates | xmgcn, xmgtn | xmgcp, xmgtp | in and tin outside, sel in the middle |
| series stack | xmn1, xmn2 | xmp1, xmp2 | rail outside, nbot or ptop in the middle, trig outside |
| feedback pair | xmnf | xmpf | gate trig, drains to the far rails |
| output driver | xmon | xmop | gate trig, out in the middle |

Each two-device column is one two-finger PCell per type with the shared net on the middle strip. tsel runs in poly from the inverter gate to the comparator PMOS and the tester NMOS. tselb reaches the other two gates through its own poly contacts. The feedback drains cross to the opposite rail on Metal3, because Metal2 carries nbot and ptop in that column.

## Ports

Every signal port can be reached from above on Metal2.

| Port | Layer | Place |
|---|---|---|
| vdd | Metal1 | top rail, full width |
| vss | Metal1 | bottom rail, full width |
| in | Metal2 | left strap of the transmission gates |
| tin | Metal2 | right strap of the transmission gates |
| tsel | Metal2 | pad at the left edge of the channel |
| out | Metal2 | pad on the driver drain in the channel |

## Matching

The two transmission gates are mirror images about sel. The comparator path is on the left finger and the tester path on the right finger of the same diffusion. Both paths therefore load sel with the same junction and the same strap length. The feedback pair shares one gate poly in one column, and the two series stacks share their inner node, so that each stack's devices see the same gate and diffusion.

## Sign-off

`signoff run signoff/schmitt.toml` runs DRC, LVS, capacitance extraction and the hysteresis row at the four corners, and ends in SIGNOFF PASS in about 9 s. DRC in the kit's KLayout deck shows no errors, and LVS matches uniquely once the 16 extracted devices are merged into the schematic's 14. Antenna and density rules were not run, and mismatch was not simulated.

The layout measures 66.3 um2 (schmitt.area_um2). Extraction finds 9.36 fF of wiring capacitance in total (schmitt.wiring_fF). The signal nets carry the following share, counted as each net's total coupling to all others.

| Net | Wiring (fF) |
|---|---|
| sel | 2.52 |
| trig | 1.80 |
| in | 1.16 |
| tselb | 1.14 |
| tin | 1.12 |
| tsel | 1.04 |
| out | 0.86 |
| nbot | 0.83 |
| ptop | 0.71 |

The schematic used to carry wire estimates of 2 fF on sel, 2 fF on trig and 10 fF on out, which have been removed. The route from out to the phase sampler's four slices lies outside this block, so its capacitance is in neither netlist.

## Hysteresis row

The testbench bench/schmitt_switch.sp holds tsel low. It ramps in from 0 V to vdd and back over 20 us through 10 kOhm and reads the rising and falling thresholds as the ramp level where out crosses vdd/2. A second copy receives 5 ns edges, as slow as the comparator's output into its 42 fF, and the delay is taken from in to out at vdd/2. Both copies drive a 10 fF MIM capacitor for the phase sampler's stop input. The deck also prints kick_mv, the largest difference between the ramp and in, which is the charge that the trigger's own snap draws back through the source resistance.

The row requires at least 100 mV of hysteresis. The snap kicks in back against the edge by up to 49 mV (ff_hot, schematic), so twice that keeps the comparator's slow edge from producing a second stop edge.

Extracted netlist (`signoff run signoff/schmitt.toml` on commit e469066; the CI run of c794993 read the same hysteresis, 168.4 mV to 285.0 mV):

| Corner | Rising (mV) | Falling (mV) | Hysteresis (mV) | Kick (mV) | Delay rise (ns) | Delay fall (ns) |
|---|---|---|---|---|---|---|
| tt | 716.9 | 490.1 | 226.8 | 25.2 | 1.069 | 1.073 |
| ss_cold | 681.9 | 396.9 | 285.0 | 9.2 | 1.600 | 1.583 |
| ss_hot | 645.9 | 443.5 | 202.4 | 12.8 | 1.323 | 1.323 |
| ff_hot | 747.5 | 579.1 | 168.4 | 43.1 | 0.752 | 0.715 |

Schematic (`signoff sim signoff/schmitt.toml schmitt_switch --schematic` at each corner on commit e469066):

| Corner | Rising (mV) | Falling (mV) | Hysteresis (mV) | Kick (mV) | Delay rise (ns) | Delay fall (ns) |
|---|---|---|---|---|---|---|
| tt | 717.0 | 490.0 | 227.0 | 28.6 | 1.124 | 1.119 |
| ss_cold | 682.2 | 396.2 | 286.1 | 11.1 | 1.659 | 1.660 |
| ss_hot | 645.9 | 443.4 | 202.5 | 14.7 | 1.366 | 1.373 |
| ff_hot | 747.7 | 578.1 | 169.6 | 48.7 | 0.780 | 0.757 |

The thresholds agree within 1.1 mV and the hysteresis within 1.2 mV. The extracted delay is 0.03 to 0.08 ns shorter and the kick 2 to 6 mV smaller. The schematic gives every device its own source and drain junction, while the layout shares the middle strip of the transmission gates and the series stacks. That removes 0.6 um2 of junction from sel, 0.45 um2 from ptop and 0.3 um2 from nbot, which outweighs the wiring that extraction adds to the same nets.

To repeat a row on either netlist, run `signoff sim signoff/schmitt.toml schmitt_switch --corner tt`, and add `--schematic` for the schematic.

## Kit details

The kit generates nBuLay under any NWell wider than 3 um. That band meets the nBuLay that each ntap1 draws in notches narrower than 1 um (NBL.a), so layout/schmitt.py draws one nBuLay rectangle over the band and the ties. The PMOS pSD regions are drawn as one box, because the PCells' own regions would sit closer than 0.31 um (pSD.b). The ptap1 ties are lowered until their pSD is at least 0.3 um from the NMOS gates (pSD.j).
