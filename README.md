# severn-ramp

severn-ramp is a 10-bit single-slope housekeeping ADC for a power-management chip on IHP SG13G2. It converts divided-rail, current-sense and temperature voltages from 0.1 V to 0.35 V at 400 kS/s from the 1.2 V core rail (1.08 V to 1.32 V, -40 C to 125 C). A ramp starts after the input is held, a counter on the 100 MHz clock ph0 times it coarsely, and four clock phases 45 degrees apart, gated by NAND gates that open only while the ramp runs, resolve the last period to 3 bits. A tester pin can replace the comparator output, and the ramp current and the offset are trimmed. The comparator takes the held input and the ramp through two matched source followers, so it draws no charge from the hold capacitor that depends on the input level.

```
 vin ──[sampler]── vhold ───────────┐
          │ track                   ├─[comparator]── cmp ──[schmitt]── stop ────┐
 iref ─[ramp]───── vramp ───────────┘       │ ibias, sleep │ tin, tsel         │
          │ ibias ──────────────────────────┘                                  ▼
          │ trim[4:0], rst        ph0..ph3, en ──────────────────────▶ [phase_sampler] ── q[3:0]
          │                                                                    │
 ┌────────┴───────── logic (SystemVerilog, clocked by ph0) ◀─── stop, q[3:0] ──┘
 │ sequencer, signed count, chosen-edge capture, ROM encoder, test mode, offset trim
 └─▶ track, rst, en, tsel, sleep (through kit buffers)  code[9:0], coarse, fine, valid, hit, bubble ─▶
```

The five analog blocks are hand-written SPICE subcircuits in `circuit/`, and `circuit/severn_ramp.sp` joins them. The comparator, the Schmitt trigger and the gated phase sampler are drawn in `layout/` from the PDK's PCells, and every bench simulates them from their extracted netlists (capacitance only). The sampler and the ramp are not drawn and are simulated from their schematics with estimated wire loads. The logic is SystemVerilog in `logic/` and runs inside every whole-converter transient through ngspice's d_cosim and Verilator. It is placed and routed by the PDK's stock OpenROAD flow (`flow/`), and its power is measured by OpenSTA on the routed netlist with the activity of the conversion.

## Results

