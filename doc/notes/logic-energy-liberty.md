# Logic energy and the Liberty

The logic's power is read by OpenSTA (report_power) from a copy of the kit's typical Liberty, sg13g2_stdcell_typ_1p20V_25C.lib. The copy leaves out the default internal_power groups that OpenSTA would otherwise add on top of the state-dependent ones. A short ngspice bench of the kit's cells shows that the copy still reads at or above the transistors for the cells that the logic clocks most, and within 7% below them for a NAND gate.

## What OpenSTA does with the default groups

Liberty gives an input pin's internal power as groups with a `when` condition, one for each state of the cell, and may add a default group without `when`, which is meant for the states that no `when` covers. On an input pin, OpenSTA adds every group, each weighted by the duty of its `when`, and gives the default group a duty of 1. The kit's registers carry state-dependent groups and a default group on CLK, so OpenSTA charges a register's clock twice. On an idle sg13g2_dfrbpq_1 with D low, the default group adds 31.7 fJ a cycle to the 21.5 fJ of its state group (the kit Liberty against the copy in the cross-check below).

On an output pin, OpenSTA takes a weighted average of the groups related to each input, so a default group there changes the average and is not added. Leaving those out moved the routed logic by 0.05 uW. A copy that left out only the input pins' defaults read 58.78 uW on the frame below, in OpenSTA run by hand on the power script's files of 4d624c4 (that copy was not kept).

## The copy

`bench/liberty_copy.py` writes the copy into `build/liberty/sg13g2_stdcell_typ_1p20V_25C_state_power.lib`. It leaves out a pin's default internal_power group wherever groups with `when` exist on the same pin with the same related pin and related power pin, and keeps every other line of the file as it is. Its first line says that it is generated, by which script, from which file, and how many groups were left out. The script reads the whole group structure (braces, strings, comments and continued lines), fails on any text it cannot read, and checks that the copy reads back with exactly the groups it expected. It takes about 2 s for the kit file.

You do not need to build the copy by hand. `bench/logic_power.py`, `bench/logic_power_table.py`, adc_typ and the cell_energy bench write it when it is missing or older than the script or the kit file. `make liberty` writes it too.

Of the kit file's 499 internal_power groups, 91 are left out. They are the defaults on the clock, data and most other inputs of the registers and latches, on the GATE pin of the clock gates, on the select pins of the multiplexers, on the inverted inputs of sg13g2_nand2b, sg13g2_nand3b and sg13g2_nor2b, and on the outputs of some complex gates, the multiplexers, the XOR gates and the scan registers. Note that the copy drops a default group even if the `when` groups leave a state uncovered. On sg13g2_dfrbpq_1 the uncovered states are those with the reset asserted and Q high, which the reset rules out. The other cells were not checked state by state.

## Cross-check on the kit's cells

The cell_energy bench (`bench/cell_energy.py`, `bench/cell_energy.sp`, `bench/cell_energy.v`) runs the kit's cell netlists in ngspice at tt, 1.2 V and 27 C with ph0 at 100 MHz and 50 ps edges. Each case has its own supply. The energy a cycle is the supply current integrated over eight whole periods after the first two. OpenSTA reads the same cells, wired the same way, from a VCD with the same edges and states and a 30 ps input slew (the 20% to 80% time of the deck's edge), once with the copy and once with the kit Liberty. The row cell_energy holds that the smallest ratio of the copy's energy to the ngspice energy is at least 0.9.

| Case | ngspice (fJ) | OpenSTA, copy (fJ) | OpenSTA, kit Liberty (fJ) | Copy / ngspice | Kit / ngspice |
|---|---:|---:|---:|---:|---:|
| sg13g2_dfrbpq_1 idle, D low, clocked through an open sg13g2_lgcp_1 | 19.66 | 21.46 | 53.13 | 1.092 | 2.702 |
| sg13g2_dfrbpq_1 halving through sg13g2_inv_1, 3 fF on Q | 48.66 | 63.20 | 96.15 | 1.299 | 1.976 |
| sg13g2_lgcp_1 closed | 14.63 | 15.99 | 15.99 | 1.093 | 1.093 |
| sg13g2_lgcp_1 open into 3 fF | 32.61 | 34.17 | 34.17 | 1.048 | 1.048 |
| sg13g2_nand2_1, A on ph0, B high, 3 fF on Y | 8.95 | 8.37 | 8.37 | 0.934 | 0.934 |

The smallest ratio is 0.934 (the NAND gate), so the row is met. The figures come from `signoff sim signoff/severn_ramp.toml cell_energy --corner tt` on commit a09fcc2, which took 20 s of wall time. The open clock gate that drives the idle register drew 33.64 fJ a cycle and the halving register's inverter 2.76 fJ, on their own supplies.

The ngspice figures agree with those in the plan's Blocks section (19.5 fJ, 48.6 fJ, 14.6 fJ and 32.6 fJ) within 1%. The idle register's OpenSTA figures are 5% below the plan's (22.7 fJ and 55.4 fJ). The halving register reads 63.2 fJ with the copy against the plan's 52.3 fJ. OpenSTA charges it 27.3 fJ on CLK, 25.6 fJ on Q for its one toggle a cycle, 5.8 fJ on D and 4.5 fJ for the load. On CLK it weighs the four states of D and Q as independent, although D is always the inverse of Q, which moves that part by 0.6 fJ only. The set-up of the runs behind the plan's OpenSTA figures is not recorded, so the cause of the difference was not established. The bench's figure errs high, so the logic figure stays conservative.

The deck integrates with trap at a 20 ps step limit. In runs of the same deck by hand with other limits and methods, at that limit the five energies were within 1% above a run at 2 ps (trap) and one at 1 ps (gear), which agree with each other within 0.01%. Gear at 20 ps, the project's default method, read up to 2.3% low (the NAND gate). The runs at 1 ps and 2 ps took 2.4 to 5.2 minutes each, against 20 s for the whole bench.

## The routed logic

On the routed logic of 6653849, built by `make flow`, `python3 bench/logic_power.py --stop-ns=1596 --offset=459 --netlist=routed` on commit 4d624c4 read 58.73 uW with the copy and 74.21 uW with the kit Liberty, from the same replay of the frame. The register table (Logic power by register) was regenerated on the same commit with `python3 bench/logic_power_table.py --stop-ns=1596 --offset=459 --netlist=routed`, which replays the frame again and gives the same totals, with both figures for every part. adc_typ now prints logic_power_uw from the copy, which feeds power_uw, and logic_power_kit_liberty_uw beside it. It was not run again, so the power row's recorded figure (132.15 uW, logic 74.10 uW) still comes from the kit Liberty.
