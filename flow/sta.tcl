# Sign-off STA and leakage of the routed block at one liberty corner, with the routed parasitics.
# env: ODB, SDC, SPEF, LIB (liberty of the corner), CORNER (name for the printout)
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
puts "STA corner=$::env(CORNER)"
puts "worst_setup_slack_ns=[sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack_ns=[sta::format_time [sta::worst_slack_cmd min] 4]"
puts "tns_ns=[sta::format_time [sta::total_negative_slack_cmd max] 4]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_power
