read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)
set ::clock_tree_built 1

# ckl at its 250 MHz rate in lock
set lock_period 4.0
source $::env(BARSO_ROOT)/flow/constraint.sdc
read_spef $::env(FINAL_SPEF)

# activity of the locked nominal case
# Ports take their activity from the VCD itself. RTL signals that kept their
# names as nets annotate the pin that drives them, and every other net takes
# the activity that OpenSTA propagates from these through the logic.
set annotated {}
proc annotate_net {name density duty} {
  set net [sta::find_net $name]
  if {$net eq "NULL" || $net eq ""} {
    return
  }
  set pins [get_pins -quiet -of_objects $net -filter "direction==output"]
  if {[llength $pins]} {
    set_power_activity -pins $pins -density $density -duty $duty
    foreach pin $pins {
      dict set ::annotated [get_full_name $pin] 1
    }
  }
}
read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
source $::env(ACTIVITY_TCL)
