# clock periods
# ckl is timed at the ring's monitored limit and the ring counter at the
# highest rate the ring reaches at all, both from flow/ring_limit.tcl. The
# power run sets lock_period to the 4 ns lock rate before reading this, and
# times no ring counter clock.
source $::env(BARSO_ROOT)/flow/ring_limit.tcl
if {[info exists lock_period]} {
  set ckl_period $lock_period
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
create_generated_clock -name clk_half -source [get_ports ckl] -master_clock ckl \
  -edges {1 2 5} $half_pins

# the 125 MHz clock also leaves the block as word_clock
create_generated_clock -name word_clock -source $half_pins -master_clock clk_half \
  -divide_by 1 [get_ports word_clock]

# The ring counter keeps counting while acquisition's search and any override
# run the ring above ckl_period, so its own paths are timed again on a clock
# at the ring's top rate. Every other ckl register is held in reset whenever
# the ring may pass the monitored limit, so this clock ends at the counter.
# A second clock on the port stops the tree builder (CTS-0114), so it is
# created once the tree is built.
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# The ring counter's upper bits are clocked through a gate that passes the
# edges after which its toggle stage is high, so their increment has two ckl
# periods (which parity it passes is of no account to their paths), and its
# snapshot through a gate that passes single edges. Both get clocks of their
# own, as the 125 MHz clock does, so that the tree builder takes each gate for
# a root. A gate on ckl without one makes it build a tree for the gates above
# the register tree, which put the 125 MHz tree 2 ns later.
set upper_pins [get_pins -quiet *ring_counter.upper_gate*/GCLK]
set snapshot_pins [get_pins -quiet *ring_counter.snapshot_gate*/GCLK]
if {[llength $upper_pins] != 1 || [llength $snapshot_pins] != 1} {
  error "a clock gate of the ring counter is missing"
}
create_generated_clock -name ring_upper -source [get_ports ckl] -master_clock ckl \
  -edges {1 2 5} $upper_pins
create_generated_clock -name ring_snapshot -source [get_ports ckl] -master_clock ckl \
  -divide_by 1 $snapshot_pins

if {$tree_built && ![info exists lock_period]} {
  create_clock -name ckl_ring -period [expr {1000.0 / $ring_top_mhz}] -add [get_ports ckl]
  create_generated_clock -name ckl_ring_upper -source [get_ports ckl] -master_clock ckl_ring \
    -edges {1 2 5} -add $upper_pins
  create_generated_clock -name ckl_ring_snapshot -source [get_ports ckl] -master_clock ckl_ring \
    -divide_by 1 -add $snapshot_pins
  set ring_cells [get_cells ring_counter.*]
  if {![llength $ring_cells]} {
    error "the ring counter's registers are missing"
  }
  set other_cells [get_cells -of_objects $half_pins]
  foreach cell [all_registers] {
    if {![string match {ring_counter.*} [get_full_name $cell]]} {
      lappend other_cells $cell
    }
  }
  set ring_clocks [get_clocks {ckl_ring ckl_ring_upper ckl_ring_snapshot}]
  set slow_clocks [get_clocks {ckl ring_upper ring_snapshot clk_half word_clock ref_clk}]
  set_false_path -from $ring_clocks -to $slow_clocks
  set_false_path -from $slow_clocks -to $ring_clocks
  set_false_path -from $ring_clocks -to $other_cells
  set_false_path -from $other_cells -to $ring_clocks
}

if {$tree_built} {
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
  -group [get_clocks [list ckl ring_upper ring_snapshot clk_half word_clock]]

# The ring counter's gated registers pass no clock edge at the release of its
# reset: the toggle stage is then low, so the upper bits' gate opens two edges
# later, and the snapshot gate stays shut until a request has passed its
# synchroniser. Their removal checks are therefore not timed.
set_false_path -hold -to [get_pins -quiet {ring_counter.upper*/RESET_B ring_counter.count*/RESET_B}]

# The 125 MHz reset synchronisers take reset_n as an asynchronous clear, and
# their own two stages time its release.
set_false_path -to [get_pins *half_reset_sync*/RESET_B]

# retiming window of the samples
source $::env(BARSO_ROOT)/flow/retiming_window.tcl
set_input_delay -clock ckl -max [expr {$ckl_period - $retiming_setup_ns}] [get_ports {s[*]}]
set_input_delay -clock ckl -min $retiming_hold_ns [get_ports {s[*]}]

# reference-domain ports, a quarter of the 40 ns period each
set_input_delay -clock ref_clk 10.0 [get_ports {rst_n reg_address[*] reg_write_data[*] reg_write}]
set_output_delay -clock ref_clk 10.0 [get_ports {ring_reset reg_read_data[*]}]

# band and the DAC code go to the ring and the DAC, which settle over
# microseconds, so they get one 125 MHz period from the clock edge and no hold
set_max_delay [expr {2 * $ckl_period}] -to [get_ports {band* dac_code*}]
set_false_path -hold -to [get_ports {band* dac_code*}]

# word, word_valid and locked leave with word_clock
set_output_delay -clock word_clock -max 1.5 [get_ports {word[*] word_valid locked}]
set_output_delay -clock word_clock -min 0.0 [get_ports {word[*] word_valid locked}]

# loads and drivers
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
