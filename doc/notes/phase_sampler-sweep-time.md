# fine_code sweep too slow for CI

## Failure

The first fine_code deck placed one stop every clock period plus one step (10.078 ns), so the 128 stops took a 1.31 us transient. A single run at tt was still in the transient after more than four minutes (`signoff sim signoff/severn_ramp.toml fine_code --corner tt --samples 2 -j 2`), against a CI budget of well under a minute for each of the 40 mismatch runs.

## Cause

The cost is set by the number of edges, not by the simulated time. With the configuration's `method=gear reltol=1e-4`, each phase edge and each stop edge takes 50 to 70 timesteps as it ripples through the kit buffer, the NAND gate and the latches. The 144 PSP transistors take about 1.2 ms for each Newton iteration, and almost all of that is device evaluation. A 100 ns slice cost about 19 s with only the phases running and about 19 s with only the stops running.

## Fix

The tester pin now rises every quarter period plus one step (2.578 ns). Four interleaved sets of 32 stops then cover one clock period at 1/16 fine LSB with 128 stops, in a 358 ns transient. The stop is high for about 1 ns, and q is read 2.3 ns after it, before the next stop. The window and tester select are tied to the supply, because they are static during the sweep, and each q is loaded by one sg13g2_inv_1.

One run took about 1.5 to 2.5 minutes, depending on the corner and the machine load, which is still above the 30 s a run that the CI estimate assumes.

Trapezoidal integration (`method=trap`) was tried, and takes about a fifth off. On four mismatch samples at ss_cold it read the same bubbles, and the same fine code at 510 of the 512 stops:

| Sample | Gear: transition error, offset | Trap: transition error, offset | Stops decoded differently |
|---|---|---|---|
| 1 | 0.0325 fine LSB, 59.8 ps | 0.0318 fine LSB, 62.1 ps | none |
| 2 | 0.0479 fine LSB, 56.6 ps | 0.0555 fine LSB, 48.0 ps | stop 6 (1.326 ns), 0 against 1 |
| 70001 | 0.0325 fine LSB, 65.2 ps | 0.0396 fine LSB, 56.0 ps | stop 6 (1.315 ns), 0 against 1 |
| 70002 | 0.0010 fine LSB, 49.8 ps | 0.0007 fine LSB, 51.7 ps | none |

The two methods place the stops within 6 ps of each other. Where a stop lies that close to a transition, the two read it on opposite sides, so that transition moves by one sweep step (1/16 fine LSB), and the common offset with it by an eighth of a step. The figures therefore agree to the sweep's resolution, not digit for digit. Two runs at a time took 98 s with gear and 79 s with trap for samples 1 and 2, and 106 s and 83 s for samples 70001 and 70002 (`signoff sim signoff/severn_ramp.toml fine_code --corner ss_cold --samples 2 -j 2`, and the same with `--seed 7`). Further cuts need a looser `reltol` for this deck or fewer stops, and neither has been made.

The deck stays on the configuration's gear all the same. With trap, the whole-converter deck stopped on 'timestep too small' in one of 20 mismatch samples at tt (see converter-bench-time-limit.md), and the 40 mismatch runs of fine_code in CI must not stop on a numerical fault that gear does not show.
