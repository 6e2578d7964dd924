read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
# Both corners read the flow's single OpenRCX extraction, with no max or min RC of their own.
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# OpenSTA leaves the clear-to-Q arcs of the flops out by default, and pd reaches every output
# through them, so without this the max_delay from pd would hold no path.
set sta_preset_clear_arcs_enabled 1

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3

# FIGURES
# An empty timing graph gives an infinite slack, which must not pass as a figure.
foreach {name min_max} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack_cmd $min_max]
  if { abs($slack) > 1e-6 } {
    puts stderr "no $min_max path was timed"
    exit 1
  }
  puts "$name = [format %.3f [expr {$slack * 1e9}]]"
}
puts "antenna_violations = [check_antennas]"
