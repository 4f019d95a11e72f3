# ckl at the top of acquisition's code search. The highest mid code that the
# band search stops at is 336.3 MHz (tt, -40 C, 1.89 V, ring bench of the CI
# run of ddcc10f), so 2.95 ns leaves 0.02 ns under its 2.97 ns period.
# The power run sets ckl_period to the 4 ns lock rate before reading this.
if {![info exists ckl_period]} {
  set ckl_period 2.95
}
set ref_period 40.0

# clocks
create_clock -name ckl -period $ckl_period [get_ports ckl]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# the 125 MHz clock leaves the kit's clock gate in rx_logic, which passes
# every other ckl edge, so it is ckl's edges 1, 2 and 5
set half_pins [get_pins -quiet *half_gate*/GCLK]
if {[llength $half_pins] != 1} {
  error "the clock gate of the 125 MHz domain is missing"
}
create_generated_clock -name clk_half -source [get_ports ckl] -edges {1 2 5} $half_pins

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# reference domain
# ref_clk shares no edge with the ring. Single bits cross through two-flop
# synchronisers (heartbeat_sync, ref_sync, *_sync), and the ring's reset is
# released through reset_sync on the ckl side. The status snapshot's shadow
# register loads only after its request has passed such a synchroniser, at
# least one 40 ns period after the holding register, so its data paths of a
# few ns need no bound of their own. OpenSTA lets these groups override any
# set_max_delay on the same paths.
set_clock_groups -asynchronous \
  -group [get_clocks ref_clk] \
  -group [get_clocks [list ckl clk_half]]

# retiming window of the samples
source $::env(BARSO_ROOT)/flow/retiming_window.tcl
set_input_delay -clock ckl -max [expr {$ckl_period - $retiming_setup_ns}] [get_ports {s[*]}]
set_input_delay -clock ckl -min $retiming_hold_ns [get_ports {s[*]}]

# reference-domain ports, a quarter of the 40 ns period each
foreach name {rst_n enable restart reg_address* reg_write_data* reg_write} {
  set ports [get_ports -quiet $name]
  if {[llength $ports]} {
    set_input_delay -clock ref_clk 10.0 $ports
  }
}
foreach name {ring_reset reg_read_data*} {
  set ports [get_ports -quiet $name]
  if {[llength $ports]} {
    set_output_delay -clock ref_clk 10.0 $ports
  }
}

# shift is static while the loop runs and gets a 125 MHz budget
set ports [get_ports -quiet shift*]
if {[llength $ports]} {
  set_input_delay -clock clk_half 1.5 $ports
}

# band and the DAC code go to the ring and DAC, which settle over
# microseconds, so they only get a register-to-pad budget
set_output_delay -clock ckl 0.5 [get_ports band*]
set_output_delay -clock clk_half 1.5 [get_ports dac_code*]

# word, word_valid and the status ports at 125 MHz
foreach name {word* word_valid state* cause* fill* locked error_count* fifo_events*} {
  set ports [get_ports -quiet $name]
  if {[llength $ports]} {
    set_output_delay -clock clk_half 1.5 $ports
  }
}

# loads and drivers
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
