Ring drift to the loop's clamp
==============================

The logic bench's ring_clamp case drifts the ring model in LOCKED faster than
the base code can follow (one code in each 32 µs spread period), so that the
loop's correction reaches its clamp of 3 codes. At the default shift of 3 a
correction of +3 needs a fill of 52 to 59 and one of -3 a fill of 4 to 11,
while the FIFO is usable from 8 to 55, so the clamp and the FIFO's limits lie
close together.

A drift of -5 % within 20 µs ended with one FIFO overflow and a return through
CENTRE, and so did -4.5 %: the fill overshot 55 while the loop pulled the ring
back. Drifts of +4 % and +5 % took the DAC code only 2 codes below the base
code, because the nominal case acquires a ring 0.6 % fast (count 1288 against
1280) and the fill stayed above 11.

The case drifts by -4 % within 20 µs. The DAC code then reaches 3 codes above
the base code and no further, the ring stays below 254 MHz against the
monitored limit of 344.9 MHz, and training stays in LOCKED.
