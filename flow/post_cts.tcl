# Timing repair against the built tree

# The port budgets refer to the mean clock arrival, which exists only now, so the constraints are read again.
set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
