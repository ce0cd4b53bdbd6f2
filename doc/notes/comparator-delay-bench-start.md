# comp_delay started away from the previous frame at ss_cold

## Symptom

On the sleep schedule, comp_delay at ss_cold read an asleep current of 11.8 uA against 19.0 uA to 19.5 uA at the other corners, ibias 7.0 mV low at the 0.1 V crossing, a wake error of -3.29 ns and a delay spread of 3.58 ns. The deck printed every figure.

## Run

`signoff sim signoff/severn_ramp.toml comp_delay --corner ss_cold --schematic` on e1a8848. The run log showed the cause, and single runs of the same deck with `ngspice -b` confirmed each fix.

## Cause

Each run starts where the previous frame's result loads, with the held input, the running ramp 11 mV above it and the comparator awake, given to the operating point as initial conditions. At ss_cold gmin stepping and source stepping both failed on the 0.1 V and 0 V runs, and ngspice replaced the operating point with a transient one, which ignores the initial conditions. The ramp block, released from reset, then started at its rail (1.04 V) and the held input at 13 mV, and the comparator slept with its ramp-side follower far outside the range. Nothing in the deck compared the start with the levels it had asked for.

## Fix

The decided output (out at vdd) is given with the held input and the ramp, and the operating point of the 0.1 V run then converges at ss_cold. The 0 V run still failed with 0 V held. It now starts from the result of a 0.1 V frame, and its input steps to 0 V as track rises, 600 ns before the ramp starts, so it is converted after the same sleep. Every run refuses a start more than 1 mV away from the given ramp and held levels. The gain_trim frame deck starts the same way and refuses such a start too.
