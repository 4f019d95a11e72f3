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

A ``keep`` on the incremented value does not stop it: the counter
synthesised alone by Yosys with the flow's ABC script still starts its worst
path at the toggle stage, and misses by 0.87 ns at 650 MHz at slow with ideal
wires (OpenSTA, ss_100C_1v60, 5 % derate). The increment gets its two ckl
periods only where no signal of one period enters it. The upper bits can be
clocked instead through the kit's clock gate on the edges after which the
toggle stage is high, as the 125 MHz domain is, so that the increment is a
path of that gated clock with no exception and no enable mux.
