Ring bench run time
===================

Every setting of the ring bench starts from an operating point with rst
high and runs until two successive periods agree within 0.2 % (Ring bench
read on settled periods). The first period after release runs about 3.4 %
short and the error falls two to four times a period, so a setting needs 4 to
7 periods. The step sits at the 30 ps bound at almost every time point
(29 ps on average), and ngspice takes 5.1 Newton iterations a point, with
79 % of the time in device evaluation. Loading a deck costs about 4 CPU
seconds and the operating point of a run about 6 % of its iterations, so the
time follows the number of time points.

Profile at tt
-------------

The point at tt (extracted ring, run ring_item1_tt of commit 30886d4, with
the bound and top settings) ran ten settings in the bench deck and two in the
slice deck, 287 ns of simulated time in 9850 time points, and took 388 CPU
seconds, about 39 ms a point.

==========================  ======  ============  ===========
Setting                     Deck    Simulated ns  Time points
==========================  ======  ============  ===========
band 0, code 16             bench   34.9          1187
band 1, code 16             bench   28.3          965
band 2, code 16             bench   24.1          828
band 3, code 16             bench   12.1          421
band 2, code 0              bench   35.5          1205
band 2, code 31             bench   16.8          583
band 2, code 11 (nearest)   bench   25.1          861
band 2, code 12             bench   24.6          842
band 2, code 15 (bound)     bench   23.3          800
band 3, code 31 (top)       bench   10.5          370
band 2, code 0              slice   35.5          1205
band 2, code 31             slice   16.8          583
==========================  ======  ============  ===========

Tried and not kept
------------------

These were run by hand on the tt point's header and netlist, band 2 at codes
11 and 16, with signoff's start-up settings unless noted.

=====================================  ==============================================
Change                                 Result
=====================================  ==============================================
reltol 1e-2                            2 % fewer iterations, no less CPU time
abstol 1e-9, vntol 1e-4                3 % fewer iterations, no less CPU time
noopiter                               2 % fewer iterations, no less CPU time
bypass (without signoff's start-up)    frequency +0.30 %, 49 % more time points
gear integration (same)                frequency -0.64 %
check again a quarter period on        3 % less simulated time over the twenty
                                       points of ring_limit_run, frequencies moved
                                       by up to 0.07 %
next band in the running transient     band 1 after band 0 settled in 33 ns against
(same)                                 28 ns from release, 0.13 % lower
=====================================  ==============================================

Frequency deck
--------------

The retimer hangs on the taps and the sampler outputs, not on the phases,
and holds 360 of the bench deck's 1,200 devices. Without it a run took 24 to
28 % less CPU time, the frequency moved by -0.006 to -0.008 % at tt and
-0.005 % at tt sample 1, the ring current by -2.7 % and the phase steps by
about 1 ps. The
runs that only need a frequency (the mid codes, codes 0 and 31, the bound and
the top) therefore run in a deck without the retimer, and the codes around
250 MHz run in the bench deck, where the phase steps and the ring current are
read. The code nearest 250 MHz runs again in the bench deck when it came from
the first three. The retimer is the last instance of the bench deck, so under
mismatch both decks draw the same devices for every other block. In run
ring_after_sample (commit 31afba9) samples 1 and 2 at tt kept the bands and
codes of ring_limit_run, their mid codes moved by -0.005 and -0.008 % and
their smallest phase steps by 0 and -0.16 ps (182.51 and 167.84 ps). The slice deck is unchanged, but its two runs moved by up to
0.007 %, because their first stops follow the mid codes' frequencies.

The same settings run to the same simulated time, so the saving is the cost
of a time point. Frequencies are in MHz and steps in ps.

=======================  ==================  ==================
Figure at tt             Before              After
=======================  ==================  ==================
CPU time, wall time      388 s, 6.8 min      314 s, 5.4 min
Time points by deck      bench 8062,         frequency 6358,
                         slice 1788          bench 1701,
                                             slice 1787
band mids 0 to 3         185.30, 220.99,     185.28, 220.97,
                         273.82, 368.37      273.80, 368.38
tune_low_mhz             188.10              188.09
tune_high_mhz            329.89              329.87
ring_mhz (code 11)       249.818             249.819
phase steps              187.51 to 208.20    187.85 to 208.04
ring_current_ma          1.4874              1.4874
bound_high_mhz           269.28              269.26
ring_top_mhz             410.73              410.74
=======================  ==================  ==================

The runs are ring_item1_tt (commit 30886d4) and ring_after_tt (commit
ee09b88), extracted ring, on a machine shared with other simulations. The
phase steps come from the last cycle of a run, and three runs of code 11 that
stopped in different cycles read the smallest step between 187.51 and
187.85 ps.

Whole run
---------

The run that the ckl limit is generated from (ring_limit_run, commit 30886d4,
before the frequency deck) took 8058 CPU seconds (134 minutes) for its
twenty points with three at once, 53.2 minutes of wall time, and its longest
point 10.5 minutes, beside other simulations. The CI run of 396ba3c took
116 CPU minutes for the bench before the bound and top settings were added.
