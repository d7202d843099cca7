# DESIGN
read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The flow's own SPEF comes from nominal rules. Each corner is extracted
# again with the kit's rules for its end of the RC spread.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
if {![check_setup -verbose]} {
  error "check_setup: unclocked or unconstrained paths"
}

# PATHS
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -violators >> $report
report_parasitic_annotation -report_unannotated >> $report

# ROUTING
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

# FIGURES
set figures [open $::env(FLOW_FIGURES) w]
puts $figures "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $figures "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $figures "slew_violations = [sta::max_slew_violation_count]"
puts $figures "capacitance_violations = [sta::max_capacitance_violation_count]"
puts $figures "antenna_violations = [check_antennas]"
puts $figures "unrouted_nets = $unrouted"
close $figures
