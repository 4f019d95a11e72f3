Ring table and the transient step
=================================

The model's ring table and the acquisition it feeds are measured in the slice
deck with quiet pads, the band and code held from the operating point. Each
point is a transient of its own from the ring's release, run in one ngspice
session and paused every nanosecond until the last two periods of the ring
agree within 0.2 % and its phases within 1 %. The first period of every phase
is left out. A point that has not settled 150 ns after release fails the
bench with the change and spread it reached.

The table used to come from one transient a code, stepping the band every
2.3 guessed periods with the step limited to 50 ps. At the typical corner on
the extracted ring it placed band 2, code 11 at 249.7 MHz, while the retiming
run of the same bench, which holds that band and code at a 20 ps step, ran at
254.6 MHz. Runs of the slice deck from release at band 2, code 11 (tt,
extracted ring) gave these settled frequencies.

==========  =================  ======================
Step limit  Settled frequency  CPU time for 30 ns
==========  =================  ======================
50 ps       253.1 MHz          about 50 s
20 ps       254.65 MHz         68 s
10 ps       254.86 MHz         88 s
==========  =================  ======================

The step, not the settling, carried most of the error. From its own release
the ring was within 0.1 % of its settled period after two periods. Toggled
pads (a 100 MHz square of 0.4 V) and a static 20 mV difference both gave
253.1 to 253.2 MHz at the 50 ps step, as the quiet pads did, so the samplers'
activity does not move the ring. The points are now run at the lane's 20 ps
step. With this table the blocks bench at tt picks code 10 at 249.99 MHz,
and its retiming run holds that code at 249.94 MHz.

Expanding the slice deck costs about 30 CPU seconds, about 20 s of it in the
retimer's standard cells, and a deck without the retimer expanded in 12 s.
The points therefore share one session, which alters the band and code
sources between points, and each pause is set on a node that follows time,
because a stop on time itself that lies before the last pause is refused
with a warning.
