Status at the hand-over from the search
=======================================

ring_control reports RESET, ACQUIRE and the failures of the reference domain,
and hands STATE and CAUSE to the 125 MHz snapshot 16 reference cycles after it
releases the ckl logic, so that the port never reads the snapshot's reset value.
The first version mapped every step other than the ring reset and the search to
FAIL, so for those 640 ns after the search STATE read FAIL with cause none. The
logic bench's state trace showed it in the nominal case at 45.4 µs. The
running step now reads ACQUIRE until the hand-over.

The logic bench logged its state lines at the change of the state, which at
power-on fell a few deltas before the resets reached the band and the DAC
code, and the line read x. The lines are now written with $fstrobe at the end
of the time step.
