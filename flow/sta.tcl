# ==============================================================================
# sta.tcl  worst slack of the routed logic at one Liberty corner
# ==============================================================================

set results   $::env(LOGIC_RESULTS)
set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]

read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/[dict get $libraries $::env(LOGIC_CORNER)]
read_verilog $results/6_final.v
link_design phase_logic
read_spef $results/6_final.spef

# The SDC propagates the built tree and sets the 5 % derates.
set ::clock_tree_built 1
read_sdc [file dirname [info script]]/phase_logic.sdc

report_checks -path_delay min_max -format full_clock_expanded -digits 4
puts "corner $::env(LOGIC_CORNER)"
puts "setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
