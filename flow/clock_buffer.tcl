# clk_half is a divider register's own output, and a generated clock there
# stops the tree builder, so it is created on a buffer placed after it. The
# buffer is a plain one because CTS skips a net that a clkbuf cell drives.
set divider_net [get_nets clk_half]
if {[llength [get_pins -quiet clk_half_buffer*/X]] == 0} {
  insert_buffer -net $divider_net -buffer_cell sky130_fd_sc_hd__buf_4 -buffer_name clk_half_buffer
}
set_dont_touch [get_cells clk_half_buffer*]
source $::env(BARSO_SDC)
