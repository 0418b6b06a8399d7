# one corner at a time: its Liberty alone, the routed design and its extraction
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# after the SDC, because a load set later is timed wrongly until the SPEF is read again
read_spef $::env(STA_SPEF)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
puts "max_fanout_violations = [sta::max_fanout_violation_count]"

# the same two paths without the derate, so that the flow script can see it at work
set worst {}
foreach delay {max min} {
  set path [lindex [find_timing_paths -path_delay $delay] 0]
  lappend worst $delay [get_property $path startpoint] [get_property $path endpoint]
}
unset_timing_derate
puts "paths without the derate:"
foreach {delay from to} $worst {
  report_checks -path_delay $delay -from $from -to $to -format full_clock_expanded -digits 3
}
