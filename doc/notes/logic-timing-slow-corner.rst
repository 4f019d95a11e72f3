Logic timing at the slow corner
===============================

The flow bench (build/signoff/flow_run2, commit 9df0477, routed design with
parasitics extracted by OpenRCX) misses setup by 18.90 ns at the slow corner
and by 2.14 ns at the fast corner, and misses hold by 1.56 ns and 0.62 ns.
Routing and antennas are clean. An earlier run without the tie cell padding
(build/flow, commit 2efba56) gave figures within 0.04 ns of these, and the
table below comes from its routed design. The receive logic was written and
verified in RTL simulation only, and its paths are long chains of arithmetic,
so timing repair cannot close them.

Setup
-----

The table gives the worst setup slack and the number of failing endpoints of
each module at the slow corner (ss, 100 C, 1.60 V), with ckl at 2.95 ns and
the 125 MHz domain at 5.90 ns.

==================  =========  =========
Module              Slack, ns  Endpoints
==================  =========  =========
prbs7_check          -18.91        27
loop_dac             -13.18        43
fine_phase           -11.99        26
freq_acq (ckl)       -11.48       102
deserialiser (ckl)    -5.66        63
watchdog              -4.07         5
training              -2.82        34
elastic_fifo          -1.97        66
downsampler           -1.32        12
==================  =========  =========

Recovery checks of the asynchronous reset fail by up to 1.06 ns, and the fill
outputs by 2.56 ns against their 1.5 ns budget. In prbs7_check the worst path
runs through the eight serial steps of the lock search (segment length, ones
and run length for each bit of the word). In freq_acq it ends at
``lower_count``, which loads on the comparison of the product of two counts
with the squared target.

At the fast corner (ff, -40 C, 1.95 V) prbs7_check (-2.17 ns), freq_acq
(-1.43 ns), loop_dac (-0.41 ns) and the deserialiser (-0.20 ns) still fail.

The deserialiser's miss comes from ``if (!clk_half)``, which makes the
125 MHz clock a data input of the ckl registers through the whole clk_half
tree. A separate phase register for the load enable removes it. The other
modules need their arithmetic split over pipeline stages or over several
cycles. For freq_acq, the product can be formed over several cycles after each
measurement instead of in the cycle that uses it.

Hold
----

Every hold miss is a path from the ckl domain into the 125 MHz domain
(deserialiser to fine_phase, freq_acq to loop_dac and training, and the removal
checks of the reset synchroniser in the 125 MHz registers). At the slow
corner the clk_half registers see their clock 3.71 ns after the ckl port,
through the ckl tree, the divider register, its buffer and the clk_half tree,
while the ckl registers see it after 0.82 ns. The skew of 2.9 ns is more than a
ckl period, and hold repair stopped with "Unable to repair all hold checks
within margin" (RSZ-0064). The
divided clock must be balanced against ckl, or the 125 MHz logic must run on
ckl with a clock enable, so that there is one tree.

Closing
-------

Each module was then recast for the slow corner, each checked alone in Yosys
and OpenSTA before the flow (notes Timing of the PRBS7 checker, of the loop,
of the detector, picker and watchdog, of acquisition and the deserialiser, and
of the training, FIFO and registers), and the clocking was changed as the note
Divided clock through a clock gate describes. Every run below is a whole run of
the flow script on this machine, in its own run folder.

==============================  =========  =========  =========  =========
Run (folder, change)            Setup      Hold       Setup      Hold
                                slow, ns   slow, ns   fast, ns   fast, ns
==============================  =========  =========  =========  =========
flow_run2, first RTL            -18.90     -1.56      -2.14      -0.62
flow_merge, checker, detector,  -10.70     -0.52      +0.59      -0.26
acquisition recast, clock gate
flow_bal, every module recast,  -3.63      -2.71      +0.16      -0.61
ckl delayed to the gated tree
flow_c, ckl not delayed         -1.51      -0.59      +1.05      -0.26
flow_d, start and sum           -1.17      -0.46      +1.06      -0.21
registers
flow_e, gate enable register,   -1.11      -0.10      +1.05      +0.04
window hold exception
flow_f, adders from gates,      -0.45      -0.10      +0.97      +0.06
repair on every endpoint
flow_g, as flow_f with other    -0.45      -0.11      +0.97      -0.04
footprints and 0.2 ns margin
==============================  =========  =========  =========  =========

The first three runs are in the flow branch's build folder and the others in
the main tree's. Routing and antenna violations were 0 in every run. The
configuration of flow_f is kept, and the CI run of commit 396ba3c gave its
figures again. setup_slack_slow and hold_slack_slow stay in signoff/pending
with these best figures.

Window on the shared edge and a capture branch
----------------------------------------------

