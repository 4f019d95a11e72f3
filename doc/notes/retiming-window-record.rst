Retiming window at the end of the record
========================================

The blocks bench at tt stopped with "retimed bit 9 of a bank does not change
once a cycle near 26.013 ns" once the slice simulated the extracted ring. The
retimed bits did change every cycle. The cycle that starts at the ph0 edge of
26.013 ns reopens bank b at 33.741 ns, and s19 leaves its value about 0.37 ns
after each reopening, past the end of the 34 ns record. The window measurement
took every cycle that started more than two ring periods (3.93 ns each in this
run) before the end, which leaves no room for the change after the reopening
when a cycle starts just inside that limit.

A cycle now counts only when the bank has a third opening edge in the record,
so the record runs a whole period past the reopening. The blocks bench at tt
on the extracted ring then gave retiming setup 1818 ps and hold 296 ps, with
three measured cycles, and tests/test_retiming.py holds a case whose last
cycle ends with the record.

Data crossing on a sampler edge
-------------------------------

The blocks bench toggles the pads once a ring cycle, a fixed delay after ckl.
At 220 ps the data crossing at the sampler inputs lay 65, 59 and 44 ps after
ph7 at tt, slow and fast on the extracted ring, and 15 ps after it at fast with
the CTLE degeneration drawn ten times too long (the fault
ctle_degeneration_long). There sampler 7 did not toggle around one retimer
edge, the bench stopped with "sampler output 7 of the bank does not change
around the edge at 14.067 ns", and the fault was not caught, because the
jitter tolerance at fast gave no value. This happened in the CI run of commit
33f431f.

The delay is now 265 ps, which puts the crossing 71 to 108 ps after ph7 at
every corner with and without the fault. The blocks bench then gave retiming
setup and hold of 1818 and 296 ps at tt, 1744 and 342 ps at slow and 1883 and
243 ps at fast, and with the fault applied to a copy the jitter tolerance was
0, 0 and 424.5 UIpp, so the row fails at tt and slow with a value at every
corner.
