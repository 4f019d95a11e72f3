Register block at the slow corner
=================================

The register block has two clocks, ref_clk (40 ns) for the port and the
control registers and clk_half (5.90 ns) for the holding register and the
125 MHz copies of the control fields. The one-clock module check times only
clk_half and reported -4.97 ns. Its worst path is the load enable of the
holding register and the control copy (``request_sync[1] != acknowledge``), one
net with a fanout of about 100, which the flow buffers.

The block was timed with both clocks, asynchronous to each other as the flow
declares them (``set_clock_groups -asynchronous``), ref_clk inputs and outputs
on ref_clk and the status inputs and the override outputs on clk_half. The
crossings need no timing of their own because the holding register, the shadow
and control_held are each read only while the handshake holds them still. The
netlist was then buffered with OpenROAD's repair_design to a fanout of 10,
without wires.

===================================  ==========  ==========
Worst setup slack, ss_100C_1v60      Unbuffered  Buffered
===================================  ==========  ==========
clk_half (5.90 ns)                   -4.97 ns    +2.78 ns
ref_clk (40 ns)                      +28.0 ns    +36.6 ns
===================================  ==========  ==========

Once the enable is buffered, the worst clk_half path is still that enable, at
+2.78 ns, so the block's logic was left as it was. The 125 MHz side is now reset by ``half_reset_n``, the reset
released on clk_half (see Reset release of the 125 MHz domain).
