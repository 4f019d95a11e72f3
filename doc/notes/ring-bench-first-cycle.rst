Ring bench and the first cycle after reset
==========================================

The ring bench releases the reset 0.2 ns into each transient and measures the
ring from its phase edges. The first cycle after release is short. At the
typical corner, band 1 and code 16 (schematic), ph0 took 4175 ps from its
first to its second rising edge, 4232 ps for the next cycle and 4234 ps for
the one after. Later phases start closer to the settled period (ph10 4220 ps,
ph19 4232 ps in the first cycle).

A first version stopped each transient 0.6 ns plus 2.1 expected periods after
its start. It failed at the typical corner, because ph2 had only one edge
left after the settling time at code 0. The bench now drops the edges of the
first 2 ns after release, keeps the last two edges of every phase, and sets
each transient to 2 ns plus 2.05 periods of the slowest frequency it can
meet at that setting. A phase with fewer than two settled edges, or phases
that disagree on the period by more than 1 %, void the run.

The transient step is limited to 30 ps. Against 20 ps at the same setting the
frequency moved by 0.10 % and the phase steps by at most 0.45 ps, while
reltol = 3e-3 with KLU gave the same edges as the default tolerances to 0.1 ps.

The first crossing run at ss, 1.71 V, -40 C failed because band 0 at the mid
code ran at 113 MHz (8.9 ns), longer than the 7.8 ns that the bench allowed
for its first transient. The limit is now 10.5 ns, and code 0 is given 1.6
times the period of the mid code, where the typical corner at -40 C and
1.71 V needed 1.47.
