Divided clock through a clock gate
==================================

The 125 MHz clock first came from the deserialiser's toggle register. A
generated clock on a divider register's own output stops the clock tree
builder, so a floorplan hook put a plain buffer after the register and the
constraints created ``clk_half`` on the buffer's output. The tree builder then
built the 125 MHz tree below the buffer as a tree of its own. At the slow
corner its registers saw their clock 3.71 ns after the ckl port, through the
ckl tree, the divider, its buffer and their own tree, while the ckl registers
saw it after 0.82 ns. A skew of 2.9 ns is about a ckl period, and hold repair
on the paths from ckl into the 125 MHz domain (the deserialiser's window,
acquisition's results, the reset synchroniser) stopped with RSZ-0064 at
-1.56 ns (flow bench, build/signoff/flow_run2 on the flow branch).

The 125 MHz clock now leaves the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_1, rtl/clock_gate.sv) on ckl, enabled on the edges
on which the divider would rise and held off in reset, so the same registers
see the same edges. The constraints create ``clk_half`` on the gate's output
with ckl's edges 1, 2 and 5. After the clock tree step (build/flow_icg, ss,
100 C, 1.60 V, placement parasitics) the ckl registers see their clock 0.78 to
0.87 ns after the port and the 125 MHz registers 2.10 to 2.37 ns after it: the
tree builder treats the gate as a sink of ckl and builds the gated tree below
it, but does not delay the ckl registers to match, so 1.3 to 1.5 ns of skew is
left for hold repair, against 2.9 ns before. In simulation the gate is a latch
and an AND, which also removes the race between a register's output and a
clock that a register drives.

The pulse of the gated clock lasts one ckl high phase, so a testbench that
samples on its falling edge samples about 2 ns after the rising edge rather
than 4 ns. In simulation the divider's output rose in the same time step after
the ckl registers had taken their new values, so a 125 MHz register could take
a value launched on the same ckl edge, which no circuit does. The gate, a
continuous assignment, rises with ckl itself. With the receive logic of
main at 15d9fac (every timing change merged) the logic bench read a
latency of 95.4 ns with the divider and 87.4 ns with the gate, with the same
outcome in every case (build/signoff/merge2_logic on main and
build/signoff/flow_logic3 on the flow branch). About 2 ns of the difference is
the earlier falling edge; the rest was not traced.
