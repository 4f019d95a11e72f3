# capture branch
# The samples s[19:0] hold for about 0.8 ns after the ckl port's edge, while
# the built tree reaches its registers about 1 ns after it. Their capture
# registers therefore leave the tree for a buffer of their own on the port's
# net. The tree builder skips any clock net that already holds a buffer, so
# the branch is made after the tree.
set block [ord::get_db_block]
set port_net [[$block findBTerm ckl] getNet]
set captures {}
foreach inst [$block getInsts] {
  if {[string match {rx_logic.capture.samples*} [$inst getName]]} {
    lappend captures $inst
  }
}
if {[llength $captures] != 20} {
  error "[llength $captures] capture registers found rather than 20"
}

set branch_net [odb::dbNet_create $block capture_clock]
$branch_net setSigType CLOCK
set branch [odb::dbInst_create $block \
  [[ord::get_db] findMaster sky130_fd_sc_hd__clkbuf_16] capture_clock_buffer]
set x 0
set y 0
set emptied {}
foreach inst $captures {
  set pin [$inst findITerm CLK]
  set leaf [$pin getNet]
  $pin disconnect
  $pin connect $branch_net
  if {[llength [$leaf getITerms]] == 1} {
    lappend emptied [[lindex [$leaf getITerms] 0] getInst]
  }
  set box [$inst getBBox]
  incr x [expr {([$box xMin] + [$box xMax]) / 2}]
  incr y [expr {([$box yMin] + [$box yMax]) / 2}]
}
$branch setLocation [expr {$x / 20}] [expr {$y / 20}]
$branch setPlacementStatus PLACED
[$branch findITerm A] connect $port_net
[$branch findITerm X] connect $branch_net

# leaf buffers left with no sink
foreach inst [lsort -unique $emptied] {
  set output [$inst findITerm X]
  if {$output ne "NULL" && [llength [[$output getNet] getITerms]] == 1} {
    set net [$output getNet]
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $net
  }
}

# the stock step repairs with the ideal-clock budgets, so the constraints
# are read again against the built tree first
set ::clock_tree_built 1
source $::env(BARSO_SDC)
estimate_parasitics -placement

# The tree builder takes the clock gate for one sink of ckl and builds the
# 125 MHz tree below it, so the 125 MHz registers see their clock later than
# the ckl registers. ckl is not delayed to match, because the samples s[19:0]
# are captured on it within a window of about 1.6 ns around the ckl port's
# edge. The paths from ckl into the 125 MHz domain are delayed instead.
proc clock_latency {clock} {
  sta::redirect_string_begin
  report_clock_latency -clock [get_clocks $clock]
  set text [sta::redirect_string_end]
  if {![regexp {\n *([-0-9.]+) +([-0-9.]+) latency\n} $text -> low high]} {
    error "report_clock_latency gives no latency of $clock"
  }
  return [expr {($low + $high) / 2.0}]
}
puts "clock latency after the tree: ckl [clock_latency ckl] ns, clk_half [clock_latency clk_half] ns"

# hold at slow
# With both corners loaded, hold repair gives the 125 MHz clock the slow
# corner's latency up to the gate at the fast corner too. It then sees misses
# on every path into the 125 MHz domain that no corner has (by about
# 0.6 ns), and stops short of the real ones. Delay cells therefore go
# in front of each register whose hold at slow falls short of the repair
# margin first, sized at slow, as far as its setup at slow allows.
proc slow_slack {kind pin} {
  sta::redirect_string_begin
  report_checks -path_delay $kind -corner slow -to $pin -format end -digits 4
  set text [sta::redirect_string_end]
  if {![regexp {\s([-0-9.]+) \((MET|VIOLATED)\)} $text -> slack]} {
    return ""
  }
  return $slack
}

proc short_hold_pins {margin} {
  sta::redirect_string_begin
  report_checks -path_delay min -corner slow -slack_max $margin -group_path_count 10000 \
    -endpoint_path_count 1 -format end -digits 4
  set text [sta::redirect_string_end]
  set pins {}
  foreach line [split $text "\n"] {
    if {[regexp {^(\S+/\S+) \(sky130_fd_sc_hd__\S+\)\s.*\((MET|VIOLATED)\)$} $line -> name]} {
      lappend pins $name
    }
  }
  return [lsort -unique $pins]
}

set margin $::env(HOLD_SLACK_MARGIN)
set delay_cells 0
foreach name [short_hold_pins $margin] {
  set pin [get_pins $name]
  for {set i 0} {$i < 4} {incr i} {
    set hold [slow_slack min $pin]
    set setup [slow_slack max $pin]
    if {$hold eq "" || $hold >= $margin} {
      break
    }
    set cell sky130_fd_sc_hd__dlygate4sd3_1
    set cost 1.5
    if {$margin - $hold < 0.5} {
      set cell sky130_fd_sc_hd__dlygate4sd1_1
      set cost 0.7
    }
    if {$setup eq "" || $setup < $cost} {
      break
    }
    # The net is named apart from its buffer, because OpenSTA reads a SPEF
    # node of a net named as an instance (slow_hold832:14) as that instance's
    # pin and drops its coupling.
    insert_buffer -buffer_cell $cell -load_pins $pin -buffer_name slow_hold -net_name slow_hold_net
    incr delay_cells
  }
}
puts "hold delay cells at slow: $delay_cells"

repair_timing_helper
detailed_placement
