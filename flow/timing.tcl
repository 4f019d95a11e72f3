# one corner a session, so that generated clocks take that corner's latency alone
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1
source $::env(BARSO_ROOT)/flow/constraint.sdc
read_spef $::env(FINAL_SPEF)

report_checks -path_delay max -group_path_count 1 -format end -digits 4
report_checks -path_delay min -group_path_count 1 -format end -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "ckl_period_ns = [get_property [get_clocks ckl] period]"
puts "ring_counter_period_ns = [get_property [get_clocks ckl_ring] period]"