Every figure below comes from `.ci/run` (that is, `make check` and `signoff run` on each configuration in `signoff/`) on commit 8c4f047, run on 2026-12-21 in a clean clone with an empty HOME, except the power row's figure at 0.35 V, which comes from `make power` (below). An earlier run on d42880a gave the same figures. The default trim is gain code 16 and offset code 459, which places code 0 at 0.1 V at tt (`VIN=0.10 signoff sim signoff/severn_ramp.toml adc_typ --corner tt`, the command behind `make typ`, read a stop 573.27 ns after the counting edge, 458.6 fine steps, before the comparator's sleep).

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| convert_typ, code at 0.30 V less 819 | within 4 LSB | +1 LSB (code 820) | tt | extracted core | met |
| convert_corners, each code against its stop time | within 1 LSB | 1 LSB at ff_hot, 0 LSB at the other corners, 16 of 16 tester edges hit at each | all four | extracted core | met |
| power | 100 uW | 101.95 uW at 0.35 V (99.52 uW at 0.30 V) | tt | extracted core, routed logic | not met at 0.35 V (`signoff/pending`) |
| power_low (stretch) | 60 uW | 101.95 uW at 0.35 V (99.52 uW at 0.30 V) | tt | | printed, not met |
| cell_energy (project row), the corrected Liberty's energy over ngspice's on the kit's cells | at least 0.9 | 0.934 (NAND) | tt | kit cell netlists | met |
| delay_spread | 1.25 ns | 0.549 ns (0.214 ns to 0.549 ns) | ff_hot | extracted | met |
| sleep_hold_shift (project row), held-level shift at 0.35 V less at 0.1 V with the sleep | 0.2 mV | 0.010 mV | ss_hot | comparator extracted | met |
| sleep_wake_delay (project row), delay at 0.1 V after the sleep less the settled delay | 0.1 ns | +0.105 ns (-0.076 ns to +0.105 ns) | ff_hot | comparator extracted | not met (`signoff/pending`) |
| sleep_zero_stop (project row), lead of stop ahead of en at 0 V | at least 10 ns | 882 ns | ss_hot | comparator extracted | met |
| comp_noise, estimate from .noise | 100 uV | 93.2 uV (62.1 uV to 93.2 uV) | ff_hot | extracted | met |
| sampler_ktc | 50 uV | 47.9 uV | ff_hot | sampler schematic, comparator extracted | met |
| sampler_settle (project row), held level after 540 ns of tracking against its settled value | 0.5 LSB | 0.054 LSB | ff_hot | sampler schematic, comparator extracted | met |
| sampler_leakage (project row), leakage into the hold node, sampler and comparator | 70 pA | 58.5 pA | ff_hot | sampler schematic, comparator extracted | met |
| fine_bubbles, 20 mismatch samples | 0 | 0 | ss_cold, ss_hot | extracted | met |
| fine_transition, 20 mismatch samples | 0.3 fine LSB | 0.033 fine LSB | ss_cold, sample 17 | extracted | met |
| gain_error, trim found at 1.2 V and 27 C | 0.5% | -0.399% (-0.399% to +0.318%, all 27 runs to the end) | tt, -40 C, 1.32 V | extracted core | met |
| logic_bench | 0 failures | 0 failures in 1725 conversions, the sleep line checked in 114,979 slots, and 4 listed misses in a frame of tester edges four periods apart, closer than the procedure allows | RTL | | met |
| logic_reset | 0 unknown outputs | 0 unknown bits in the outputs, the divided and gated clocks and the gated registers | RTL, Icarus | | met |
| logic_route | 0 violations | 0 | | routed logic | met |
| logic_setup, 5% derate, with the reset's recovery | 0 ns | 0.565 ns (the reset's recovery at slow) | slow | routed logic | met |
| logic_hold, 5% derate, with the reset's removal | 0 ns | 0.075 ns (0.219 ns at slow) | fast | routed logic | met |
| logic_electrical (project row), slew, capacitance and fanout | 0 violations | 0 | slow and fast | routed logic | met |
| dnl, inl, missing_codes, sndr, model_agreement | | not built yet | | | open |

The specification's power row applies over the whole input range, and CI takes it at 0.30 V only: 99.52 uW there (analog 54.87 uW on transistors, logic 44.65 uW by OpenSTA on the routed netlist with the corrected Liberty, 61.14 uW with the kit's). The figure at 0.35 V, 101.95 uW (analog 56.82 uW, logic 45.12 uW), comes from `make power` on a fresh clone of 1b5e908 (`doc/runs/power.md`), which read 93.18 uW at 0.10 V, 99.52 uW at 0.30 V and 98.71 uW at 0.40 V in the same run, so the row is not met at 0.35 V and stands in `signoff/pending`. The power figures leave out the charge that the clock source delivers into ph0 to ph3. The earlier CI run of 09df28b read 132.15 uW at 0.30 V (analog 58.06 uW, logic 74.10 uW with the kit Liberty). The difference is the corrected Liberty (about 15 uW of the logic, `doc/notes/logic-energy-liberty.md`), the logic that clocks each register only at its events (about 14 uW, `doc/notes/logic-power.md`) and the comparator's sleep after its decision (`doc/notes/comparator-sleep.md`).

The drawn blocks each have a configuration of their own, signed off alone at the four corners on their extracted netlists. Each passes DRC in the PDK's KLayout deck with no error and matches its schematic in LVS (Magic and Netgen).

