# Slack and violations of the routed logic

# Load both library corners and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# Read the constraints on the built tree
set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Worst slack of each corner
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    puts "flow: setup_slack $corner [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
    puts "flow: hold_slack $corner [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}

# Worst paths, for the log
report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Antenna check of the routed nets
set antenna_nets [check_antennas]
puts "flow: antenna_nets $antenna_nets"

# Size
# Size, without fill, tap and decap cells
set logic_cells 0
foreach instance [[ord::get_db_block] getInsts] {
    if {![regexp {__(fill|tapvpwrvgnd|decap)} [[$instance getMaster] getName]]} { incr logic_cells }
}
puts "flow: cells $logic_cells"
set block [ord::get_db_block]
set core [$block getCoreArea]
puts "flow: core_um2 [format %.1f [expr {[ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]]}]]"
report_design_area
