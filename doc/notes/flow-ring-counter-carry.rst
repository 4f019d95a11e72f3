Ring counter at the ring's top rate
===================================

The ring counter is timed again on the clock ckl_ring at ring_top_mhz of
flow/ring_limit.tcl (650 MHz, 1.54 ns), and its upper count bits change only
on the edges after the toggle stage is high, so the constraints give the paths
from upper to upper two ckl periods. In run flow_i the counter still missed
setup at slow by 1.52 ns at 650 MHz and by 0.17 ns at the 2.89 ns of ckl.

Synthesis turned ``if (toggle) upper <= upper + 1`` into an increment with
``toggle`` as its carry-in: the worst path runs from ``ring_counter.toggle``
through a chain of and3 and nand3 cells to ``upper[11]``, one ckl period
long, because toggle changes on every edge. The two-period exception on the
upper bits cannot reach it.

The increment must be formed from the upper bits alone, with the toggle stage
only choosing whether it is loaded, for example by keeping ``upper + 1`` in a
register of its own that is loaded on the edges where the toggle stage is
low. The counter is held below a single carry chain of one ckl period in no
other way.
