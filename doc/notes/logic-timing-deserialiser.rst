Deserialiser load enable
========================

The deserialiser loaded its early half while ``clk_half`` was low and the
window while it was high, so the divider register's output was a data input
of every other register in the module. In the routed design the flow places a buffer after the
divider and builds the 125 MHz clock tree below it, so that data input came
through the whole ``clk_half`` tree. The first routed run of the flow
(build/signoff/flow_run, commit 0768244) missed setup in the deserialiser by
5.66 ns at the slow corner.

The load enable is now a register of its own (``load``), reset with the divider
and toggled on every ckl edge as the divider is, so it equals ``clk_half`` on
every cycle. The divider drives the clock tree and the output port only. The
early half is loaded on every cycle, because the window reads it only on the
cycle after a load edge, when it holds the same samples as before. The window
is still loaded on the ckl edge where ``clk_half`` falls, so its timing to the
125 MHz domain is unchanged, and the testbench of rx_logic and the logic bench
see the same windows cycle for cycle.

The module-level check (the deserialiser synthesised alone by Yosys on
sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % late derate, an ideal
clock and no buffering) gives the following worst setup slack at 2.95 ns.

==========================  =========  =========
Version                     Slack, ns  TNS, ns
==========================  =========  =========
Before (commit cce83ce)        -1.28     -80.01
After (commit 3ce0e66)         -0.49     -20.03
==========================  =========  =========

Both misses are fanout. Before, ``clk_half`` itself drove 64 pins. After,
``load`` drives 43 (the window, ``primed`` and ``window_valid``), and its output
takes 2.03 ns before a single mux in front of each register. The flow buffers
that net.

The window has since moved onto the 125 MHz clock, which loads it on the ckl
edges that the clock gate passes, so ``load`` and the hold mux are gone (Hold
repair with two corners loaded).
