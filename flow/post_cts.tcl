# Timing repair on the built tree

# Read the constraints again so that the port budgets follow the tree
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
