Reset release of the 125 MHz domain
===================================

rx_logic released its reset through ``reset_sync``, two flops on ckl, and the
resulting ``reset_n`` reset the ckl registers and every 125 MHz register as
well. clk_half is ckl divided by two, so a release launched on ckl had to reach
the 125 MHz registers within one ckl period (2.95 ns) through the whole reset
tree. The first routed run of the flow failed the recovery checks of the
asynchronous resets by up to 1.06 ns at the slow corner.

The 125 MHz domain now has its own synchroniser, ``half_reset_sync``, two flops
on clk_half that are cleared by ``reset_n``. rx_logic uses it for the
fine-phase detector, the down-sampler, the FIFO and the PRBS7 checker. rx_top
holds a second chain of the same form for the training, the loop, the watchdog
and the 125 MHz side of the register block, because the ports of rx_logic stay
as they are. The two chains have the same clock, clear and input, so they
release on the same edge, and Yosys merges them into one when it synthesises
rx_top. ``reset_n`` keeps
its meaning and now resets the ckl registers alone (capture, deserialiser,
heartbeat and frequency acquisition). The reference domain is unchanged: its
reset is ``rst_n``, which the flow constrains as an input on ref_clk, and the
release of ``logic_rst_n`` already passes ``reset_sync``.

The 125 MHz domain now leaves reset two clk_half cycles (16 ns) after
``reset_n``, so the training starts that much later against the ring and the
far end. clk_half is held low until ``reset_n`` releases the divider, so the
chain's release never meets a clk_half edge.

Two simulation traps were met on the way. A chain cleared by ``rst_n`` was never
cleared in a testbench that starts with ``rst_n`` low and gives it no falling
edge, because clk_half does not run during reset, while ``reset_sync`` takes its
reset at the first ckl edge and drives ``reset_n`` from x to 0. The chain is
therefore cleared by ``reset_n``. The rx_logic testbench also printed its first
line on the fall of clk_half from x at reset, a few deltas before the 125 MHz
registers took their reset, and read x. It now prints from the first rising
edge of clk_half on, as the lane's co-simulation wrapper already did.

Results
-------

rx_top was synthesised with Yosys on sky130_fd_sc_hd and timed with OpenSTA in
OpenROAD at ss_100C_1v60 with a 5 % late derate, after repair_design had
buffered every net to a fanout of 10. The clocks were ideal, ckl at 2.95 ns,
clk_half divided from it on the divider's output and ref_clk at 40 ns, with no
wire load. This is a development check, not the flow.

=============================================  ========  ========
Worst recovery slack                           Before    After
=============================================  ========  ========
reset_sync to the 125 MHz registers            +1.46 ns
reset_sync to the two half_reset_sync chains             +1.70 ns
half_reset_sync to the 125 MHz registers                 +4.59 ns
reset_sync to the ckl registers                +1.44 ns  +1.70 ns
=============================================  ========  ========

The logic bench (``signoff sim signoff/barso.toml logic``, RTL in Icarus on the
ring model) was run by hand with this change. Every case that locked before
locked again and every FAIL case ended with its cause, with 0 register
failures, 0 unknown output bits after reset and a settled fill of 35 to 37 as
before. The later start moves each case against the far end and the ring, so
the figures that depend on that phase moved:

==========================================  ===============  ===============
Figure                                      Before           After
==========================================  ===============  ===============
latency_ns                                  87.27            82.82
training_us                                 53.51            53.55
slips in bimodal_0p4ui (listed miss)        27               21
FIFO events in far_end_step (listed miss)   1, missed        0, met
==========================================  ===============  ===============

The sample-to-word pipeline did not change, and the logic bench gave 87.27 ns
on the timing changes of the training and the FIFO without this one, so the
latency moved with the phase at which the nominal case reads its centred
words. far_end_step met its check in this run, and also with the step moved to
each of 5.05 to 5.35 µs after lock in steps of 50 ns, where the run before this
change gave one FIFO event at every one of those times. It stays a listed miss
until it is shown to hold over the phase of the step.
