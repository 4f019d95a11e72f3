Ring bench read on settled periods
==================================

The ring bench reads a frequency only where two successive periods agree
within 0.2 %. The first two rising edges of every phase after release are
dropped, because the first two cycles run short (0.3 % at tt, band 1, code 16,
extracted ring). Each setting runs in its own transient, which is stopped at
the time by which ph0 should hold three more edges and every other phase two.
The record is then read, and the transient is resumed one period at a time
while the last periods of a phase differ by more than 0.2 % or the phases
disagree on their last period. A setting that has not settled 14 periods after
release fails. The frequency is the mean of the last period of every phase,
and the phase steps are taken in that cycle.

The bench runs every band's mid code, then codes 0 and 31 of the band that
acquisition keeps, then the two codes around 250 MHz on a quadratic in log f
through those three, and more only while the nearest code is not bracketed.
Codes 0 and 31 of the same band then run in the whole slice deck, with the
pads held at 1.2 V through 50 ohm. The bench runs one ngspice process at a
time (RING_BENCH_JOBS sets another number). Each process holds the kit's
models in up to 2 GB, and with two at once a run of ten ring points (tt, its
crossings and its mismatch samples, -j 6) was stopped by the kernel out of
memory at mismatch sample 3. The ring's supply current (ring_current_ma) is the mean current of
its own vdd pin over the last two whole periods of ph0 at the code nearest
250 MHz.

Stops in a paused session
-------------------------

The first version set each stop as a breakpoint (stop when time = t). The run
at tt stopped with "Warning: command 'stop' would set breakpoint in the past,
ignored!", because ngspice checks a new breakpoint against the run that is
still paused at a later time. A stop on a condition (stop when time > t) draws
the same warning, yet holds for the next run, and stays true once met, so the
second version stopped again at once on every resume and the record never
reached its next stop. Each stop is now deleted before the next one is set,
and that one warning is accepted only in the batch that starts a new run.

The whole slice deck then failed with "unknown subckt: xslice.xterm", because
the bench listed only the ring's own cells. It now lists every cell of the
slice.

Time step and the two decks
---------------------------

The transient step is bounded at 30 ps over the whole run. The bound sets the
ring's period itself, not only the sampling of its edges, so it cannot be
loosened while the ring settles. ngspice also has no step bound that can be
changed at a stop. At tt, band 1, code 16 (extracted ring, 18 ns) the period
read 4574 ps with a 30 ps bound, 4589 ps with 50 ps and 4668 ps with 100 ps,
the last run taking 11 CPU seconds against 18.

At ss, -40 C, 1.71 V, band 3, code 31 (extracted ring) the whole slice deck
gave 274.19 MHz with a 50 ps bound and 276.03 MHz with 30 ps, with the
simulator settings of signoff's runs. Without them, as in a deck run by hand,
it gave 274.05 MHz with 50 ps and 276.41 MHz with 20 ps. The ring bench's own
deck gave 276.02 MHz with 30 ps in the bench's run at that point, and the two
decks agreed within 0.02 % at every point below. The 274.05 MHz seen before in
the slice deck came from its 50 ps bound, not from the ring's neighbours. The
bench prints tune_low and tune_high from both decks (tune_low_bench_mhz,
tune_low_slice_mhz and so on), and the rows judge the worse of the two.

Under mismatch every run of one deck draws the same devices, in any process
(band 2 at code 16 read 265.924 MHz in four runs over two processes at tt,
sample 1). The slice deck is another netlist and draws other devices, so at a
mismatch sample its figures would belong to another draw. Only the phase-step
rows are judged at the samples, so a sample (SIGNOFF_SEED set) runs no slice
deck and prints the bench's tuning ends alone. Sample 1 at tt then took
146 CPU seconds and gave the same figures as with the slice deck.

Results
-------

One run at each point with the bench as described, extracted ring, two
processes at once on a machine shared with other simulations. Frequencies are
in MHz, codes 0 and 31 in the bench's deck and the slice deck.

=================  ==========  ===============  ===============  ==============  ==========  ===========
Point              Band, code  f(0)             f(31)            Phase steps ps  Ring mA     CPU, wall s
=================  ==========  ===============  ===============  ==============  ==========  ===========
tt                 2, 10       198.32, 198.32   327.49, 327.49   188.4 to 210.1  1.597       196, 110
ss, -40 C, 1.71 V  3, 20       173.14, 173.14   276.02, 276.02   184.6 to 209.9  1.464       269, 160
slow               2, 14       197.55, 197.55   289.34, 289.34   182.7 to 208.8  1.598       213, 122
fast               1, 19       154.84, 154.84   298.20, 298.16   189.0 to 211.2  1.642       292, 173
ff, 125 C, 1.89 V  0, 7        206.89, 206.89   355.71, 355.71   187.0 to 210.9  1.910       193, 109
=================  ==========  ===============  ===============  ==============  ==========  ===========

The bench before this change took 270 CPU seconds and 270 s of wall time at
tt. At tt with two mismatch samples the three points took 605 CPU seconds, and
the smallest phase step of sample 1 was 156.05 ps.
