# the stock step repairs with the ideal-clock budgets, so the constraints
# are read again against the built tree first
set ::clock_tree_built 1
source $::env(BARSO_SDC)
estimate_parasitics -placement

# The tree builder takes the clock gate for one sink of ckl and builds the
# 125 MHz tree below it, so the 125 MHz registers see their clock later than
# the ckl registers. ckl is not delayed to match, because the samples s[19:0]
# are captured on it within a window of about 1.6 ns around the ckl port's
# edge. Hold repair delays the paths from ckl into the 125 MHz domain instead.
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

repair_timing_helper
detailed_placement
