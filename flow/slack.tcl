# worst slack of the routed block at one corner
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "worst setup slack = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "worst hold slack = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
