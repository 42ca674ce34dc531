# One corner of the routed chop_ctrl: its own Liberty, the project's SDC and the final parasitics
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
report_parasitic_annotation -report_unannotated

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# The fanout count crashes OpenROAD unless report_check_types has run first.
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup violation count [sta::endpoint_violation_count max]"
puts "hold violation count [sta::endpoint_violation_count min]"
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
puts "antenna violation count [check_antennas]"
check_setup -verbose
puts "check_setup violation count [llength [sta::check_timing_cmd 1 1 1 1 1 1 1]]"

# worst paths, for the log
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4
