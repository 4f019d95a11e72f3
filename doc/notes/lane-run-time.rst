Lane run time
=============

The first whole transistor lane at the typical corner simulated about 7 CPU seconds a nanosecond, so a 290 ns record with its ring search took over 35 minutes a corner, against a CI target of 30 minutes for everything. The device evaluation dominated: about five Newton iterations a time point at ngspice's default reltol of 1e-3, and a ring search of eight fixed band and code points of 30 ns each.

The lane and search decks now set reltol to 3e-3 and use KLU, which halved the iterations and the time (3.5 CPU seconds a nanosecond on a 40 ns cut of the same deck). The search starts at the band the ring was designed around and takes secant steps on log frequency, so it needs four or five runs of 18 ns. The record was shortened to 250 ns with the logic released from reset at 20 ns, which still compares 144 bits. The eye at tt with these settings (491 mV, 0.88 UI) agrees within 1 mV with the bring-up runs at the default tolerance. A whole signoff run, three lane corners in parallel, took 27 minutes of wall time.

The ring points that acquisition reads now run in one ngspice session from
their own release, at the lane's 20 ps step, beside the pulse run (see the
note on the ring table and the transient step). The lane bench at tt took
590 CPU seconds and 9.7 minutes of wall time, of which the ring points took
3.0 minutes for seven points and the 250 ns lane 6.6 minutes. At slow it took
557 CPU seconds and at fast 642. Its time-out is three times its CPU time, because on a
machine of two cores its two parallel runs share the cores with other
benches.
