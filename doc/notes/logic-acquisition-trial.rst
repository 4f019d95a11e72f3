Acquisition skipped its first code trial
========================================

After the band search, the first version of freq_acq went from the band step
straight to the evaluation of the code search. The first trial code (8 or 24)
was therefore judged against the count of the band's mid code instead of its
own count, and bit 3 of the code was decided without a measurement. On the
designed grid the result happened to be right, but tests/test_acquire.py
showed the fault on synthetic tables. A band rising linearly by 1.5 MHz a code
with 249.5 MHz at code 13 gave code 8 (242 MHz) where 13 was due, and a grid
with 260 MHz at band 2, code 16 ended in FAIL with cause acquisition (last count
1160 at code 7, against a target of 1280).

The band step now leaves for a settling period and a measurement of the first
trial code like every other trial. A trial that measured the code just above
the result is remembered by its code, so the rounding step measures that code
again only when no trial has done so. Acquisition takes 8 measurements on the
designed grid, and training in the nominal case of the logic bench reaches
LOCKED after 60 us.
