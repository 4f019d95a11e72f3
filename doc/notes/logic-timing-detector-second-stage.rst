Detector's second stage at slow
===============================

In the CI run of 2d15ba9 the detector's path from ``right_two_q`` to ``phase``
missed setup at slow by 0.16 ns: a ripple of majority cells in the margin sums
of the third stage, then the one-hot choice of the frame. Its second stage
registered 130 bits of side sums and the 20 bits of ``counts_qq``.

None of the twenty compares (five frames, four boundaries) depends on the
previous phase, so they were first formed in the second stage from
``counts_q`` and registered as 20 bits, leaving the third stage only the frame
choice and the one-hot check. The compares of a frame are each a sum of five
weighted counts, and synthesis maps every carry to a majority cell (about
0.8 ns at slow) and ripples the sums through them. That stage missed by
1.19 ns in flow_t1, and written as carry-save sums with a prefix carry it still
missed by 0.3 to 0.6 ns in a floorplan of the synthesised design with ideal
clocks, whatever the arrangement.

Fix
---

The two inner compares on boundary b weigh lean = c[b] - c[b-1] +
3 (c[b+1] - c[b-2]) against plus and minus four times c[b+2]. The second stage
sums lean and registers it in quarters, q = floor(lean / 4) + 15 and
u = ceil(lean / 4) + 15 (50 bits), and the third stage compares each with a
held count: c[b+2] >= 15 - q and u >= 16 + c[b+3]. The two outer compares weigh
the far counts by 3 and 4 against one count of at most 8, so they are decided
outright once that weight reaches 8, and are otherwise a compare of two counts
with a weight of at most 7. They are formed in the second stage (10 bits).

Lean's sums are built from the kit's exclusive-or and and-or cells under
``SYNTHESIS`` (two carry-save steps and a carry tree of two levels), so that
synthesis cannot turn them back into a ripple. The counts for these compares
come from a register of their own, which halves the load on ``counts_q``.

The detector's first two stages now hold 120 bits where they held 170. It
gives the same phase, window, window valid and transition counts on every
edge as that of commit be4218f over 150,000 windows of random, idle and
data windows with invalid windows and resets, and every set of five counts of
0 to 8 gives the earlier compares, in the RTL and with the kit cells' models
(tests/test_cycle_exact.py, tests/test_fine_phase_compares.py).

Timing
------

Alone in Yosys and OpenSTA (ss_100C_1v60, 5 % late derate, ideal clock of
5.80 ns, no wire load and no buffering) the detector's worst setup slack is
-0.72 ns, behind a count register driving a weak gate with no buffer. In a
floorplan of the flow's own synthesis of the whole logic, repaired with ideal
clocks, it is +0.06 ns.

In the routed design the second stage meets setup at slow by 0.09 ns in
flow_t2 and by 0.19 ns in flow_t3, where its sums from ``quarter_q`` are the
worst setup path of the whole logic (the runs are listed in Ring counter at
the ring's top rate). The third stage is no longer among the paths within
0.3 ns of failing.

With the clock gates and floorplan of the power note's attempts merged, the
second stage meets setup at slow in flow_int1 by 0.19 ns (``quarter_q``),
behind the FIFO's word at +0.013 ns and the largest count's copy at +0.16 ns,
and misses by 0.14 ns in the denser floorplan of
flow_intA (Power of the receive logic, section With the detector's second
stage). Its margin is thin in every run, so a denser floorplan needs this
stage split again first.
