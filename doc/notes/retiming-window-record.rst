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