| Block | Size | Area | Wiring | Row | Worst figure |
|---|---|---|---|---|---|
| comparator | 257.4 um x 119.3 um | 30,707 um2 | 1,288 fF | noise of the block alone into a 16 fF trigger load, at most 100 uV | 97.8 uV at ss_hot |
| schmitt | 9.1 um x 7.3 um | 66.3 um2 | 9.4 fF | hysteresis, at least 100 mV | 168 mV at ff_hot |
| phase_sampler | 66.8 um x 9.6 um | 643 um2 | 109.7 fF | bubbles over a 64-stop sweep of one period, 0 | 0 at every corner |

![comparator](doc/layout_comparator.png)

![Schmitt trigger](doc/layout_schmitt.png)

![phase sampler](doc/layout_phase_sampler.png)

The pictures are generated from the GDS by `make pictures` (`layout/plot.py`). `doc/notes/extracted-rows.md` compares the four extracted rows with their schematic figures, and each block's note in `doc/notes/` gives its floorplan and matching. The comparator's extracted fingers are merged back into multi-finger devices before simulation (`doc/notes/comparator-extracted-fingers.md`).

Three planted faults were caught: the sampler switch drawn at half width (`tests/faults/sampler_narrow_switch.patch`) by sampler_settle (0.611 LSB at ss_cold), a missing via on the source of the Schmitt trigger's feedback NMOS (`tests/faults/schmitt_feedback_via.patch`) by LVS, and the halving register of the logic left without its reset (`tests/faults/logic_divider_reset.patch`) by logic_reset (2400 unknown bits).

The CI run took 33 min 40 s of wall time and 237 CPU-minutes on 8 cores of the design machine, over the 30 minutes and about 200 CPU-minutes that CI aims at, and the run on d42880a 40 min 29 s and 283 CPU-minutes. The CI run on b1da18d, whose changes since 8c4f047 are documents, tests and a bench outside CI, gave the same figures in 19 min 39 s and 136 CPU-minutes on 8 cores, within the aim, so the time depends on the machine as much as on the benches, and the item stays open. Before the severn_ramp configuration starts, the logic, the layout and the flow are built and the three block configurations run (about 8 minutes in all). Each of the eight adc_corners decks then took 633 s to 742 s, adc_typ 679 s, the 40 fine_code runs 4910 s together, the 27 gain_trim runs 1691 s and comp_delay 927 s, timed as the wall time of each run with the machine full. The earlier CI runs took 17 min 20 s and 114 CPU-minutes on 09df28b and 27 min 18 s and 153 CPU-minutes on 73543ef, with less to simulate and on machines whose speed against this one was not measured. The comparator's sleep made the whole-converter decks about a fifth slower, and adc_corners has since restored the usual truncation tolerance, a third faster (`doc/notes/converter-bench-time-limit.md`).

The comparator takes the held input and the ramp through source followers into a folded second stage (`doc/notes/comparator-arrangement-trial.md` gives the trial behind the choice), and its second stage sleeps from the frame's decision, or from slot D + 100 for an earlier one, until track rises (`doc/notes/comparator-sleep.md`). Its delay with the Schmitt trigger at the nominal slope reaches 101.5 ns at ss_hot on the extracted netlist (comp_delay at 0.35 V, CI run of 8c4f047), 1.5 ns over the plan's budget of 100 ns, while every code still matches its stop time there. The design target of 80 uV for comp_noise at 125 C is not reached, although the limit is met. At 0.30 V the analog blocks take 54.87 uW at tt in the same run, 4.9 uW over the 50 uW analog line of the plan: the comparator 42.59 uW, the ramp 6.25 uW, the phase sampler 5.74 uW, the Schmitt trigger 0.18 uW, the control buffers 0.11 uW and the sampler under 0.01 uW. The logic has 86 registers and 10 clock gates. Only a halving register, which toggles on the falling edge, and two clock gates see every edge of ph0, the frame timing runs on clocks divided by 2 and 10, and every other register is clocked only at its own events (`doc/notes/logic-power.md`, with a generated table of every register in `doc/notes/logic-power-table.md`). It takes 44.65 uW in the same run, 2.65 uW over the plan's 42 uW. The open items and their reasons are in `signoff/pending`, and each design failure met so far has a note in `doc/notes/`.

