# worst slacks of the routed block at one Liberty corner
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "registers [llength [all_registers]]"
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_delay max -digits 4
