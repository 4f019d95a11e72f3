Divided clock through a clock gate
==================================

The 125 MHz clock first came from the deserialiser's toggle register. A
generated clock on a divider register's own output stops the clock tree
builder, so a floorplan hook put a plain buffer after the register and the
constraints created ``clk_half`` on the buffer's output. The tree builder then
built the 125 MHz tree below the buffer as a tree of its own. At the slow
corner its registers saw their clock 3.71 ns after the ckl port, through the
ckl tree, the divider, its buffer and their own tree, while the ckl registers
saw it after 0.82 ns. Hold repair on the paths from ckl into the 125 MHz
domain (the deserialiser's window, acquisition's results, the reset
synchroniser) stopped with RSZ-0064 at -1.56 ns (flow bench, flow_run2 on the
flow branch).

The 125 MHz clock now leaves the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp_4, rtl/clock_gate.sv) on ckl. Its enable is a
register of its own, set for the ckl edges on which the divider would rise and
clear in reset, so the same registers see the same edges (an Icarus comparison
with the divider's edges over a run with a reset in it gave no difference).
The constraints create ``clk_half`` on the gate's output with ckl's edges 1,
2 and 5, and ``word_clock`` on the port that carries it out. In simulation the
gate is a latch and an AND. The divider's output had risen in the same time
step after the ckl registers took their new values, so a 125 MHz register
could take a value launched on the same ckl edge, which no circuit does.

The tree builder treats the gate as one sink of ckl and builds the 125 MHz
tree below it, without delaying ckl's own registers to match. After the clock
tree step the ckl registers see their clock about 0.9 to 1.0 ns after the port
and the 125 MHz registers about 2.6 ns after it, at the slow corner. Delay
cells at the root of ckl's register tree were tried (build/cts_bal and
build/flow_bal on the flow branch): three cells balanced the two trees within
0.01 ns, but the samples s[19:0] are captured on ckl within a window of about
1.6 ns around the port's edge, and with 2.7 ns of insertion their hold failed
by 2.7 ns at slow. ckl is therefore left as the tree builder makes it, and the
crossings are built for the skew:

- the window is loaded on the ckl edge between two 125 MHz edges, so it is
  stable for a ckl period on either side of the edge that takes it, and its
  hold check is moved one ckl period on in the constraints;
- acquisition's start leaves a 125 MHz register and enters a ckl register with
  no logic between;
- the 125 MHz reset synchronisers take reset_n as an asynchronous clear that
  the constraints leave untimed, so hold repair does not slow reset_n's tree;
- the gate's enable comes from its own register, because reset_n's tree was
  too slow for the gate's setup by 0.48 ns.

The window has since moved onto the 125 MHz clock itself, and the capture
registers onto a clock buffer of their own (Hold repair with two corners
loaded, Capture registers on a branch of their own).