The recorded runs outside CI are in `doc/runs/`, each made on a fresh clone with the extracted core and the comparator's sleep: `make corners` (0.30 V reads 820 at tt, 940 at ss_cold, 947 at ss_hot and 706 at ff_hot with the default trim, each equal to the code of its stop time), `make mc` (20 mismatch samples at tt read 805 to 819, each equal to the code of its stop time, at 96.8 uW to 99.0 uW), `make range` (0 V, 0.099 V and 0.351 V read 0, 0 and 1023), `make power` (the four inputs above with each block's share), `make settle` (the second frame's stop 0.050 ns before the first's), `make power-up` (the time after power-up from which codes are valid, given under Using the logic) and `make crossings` (every row held at the seven crossings of process, supply, temperature and passives except sleep_wake_delay, +0.136 ns at ff devices, 125 C and 1.08 V, an open item).

## Using it

You need the machine's tools on PATH (ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog, OpenSTA, OpenROAD, KLayout, Magic and Netgen), the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 PDK under `PDK_ROOT`. Install the Python packages with `python3 -m pip install -r requirements.txt`.

To convert one input at typical, run:

```
make typ VIN=0.30
```

It builds the co-simulation library of the logic, draws the comparator, the Schmitt trigger and the phase sampler with `make layout` and places and routes the logic with `make flow` when their sources have changed (five to ten minutes), runs the whole converter on transistors with the logic co-simulated, and prints the coarse count, the fine code, the output code and the power. The logic's power comes from a replay of the same frame on the routed netlist, read by OpenSTA with a copy of the kit's typical Liberty that leaves out the default power groups OpenSTA would otherwise add to the state-dependent ones (`doc/notes/logic-energy-liberty.md`), and the kit Liberty's own figure is printed beside it. A conversion takes about 5 to 13 minutes of one core, depending on the machine. The drawn blocks are simulated from their extracted netlists.

Drive vin from a source of at most 10 kOhm. From 10 kOhm the held level settles within 0.054 LSB in the shortest tracking time of 540 ns (sampler_settle, worst at ff_hot, CI run of 8c4f047). A higher source resistance is not covered.

To run the tests and the sign-off, run:

```
make check
```

| Target | What it does |
|---|---|
| `make typ VIN=0.30` | one conversion at tt, 1.2 V, 27 C |
| `make corners VIN=0.30` | the same conversion at tt, ss_cold, ss_hot and ff_hot, recorded in `doc/runs/corners.md` |
| `make mc VIN=0.30` | the same conversion over 20 mismatch samples at typical, recorded in `doc/runs/mc.md` |
| `make range` | 0 V, 0.099 V and 0.351 V, which must read 0, 0 and 1023, recorded in `doc/runs/range.md` |
| `make power` | 0.10 V, 0.30 V, 0.35 V and 0.40 V at tt with each block's share of the power, recorded in `doc/runs/power.md` |
| `make settle VIN=0.30` | the conversion over two frames after reset, whose stops must agree within 0.1 ns, recorded in `doc/runs/settle.md` |
| `make power-up VIN=0.30` | the conversion from power-up over seven frames at tt, ss_cold and ff_hot, each frame's stop against the last frame's, recorded in `doc/runs/power-up.md` |
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (`bench/crossings.toml`), recorded in `doc/runs/crossings.md` |
| `make layout` | draws the comparator, the Schmitt trigger and the phase sampler into `build/gds/`, and merges the comparator's extracted fingers |
| `make core` | draws the three blocks, runs `signoff run` on their configurations (DRC, LVS, extraction and their rows), and prints comp_delay and fine_code at tt on the extracted netlists beside the schematics |
| `make pictures` | writes the layout pictures in `doc/` |
| `make flow` | places and routes the logic with the stock OpenROAD flow into `build/flow/` |
| `make liberty` | writes the copy of the typical Liberty that the logic's power is read with into `build/liberty/` (the power scripts write it themselves when it is missing or stale) |
| `make logic-bench`, `make logic-reset` | the logic's self-checking testbench (Verilator) and its reset test (Icarus) |
| `make check` | `signoff run` on every configuration in `signoff/`, then the project's tests |
| `make model`, `make tester`, `make datasheet` | not built yet, and they say so |

