# One corner a session, so that the tree's latency is never mixed across corners.
read_liberty $::env(PEAT_LIB)
read_db $::env(PEAT_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PEAT_RCX)
write_spef $::env(PEAT_REPORT).spef
read_spef $::env(PEAT_REPORT).spef

# CONSTRAINTS
set ::clock_tree_built 1
source $::env(PEAT_SDC)

# REPORTS
check_setup -verbose > $::env(PEAT_REPORT).rpt
report_checks -path_delay max -fields {slew cap} -digits 3 >> $::env(PEAT_REPORT).rpt
report_checks -path_delay min -fields {slew cap} -digits 3 >> $::env(PEAT_REPORT).rpt
write_sdc $::env(PEAT_REPORT).sdc

puts "corner_setup_slack_ns [sta::worst_slack -max]"
puts "corner_hold_slack_ns [sta::worst_slack -min]"
