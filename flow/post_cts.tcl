# Timing repair on the built tree

# Read the constraints again so that the port budgets follow the tree
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

# Keep hold repair off the halving register's nets
# Those nets switch on every edge of ph0, so a hold buffer there switches
# with them. Held off, the repair delays the paths behind the first gate,
# which switch only in the slots where their registers load.
set half_register [get_cells counter_chain.half*]
foreach net [get_nets -of_objects [get_pins -of_objects $half_register -filter "direction == output"]] {
    set_dont_touch $net
    foreach load [get_pins -of_objects $net -filter "direction == input"] {
        set cell [get_cells -of_objects $load]
        if {[string match "sg13g2_buf_*" [get_property $cell ref_name]]} {
            foreach copy [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == output"]] {
                set_dont_touch $copy
            }
        }
    }
}

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