The two fixes that this note's runs pointed to were then built (Design review
of the slice architecture, section Review of the routed logic, finding 39).
The window is taken on the 125 MHz clock itself, on the ckl edges that the
clock gate passes, so the detector's first stage has a whole 125 MHz period
and the window needs neither a hold mux nor a timing exception. Its 40 data
inputs cross from ckl, and the flow puts delay cells in front of them, and of
every other register whose hold at slow falls short of the 0.3 ns repair
margin, before the stock repair (Hold repair with two corners loaded). The
capture registers of s[19:0] leave ckl's tree for a buffer of their own on
the port's net, so their clock arrives 0.23 ns after the port at slow in the
routed design of flow_i instead of about 1.3 ns (Capture registers on a branch
of their own). In that design the detector's first stage meets setup at slow
by 0.62 ns, the capture of s[19:0] meets hold by 0.94 ns and the window's
inputs by 0.53 ns.

From run flow_i on, ckl is timed at the 2.89 ns of flow/ring_limit.tcl, the
125 MHz domain at twice it, and the ring counter again on a clock of its own
at that file's ring_top_mhz (650 MHz, 1.54 ns), with its upper count bits over
two ckl periods. Both runs below are whole runs of the flow script on three
threads, on this machine shared with other work, in this branch's build
folder.

==============================  ======  ======  ======  ======  =======  =====  ====
Run (folder, change)            Setup   Hold    Setup   Hold    Route,   Power  Wall
                                slow,   slow,   fast,   fast,   antenna  mW     min
                                ns      ns      ns      ns
==============================  ======  ======  ======  ======  =======  =====  ====
flow_h, window on the 125 MHz   -0.25   +0.30   +0.69   +0.03   0, 0     33.3   19.0
clock, capture branch, hold
cells at slow
flow_i, as flow_h with the      -1.52   +0.28   +0.56   +0.11   0, 0     23.1   28.4
search on the reference clock,
the ring counter timed at
650 MHz and gated registers
barso.sim.flow, flow_i through  -1.52   +0.28   +0.56   +0.11   0, 0     23.1   23.5
signoff sim
flow_k, delay cells' nets       -1.42   +0.23   +0.60   +0.10   0, 0     23.9   21.6
named apart from them
==============================  ======  ======  ======  ======  =======  =====  ====

The run through ``signoff sim signoff/barso.toml flow`` left its folder in
build/signoff/barso.sim.flow/spec/flow/tt. Up to that run, each delay cell
placed at slow shared its name with its net, and OpenSTA dropped the coupling
of 341 SPEF nodes on those nets (flow/post_cts.tcl names them apart). flow_k,
with the names apart, is the final run on the merged logic. It took 52.4 CPU
minutes with a peak of 1.16 GB. Both hold rows are met in every run. The
setup misses at slow lie in two places, and neither is the detector's first
stage:

- The ring counter misses by 1.42 ns at 650 MHz and by 0.07 ns at ckl in
  flow_k (1.52 ns and 0.17 ns in flow_i). Synthesis folds the toggle stage
  into the increment of the upper bits as its carry-in, so the path from
  ``ring_counter.toggle`` to the upper bits is a 12-bit carry chain of one
  ckl period (Ring counter at the ring's top rate).
- The detector's second stage misses by 0.35 ns in flow_k and by 0.94 ns in
  flow_i, from ``counts_qq`` through a ripple of maj3 cells in the margin
  sums to ``phase`` (five in flow_i, three in flow_k). The same stage missed by 0.25 ns in flow_h before
  the gated registers were merged, and by 0.20 ns in the floorplan of
  flow_i's netlist with ideal clocks, so it is the logic's own depth and not
  the placement (Detector's second stage at slow).

setup_slack_slow stays in signoff/pending with the figure of flow_k, and
logic_power with 23.9 mW against its 10 mW.

Setup met
---------

Both misses were then removed in the RTL. The ring counter's upper bits are
clocked through a kit clock gate that the toggle stage opens, so their
increment is a path of a gated clock of two ckl periods with no exception
(Ring counter at the ring's top rate). The detector's second stage registers
one shared sum a boundary in quarters, built from kit cells, and the two outer
compares, and its third stage compares these with the held counts (Detector's
second stage at slow). Both changes are cycle-exact with the RTL they replace.

==============================  ======  ======  ======  ======  =======  =====  ====
Run (folder, change)            Setup   Hold    Setup   Hold    Route,   Power  Wall
                                slow,   slow,   fast,   fast,   antenna  mW     min
                                ns      ns      ns      ns
==============================  ======  ======  ======  ======  =======  =====  ====
flow_t3, counter and detector   +0.19   +0.28   +0.68   +0.06   0, 0     18.0   17.7
flow_int1, with the clock       +0.01   +0.29   +0.66   +0.09   0, 0     14.8   14.5
gates and floorplan of the
power note's attempts
==============================  ======  ======  ======  ======  =======  =====  ====

In flow_int1 the worst setup path at slow runs from the FIFO's read pointer
through the entry multiplexer to ``word`` (+0.013 ns). The next are the
deserialiser's first half-window on ckl (+0.11 ns), the detector's copy of the
counts for the largest count (+0.16 ns) and its second stage (+0.19 ns). The denser floorplan of the power note's run a4
missed by 0.14 ns in the detector's second stage (Power of the receive logic,
section With the detector's second stage), so flow_int1's configuration is the
one committed, and the CI run of commit c5a8aa5 repeated its figures exactly.
setup_slack_slow leaves signoff/pending.
