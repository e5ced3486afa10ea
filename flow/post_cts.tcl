# Timing repair once the clock tree is built

set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
repair_timing_helper

# Legalise
detailed_placement
check_placement -verbose
