# Sign-off timing of one corner

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Report the paths and the limit violators
set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Print the worst setup and hold slack in ns, unrounded
puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"

# Count the limit violations only after report_check_types, because the fanout count crashes the timer
# when no fanout check has run before it
puts "max_slew violations [sta::max_slew_violation_count]"
puts "max_capacitance violations [sta::max_capacitance_violation_count]"
puts "max_fanout violations [sta::max_fanout_violation_count]"

# List what is left unconstrained
check_setup -verbose
