read_db $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(SDC_PATH)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
