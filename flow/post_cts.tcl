# Repair after the clock tree

# Re-read the constraints, so the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(ORMELD_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
