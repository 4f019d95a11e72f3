Divided clock on a plain buffer
===============================

The 125 MHz clock comes from the deserialiser's toggle register, and a
generated clock on a divider register's own output stops the clock tree
builder. The floorplan hook (flow/clock_buffer.tcl) therefore places a buffer
on the net ``clk_half`` and the constraints create ``clk_half`` on its output.
Two details of that hook were found in the first runs.

``insert_buffer -buffer_name clk_half_buffer`` names the instance
``clk_half_buffer1``, so the constraints look for ``clk_half_buffer*/X``. With
the exact name the generated clock was silently not created and 343 registers
were unclocked at floorplan.

With ``sky130_fd_sc_hd__clkbuf_4`` as the buffer, CTS reported "Net clk_half
already has clock buffer clk_half_buffer1. Skipping..." (CTS-0105) and built no
tree for the 125 MHz domain, because it treats any cell of its own buffer list
as an existing tree. The buffer is now ``sky130_fd_sc_hd__buf_4``, which is not
in that list, and CTS builds the tree below it.
