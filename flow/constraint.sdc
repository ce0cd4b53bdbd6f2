# Control logic constraints

source /opt/signoff/sdc.tcl

# Clocks
create_clock -name ph0 -period 10 [get_ports clock]

# The divided clocks start at the kit buffers behind the divider registers,
# because the tree builder crashes on a clock defined on a register's output.
# The halving register toggles on the falling edge of ph0, and the tenth clock
# is high for one half-clock period in five.
create_generated_clock -name half_clock -source [get_ports clock] -edges {2 4 6} \
    [get_pins counter_chain.half_buffer.kit_buffer/X]
create_generated_clock -name tenth_clock -source [get_pins counter_chain.half_buffer.kit_buffer/X] \
    -master_clock half_clock -edges {1 3 11} [get_pins counter_chain.tenth_buffer.kit_buffer/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
set outside [at_mean_arrival ph0]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous inputs
# Each is bounded by a path delay that ignores clock latency, and has no hold
# check. The input delay on ph0 only marks the ports as constrained.
set asynchronous [get_ports {stop phases[*] test_mode offset[*]}]
set_input_delay -clock ph0 0.0 $asynchronous

# Bound the stop's delay to both samplers by 2 ns, so that their difference
# stays inside the quarter period (2.5 ns) between the stop and the chosen
# counting edge.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports stop]
set_false_path -hold -from [get_ports stop]

# The phases are latched at the stop and read two or more edges after it was
# sampled, so one period bounds them.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {phases[*]}]
set_false_path -hold -from [get_ports {phases[*]}]

# The test request and the offset trim meet only the registers that sample
# them once a frame, at slot 248, through a gate opened by the alarm alone.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports test_mode]
set_false_path -hold -from [get_ports test_mode]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {offset[*]}]
set_false_path -hold -from [get_ports {offset[*]}]

# Release the reset 0.3 ns to 2 ns after a rising edge of ph0
# The reset is asserted without a clock, but its release is timed: recovery
# against the next falling edge, where the halving register and the falling
# stop sampler take it, and removal against the rising edge before, where the
# gated registers take it.
set_input_delay {*}$outside -max 2.0 [get_ports reset_n]
set_input_delay {*}$outside -min 0.3 [get_ports reset_n]
