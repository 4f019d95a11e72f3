Fine-phase detector timing
==========================

The detector first formed the counts, the rotated frame, the partial sums and
the stage where the balance turns negative in a single 125 MHz cycle, behind one
register of counts. Its worst setup slack in the module-level check was
-11.95 ns. That check synthesises the module alone with Yosys and times it with
OpenSTA at sky130_fd_sc_hd ss_100C_1v60, 5.90 ns and a 5 % late derate, with an
ideal clock, no wire load and no buffering of high-fanout nets, so it is not the
flow's result. All figures of this note come from hand runs of that check and of
the logic bench (RTL in Icarus on the ring model) on this change.

Pipeline
--------

The detector now takes three cycles from the window to the phase, one more
than before. The window output is delayed by the same cycle, so it still leaves
with its own phase, and the transition counts leave at the same cycle as
before.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Work
     - Registers
   * - 1
     - transitions and counts of eight, from one tree of full adders for the
       five phases side by side
     - counts_q, counts_inverted_q
   * - 2
     - sums of at most three terms on either side of each of the five
       boundaries, and the largest count
     - left_two_q, right_two_q, left_far_q, right_far_q, counts_qq, largest_q
   * - 3
     - the four stage compares in each of the five frames, the estimate as the
       number of stages that beat their predecessor, and the select by the
       frame
     - phase, acquired

The second and third cycles have since been divided differently (Detector's
second stage at slow): the second registers one shared sum a boundary and the
outer compares in place of the side sums, and the third compares them with the
held counts. The table gives the first form.

The frame is the phase that the previous window sets in the same cycle, so
every frame is compared and the frame only selects the result. The weights
(1, 3, 4 and 4 from the boundary outwards) and the tie rules are those of the
previous detector, and its results are unchanged. A random comparison with the
previous RTL over 450,000 windows (three seeds), with invalid windows and resets
mixed in, gave the same phase one cycle later in every window.

The subtracted counts and the largest-count compares read an inverted copy of
the counts, which halves the load on the count registers. The compares of the
third cycle that take three terms are written as the sign of a difference.
Written as a compare of a sum, synthesis mapped them to a ripple of majority
gates that left 0.6 ns.

Results
-------

.. list-table::
   :header-rows: 1

   * - Module-level check
     - Before
     - After
   * - Worst setup slack
     - -11.95 ns
     - +1.03 ns
   * - Area
     - 7488 um²
     - 15335 um²

The worst paths left are the two-term sums of the second cycle, which start at
count registers with a fanout of about 25.

Effect on the slice
-------------------

The picked bits, and so the FIFO writes and the words, move one 125 MHz cycle
later. In the logic bench every case that locked still locks and no case is a
new miss. The extra cycle changes the fill at which CENTRE folds the loop's
correction, so several cases settle on the other side of the loop's dead band.

.. list-table::
   :header-rows: 1

   * - Logic bench figure
     - Before
     - After
   * - latency_ns
     - 87.27
     - 90.02
   * - training_us
     - 53.51
     - 53.51
   * - fill_min, fill_max (spread cases at +300 ppm)
     - 35, 37
     - 26, 37
   * - Nominal case, code after CENTRE and settled fill
     - 17, 35 to 36
     - 18, 27 to 29
   * - Slips of bimodal_0p4ui (listed miss)
     - 27
     - 41
   * - FIFO events of far_end_step (listed miss)
     - 1
     - 0
   * - reset_unknowns, lock_failures, register_failures
     - 0, 0, 0
     - 0, 0, 0
