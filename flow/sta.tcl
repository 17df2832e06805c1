# Sign-off timing of one corner

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# Report the paths and anything left unconstrained
set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# Print the worst setup and hold slack in ns
puts "worst setup [format %.3f [worst_slack -max]]"
puts "worst hold [format %.3f [worst_slack -min]]"
