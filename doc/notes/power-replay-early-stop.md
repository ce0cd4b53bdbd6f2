# Power replay of a 0 V frame

## What was seen

`make range` failed at 0 V after the logic's power came from the replay of each frame: the converter read code 0, but the replay of the same frame on the routed netlist converted to 1023, and adc_typ refused the run because the replay must convert to the code of the stop time. The 0.099 V and 0.351 V inputs passed.

## Cause

A 0 V input is above the ramp from the start, so its stop rises before the counting edge (adc_typ measured it 0.792 ns before). The replay testbench (logic/power_tb.sv) starts its stop timer at the edge that ends the ramp's reset and waits `ramp_edge + stop_ns - now`, which is negative for such a stop. A negative delay in Verilog never ends, so the stop never rose, and the fine step taken from a negative stop time indexed the phase pattern out of range.

## Fix

The replay raises a stop that is already due at once, and wraps the fine step into 0 to 7. The replay of the 0 V frame now converts to 0 and reads 40.24 uW, and a stop 1599.6 ns after the edge still reads 43.78 uW on the routed logic of c253c2b. tests/test_logic_power.py replays stops before and after the edge and checks their codes.
