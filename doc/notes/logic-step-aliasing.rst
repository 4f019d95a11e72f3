Far-end frequency step beyond the picker's range
================================================

The blind picker resolves an edge movement of at most half a bit between two
windows, because a movement of +3 samples looks the same as one of -2. A
far-end step of +6 % moves the edges by 2.4 samples a window before the loop
responds, so the fine-phase detector reads a step the other way. The loop then
slows the ring instead of speeding it up. In the logic bench (RTL in Icarus on
the ring model, designed grid, no corner) the DAC code fell from 18 to 15, the
FIFO underflowed at 90.1 us with a fill of 7, and after the re-centre the PRBS
checker never locked again, so training ended in FAIL with cause
timeout_prbs_lock at 124.7 us.

The same run with a step of +5 % stayed LOCKED. The DAC code rose from 18 to
22, the fill peaked at 55 and the checker counted 136 errors during the
transient, and no FIFO error was flagged.

A far-end step is not part of the specified operation (the far end spreads by
5000 ppm at 30 to 33 kHz), so the design is unchanged. The case file keeps a
far-end step of 5 %, which must stay locked, and overflows the FIFO with a ring
step of -6 % within 250 ns instead. That case gives one FIFO event, the
re-centre folds the correction into the base code, and training returns to
LOCKED.
