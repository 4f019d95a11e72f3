Hold repair with two corners loaded
===================================

The flow loads the slow and the fast Liberty corner in one session, and
OpenSTA then gives the generated clock clk_half the slow corner's latency up
to the clock gate's output at the fast corner too (0.97 ns where the fast
corner has about 0.4 ns). Every path from ckl into the 125 MHz domain looks
about 0.6 ns worse in the fast view than at any real corner.

With the window loaded on the shared edge by ckl registers, the path from
``deserialiser.window`` to the detector missed hold by 0.37 ns at slow after
the clock tree, and the stock repair stopped with RSZ-0064 at -0.78 ns on
``fine_phase.window_q`` in the fast view, having inserted 2 hold buffers. The
same design with the slow corner alone was repaired with 9 buffers (build/try_a,
clock tree step).

Delay cells placed by the flow in front of the window's 125 MHz loads did not
help. Synthesis shares the inverter of the window's hold mux with the
detector's and the watchdog's logic, so the cells also delayed the window's
own hold mux, which has a single ckl period. Setup at slow then failed by
0.10 ns on ``deserialiser.window[19]``, and the setup repair removed 12 of the
cells.

The window is now taken on the 125 MHz clock itself (rtl/deserialiser.sv),
so it needs no hold mux and no timing exception, and the crossing moves to
its 40 data inputs. Before the stock repair, the flow puts delay cells in
front of every register whose hold at slow falls short of HOLD_SLACK_MARGIN,
sized at slow, as far as the register's setup at slow allows
(flow/post_cts.tcl). The stock repair then works on what remains.
