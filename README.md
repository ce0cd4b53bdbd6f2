# severn-ramp

severn-ramp is a 10-bit single-slope housekeeping ADC for a power-management chip on IHP SG13G2. It converts divided-rail, current-sense and temperature voltages from 0.1 V to 0.35 V at 400 kS/s from the 1.2 V core rail (1.08 V to 1.32 V, -40 C to 125 C). A ramp starts after the input is held, a counter on the 100 MHz clock ph0 times it coarsely, and four clock phases 45 degrees apart, gated by NAND gates that open only while the ramp runs, resolve the last period to 3 bits. A tester pin can replace the comparator output, and the ramp current and the offset are trimmed. The comparator takes the held input and the ramp through two matched source followers, so it draws no charge from the hold capacitor that depends on the input level.

```
 vin ──[sampler]── vhold ───────────┐
          │ track                   ├─[comparator]── cmp ──[schmitt]── stop ────┐
 iref ─[ramp]───── vramp ───────────┘       │ ibias        │ tin, tsel         │
          │ ibias ──────────────────────────┘                                  ▼
          │ trim[4:0], rst        ph0..ph3, en ──────────────────────▶ [phase_sampler] ── q[3:0]
          │                                                                    │
 ┌────────┴───────── logic (SystemVerilog, clocked by ph0) ◀─── stop, q[3:0] ──┘
 │ sequencer, signed count, chosen-edge capture, ROM encoder, test mode, offset trim
 └─▶ track, rst, en, tsel (through kit buffers)       code[9:0], coarse, fine, valid, hit, bubble ─▶
```

The five analog blocks are hand-written SPICE subcircuits in `circuit/`, and `circuit/severn_ramp.sp` joins them. The logic is SystemVerilog in `logic/` and runs inside every whole-converter transient through ngspice's d_cosim and Verilator.

## Results

Every figure below comes from `.ci/run` (that is, `make check` and `signoff run signoff/severn_ramp.toml`) on commit fd78ff5, run on 2026-12-21 in a clean clone, on schematics with estimated wire loads. No block is drawn yet, so the rows that the specification states on extracted layout are shown on schematics here. The default trim is gain code 16 and offset code 455, which places code 0 at 0.1 V at tt (`VIN=0.10 signoff sim signoff/severn_ramp.toml adc_typ --corner tt`, the command behind `make typ`, read a stop 569.19 ns after the counting edge).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| convert_typ, code at 0.30 V less 819 | within 4 LSB | 0 LSB (code 819) | tt | met |
| convert_corners, each code against its stop time | within 1 LSB | 0 LSB at every corner, 16 of 16 tester edges hit | all four | met |
| power | 100 uW | 566 uW (analog 56.9 uW, logic 509.6 uW) | tt | not met, no clock gating yet |
| delay_spread | 1.25 ns | 0.78 ns (0.23 ns to 0.78 ns) | ff_hot | met |
| comp_noise, estimate from .noise | 100 uV | 95.4 uV (60.4 uV to 95.4 uV) | ff_hot | met |
| sampler_ktc | 50 uV | 48.2 uV | ff_hot | met |
| sampler_settle (project row), held level after 540 ns of tracking against its settled value | 0.5 LSB | 0.035 LSB | ss_cold | met |
| sampler_leakage (project row), leakage into the hold node, sampler and comparator | 70 pA | 66.2 pA | ff_hot | met |
| fine_bubbles, 20 mismatch samples | 0 | 0 | ss_cold, ss_hot | met |
| fine_transition, 20 mismatch samples | 0.3 fine LSB | 0.057 fine LSB | ss_cold, sample 17 | met |
| gain_error, trim found at 1.2 V and 27 C | 0.5% | -0.333% (-0.333% to +0.328%, all 27 runs to the end) | tt, -40 C, 1.32 V | met |
| logic_bench | 0 failures | 0 failures in 1289 conversions | RTL | met |
| logic_reset | 0 unknown outputs | 0 | RTL, Icarus | met |
| dnl, inl, missing_codes, sndr, model_agreement | | not built yet | | open |
| logic_route, logic_setup, logic_hold | | not built yet | | open |

The planted fault (the sampler switch drawn at half width, `tests/faults/sampler_narrow_switch.patch`) was caught by sampler_settle. The CI run took 17 min 40 s of wall time and 135 CPU-minutes on 8 cores (an earlier run on 5aeec6c, before the failure report of the converter decks was sharpened, gave the same figures in 20 min 14 s). The longest runs were adc_corners (486 s to 533 s a corner, two decks side by side), adc_typ (341 s) and fine_code (68 s to 89 s for each of 40 samples).

The comparator takes the held input and the ramp through source followers into a folded second stage (`doc/notes/comparator-arrangement-trial.md` gives the trial behind the choice). The design target of 80 uV for comp_noise at 125 C is not reached, although the limit is met. The analog blocks take 56.9 uW at tt, 2 uW over the 55 uW analog line of the plan, and the logic has 63 registers that all run on the free-running 100 MHz clock in this first cut. The open items and their reasons are in `signoff/pending`, and each design failure met so far has a note in `doc/notes/`.

The recorded runs outside CI are in `doc/runs/`: `make corners` (0.30 V reads 819 at tt, and each corner's code equals the code of its stop time), `make mc` (20 mismatch samples at tt read 813 to 828, each equal to the code of its stop time), `make range` (0 V, 0.099 V and 0.351 V read 0, 0 and 1023) and `make crossings` (every row held at the seven crossings of process, supply, temperature and passives).

## Using it

You need the machine's tools on PATH (ngspice 45, Verilator, Yosys with read_slang, Icarus Verilog, OpenSTA) and the IHP SG13G2 PDK under `PDK_ROOT`. Install the Python packages with `python3 -m pip install -r requirements.txt`.

To convert one input at typical, run:

```
make typ VIN=0.30
```

It builds the co-simulation library and the synthesised netlist of the logic, runs the whole converter on transistors with the logic co-simulated, and prints the coarse count, the fine code, the output code and the power. A conversion takes about five to six minutes of one core.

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
| `make crossings` | each block's shortest bench at the crossings of process, supply, temperature and passives (`bench/crossings.toml`), recorded in `doc/runs/crossings.md` |
| `make check` | `signoff run` on every configuration in `signoff/`, then the project's tests |
| `make core`, `make model`, `make tester`, `make datasheet` | not built yet, and they say so |

## Sign-off

The project needs the command `signoff`, which is installed on the design machines and judges every row of the specification from the project's benches. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which CI prints. The locked limits in `signoff/severn_ramp.limits.toml` are copies and are never edited here.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuit/` | one subcircuit a file, and the analog top |
| `logic/` | the SystemVerilog logic, its co-simulation wrapper and its activity testbench |
| `bench/` | ngspice decks, the shared logic include, the scripts of command benches, and the crossing configuration |
| `signoff/` | the configuration, the locked limits and the open items |
| `doc/` | the design review, the design notes and recorded runs |
| `tests/` | pytest for the project's own measurements, with their cases and the planted fault patches |
