source $::env(BARSO_ROOT)/flow/power_setup.tcl

# antennas
check_antennas

# size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if {![regexp {__(fill|tap|decap)} [[$inst getMaster] getName]]} {
    incr cells
  }
}
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
puts "cell_count = $cells"
puts "core_area_um2 = [expr {[$core dx] * [$core dy] / double($micron * $micron)}]"

# activity
report_activity_annotation

set outputs [all_registers -output_pins]
set register_annotated 0
foreach pin $outputs {
  if {[dict exists $annotated [get_full_name $pin]]} {
    incr register_annotated
  }
}
puts "register_outputs = [llength $outputs]"
puts "register_outputs_annotated = $register_annotated"

# power at typical
report_power -digits 6
