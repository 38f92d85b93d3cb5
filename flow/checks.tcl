read_db $::env(PEAT_ODB)

drt::check_drc -output_file $::env(PEAT_REPORT)_drc.rpt
puts "final_antenna_nets [check_antennas -report_file $::env(PEAT_REPORT)_antenna.rpt]"
