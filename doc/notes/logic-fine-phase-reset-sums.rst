Fine-phase sums left over a reset
=================================

The pipelined detector loads its phase register in every cycle without a hold
on moving_q, because a window without transitions balances at the centre of its
frame and so gives the phase it already has. Its boundary sums were first left
without a reset. After a reset in the middle of a run, the first cycle then
compared the sums of the window before the reset, in the frame of the reset
phase, and loaded a wrong phase. A random comparison with the previous RTL
showed it at several of 30 resets in 150,000 windows. At power-up the same
cycle would have loaded an unknown phase.

The sum registers now reset to the sums of a window without transitions (0 for
the near sums and 128, the offset, for the far ones), so the first cycle after
reset holds the reset phase.
