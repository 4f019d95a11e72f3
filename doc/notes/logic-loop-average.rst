Base code step one cycle short of a spread period
=================================================

In LOCKED, loop_dac steps the base code when the correction summed over a
spread period reaches the period's length in cycles, that is an average of one
code. The first version compared the sum before the period's last correction
was added, so a correction of exactly +1 or -1 held for a whole period summed
to one less than the threshold and the base code never moved. The loop's
testbench (tests/test_logic_rtl.py, a period of 16 cycles) showed it, with the
base code left at 16 where 17 and 15 were due.

The comparison now uses the sum that includes the current cycle's correction.
With this rule the slow-drift case of the logic bench (ring 6 % slower over
250 us after lock, RTL in Icarus on the ring model) stays LOCKED with no FIFO
event.
