# Sign-off STA of galop_ctrl at ONE corner of spec/timing.csv: galop.digital hands every setting in from the
# table (nothing corner-specific is written here; tests/test_digital_timing.py checks that).
# env: ODB       the design (5_1_grt.odb: global route; 6_final.odb: routed)
#      SDC       flow/constraint.sdc (generated from the table)
#      LIB       the corner's kit liberty (libs.ref/sg13g2_stdcell/lib)
#      CORNER    corner row name; RC: its rc row name
#      STAGE     grt: parasitics from the global routes with the corner's layer RC (RC_TCL)
#                final: OpenRCX extraction with the corner's rules (RCX_RULES), SPEF written to SPEF_OUT
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
source $::env(RC_TCL)
set_propagated_clock [all_clocks]
if { $::env(STAGE) == "final" } {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $::env(SPEF_OUT)
  read_spef $::env(SPEF_OUT)
} else {
  estimate_parasitics -global_routing
}
puts "STA corner=$::env(CORNER)"
puts "STA liberty=[file tail $::env(LIB)]"
puts "STA rc=$::env(RC)"
puts "STA stage=$::env(STAGE)"
puts "worst_setup_slack_ns=[sta::format_time [sta::worst_slack_cmd max] 4]"
puts "worst_hold_slack_ns=[sta::format_time [sta::worst_slack_cmd min] 4]"
puts "tns_ns=[sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "max_slew_violations=[sta::max_slew_violation_count]"
puts "max_capacitance_violations=[sta::max_capacitance_violation_count]"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators
report_power
