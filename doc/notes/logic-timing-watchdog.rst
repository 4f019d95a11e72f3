Watchdog timing
===============

The watchdog counted its short runs with ``short_runs & (short_runs - 1)`` over
40 bits, and the borrow of that subtraction ran through the whole word in one
cycle. The worst setup slack in the module-level check was -5.37 ns. That check
is a hand run of Yosys and OpenSTA on this module alone at sky130_fd_sc_hd
ss_100C_1v60, 5.90 ns and a 5 % late derate, with an ideal clock and no wire
load, and is not the flow's result.

The window's short runs are now judged in two cycles. The first cycle marks
each group of eight bits that holds one short run or more than one, and whether
the window holds any transition. The second cycle calls the window idle when a
group holds more than one, when two groups hold one, or when it holds no
transition. The idle rules themselves are unchanged.

The picked bits reach the watchdog one cycle later than before, four cycles
after the window, because the detector gained a cycle. The early idle flags are
held for three cycles and the window's valid flag for four, so each window is
still judged with its own counts and bits. The count, and with it ``counting``
and ``expired``, moves one cycle later. A random comparison with the previous
RTL over 200,000 windows, with the enable delayed by the same cycle, gave the
same count one cycle later in every window.

.. list-table::
   :header-rows: 1

   * - Module-level check
     - Before
     - After
   * - Worst setup slack
     - -5.37 ns
     - +1.44 ns
   * - Area
     - 1794 um²
     - 2295 um²