### Using the logic

The logic drives the comparator's sleep line (`sleep`, high while the second stage is asleep). In normal mode it rises when the stop is decided, three and a half to four slots after the first sampler edge that sees it, but not before slot D + 100 at any offset trim, or at the start of slot D + 131, where en falls, whichever comes first, so an input above the range sleeps at D + 131. The later start keeps the sleep short at the fast hot corner, where the comparator's cut folding sources drift by gate leakage while it sleeps (`doc/notes/comparator-sleep.md`). It falls at the start of slot D + 133, with track and the ramp reset, because the comparator's bias lines need about 117 slots after a wake to settle (`doc/notes/comparator-sleep.md`). A decision that loads after slot D + 133 leaves it awake. Test frames keep it awake, because a long sleep leaves the comparator off its settled delay for more than a frame after the wake. It resets low, and it comes from a register that changes only on a rising edge of ph0. The wake lies 117 slots ahead of en only while the offset trim is unchanged: after the trim's top six bits fall by N, the next frame's comparator has N slots less to settle, and at ff and 125 C a fall of 30 moved a 0.1 V delay by 1.0 ns (design review, finding A5), so take that frame's code again.

After power-up, the comparator's bias settles over several microseconds, and a frame that starts earlier reads late. Discard the codes of frames that start within 8.2 us of the supply and the reference current coming up. In `make power-up` on 2dac870 (`doc/runs/power-up.md`: 0.30 V, supply and reference rising from 0 V in 20 ns with no initial condition, reset held until 103 ns), a frame starting 5.655 us after the supply read its stop 0.25 ns late at tt, 0.18 ns at ss_cold and 0.61 ns at ff_hot, and every frame from 8.155 us on lay within 0.1 ns of the settled stop at all three corners; frame starts between the two were not tried (`doc/notes/power-up-first-frames.md`).

Release reset_n 0.3 ns to 2 ns after a rising edge of ph0 as the clock reaches the logic's registers (a reset synchroniser on ph0 does this). The flow times the release's recovery and removal against that window.

The offset trim is sampled once a frame, at the start of slot 248, so a new value applies from the next whole frame, and it must be at least 8. In test mode the tester's edges must be at least five periods of ph0 (50 ns) apart: an edge late in its slot is decided five edges after it, and a closer edge would by then have replaced its fine code. The test request is sampled at slot 248 too and takes effect at the next frame's start. Read the code, coarse, fine, hit and bubble outputs on a clock edge after valid has risen, not on valid's own edge (`doc/notes/logic-valid-strobe.md`).

## Sign-off

The project needs the command `signoff`, which is installed on the design machines and judges every row of the specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. The locked limits in `signoff/severn_ramp.limits.toml` are copies and are never edited here.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file, and the analog top |
| `layout/` | the drawing scripts of the comparator, the Schmitt trigger and the phase sampler, their shared helpers, the finger merge of the comparator's netlist and the picture script |
| `logic/` | the SystemVerilog logic, its co-simulation wrapper, its testbenches and its activity testbench |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks, and the script that runs it |
| `bench/` | ngspice decks, the shared logic include, the scripts of command benches, and the crossing and power-up configurations |
| `signoff/` | the converter's configuration, the locked limits, the drawn blocks' configurations and their corners, and the open items |
| `doc/` | the design review, the design notes and recorded runs |
| `tests/` | pytest for the project's own measurements, with their cases and the planted fault patches |
