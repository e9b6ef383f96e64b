# Repair after clock tree synthesis

# Read the constraints again on the built tree
set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise
source $::env(RX_ROOT)/flow/padding.tcl
detailed_placement
check_placement -verbose
