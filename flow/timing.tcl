# Routed ldo_ctrl at one corner

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -violators

# Figures for the measurement script
puts "worst_setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "worst_hold_slack_ns [format %.4f [sta::worst_slack -min]]"
