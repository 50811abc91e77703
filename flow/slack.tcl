# worst slack of the routed block at one corner (CORNER, LIB), with the project's own SDC so that
# the derate is surely in place
read_liberty $::env(LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $::env(CORNER) setup_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner $::env(CORNER) hold_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
