Acquisition timing at the slow corner
=====================================

freq_acq runs on ckl, which the flow times at 2.95 ns. In the first routed run
of the flow (build/signoff/flow_run, commit 0768244) it missed setup by
11.48 ns at the slow corner. The worst path ended at ``lower_count`` and came
from the band step, which multiplied count(b-1) by count(b) and compared the
product with the squared target in one cycle. The search, the rounding and the
12-bit ring counter were also single-cycle arithmetic. At ss, 100 C and 1.60 V
one full adder of sky130_fd_sc_hd takes about 0.9 ns, so a cycle holds a
flip-flop and two or three gates.

The module-level check (freq_acq synthesised alone by Yosys on
sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % late derate, an ideal
clock, 0.3 ns input and 0.5 ns output budgets, no wire load and no buffering)
gives the following worst setup slack at 2.95 ns.

==========================  =========  =========
Version                     Slack, ns  TNS, ns
==========================  =========  =========
Before (commit cce83ce)       -11.42    -375.12
After (commit 9883148)         +0.13       0.00
==========================  =========  =========

Design
------

The band rule is recast without a product. count(b-1) x count(b) is at least
the squared target exactly when count(b) exceeds (Target^2 - 1) / count(b-1).
When the count of band b-1 is stored, a restoring divider forms that quotient
one bit every 14 cycles while band b settles and is measured. The band step
then compares count(b) with the quotient, and a quotient of 4096 or more (a
count of zero included) never steps back.

Every other sum and compare ripples its borrow one bit a cycle through
registers and is read only after it has settled. The ring counter is three
nibbles whose carries are registered, and a carry out of the top nibble
saturates the count at 4095 as before. The count is stored with the distance
from the target added to the target (the count itself above the target,
2 x Target minus the count below it), so that one compare tells which of the
lower and upper codes lies nearer. The decisions of each step are formed
while the step waits, and the registers that they load take them from
registered plans and enables.

Two waiting steps, Evaluate after a measurement and Round before the final
step, give the ripples time to settle. The reference cycles are
counted from the end of a measurement through these steps, so every settling
period and measurement window ends on the same reference edge as before and
the acquisition takes the same number of measurements.

Port timing
-----------

The table gives the ckl edge on which each port changes, counted from the edge
that sees the reference edge ending a measurement.

==================  ======  =====
Port                Before  After
==================  ======  =====
count, count_valid  0       3
band, code          1       19
done, failed        2       37
==================  ======  =====

No module in the receive logic reads count or count_valid. The training reads
done and failed, so LOCKED comes 35 ckl cycles later. The ring settles for up
to 140 ns less of the 1.28 us settling period, because band and code change
later while the windows stay on the same reference edges.

Logic bench
-----------

The logic bench (RTL in Icarus on the ring model, build/signoff/logic_final)
locks every case that locked before, with the same two listed misses. Power-on
to LOCKED in the nominal case takes 53.65 us instead of 53.51 us. Every case
measures the same bands and codes as in the run of commit cce83ce. Of the 233
counts, 39 differ by one ring cycle, because band and code now change later
and the ring's phase at the window start has moved. The settled fill of
the spread cases is 34 to 37 instead of 35 to 37, and bimodal_0p4ui slips 24
times instead of 27.

The listed miss far_end_step now ends in FAIL with cause no_transitions
instead of relocking after one FIFO event. Its ending depends on the phase at
lock: with the previous acquisition and done delayed by 20 to 44 ckl cycles,
the same case stays LOCKED with no FIFO event and 122 to 146 PRBS errors.
